# comet-gyrator

comet-gyrator is an inductorless band-pass filter for the readout channel of a duty-cycled
resonant-sensor chip on IHP SG13G2. It is a series RLC resonator whose inductor is synthesised
by a gyrator of three current differencing buffered amplifiers (CDBAs) with MOS resistive
circuits (MRCs) around one grounded capacitor. The MRC gate voltage VB tunes f0 from 250 kHz to
1 MHz, with Q of about 5 at 500 kHz. A production test mode turns the resonator into an
oscillator and counts its period against a 10 MHz clock.

The technique follows A. U. Keskin and E. Hancioglu, "CDBA-Based Synthetic Floating Inductance
Circuits with Electronic Tuning Properties", ETRI Journal, vol. 27, no. 2, 2005 (sections II and
IV). In that technique three CDBAs and four MRCs give a floating inductor L = C/g^2 with a
grounded capacitor.

```
 IN --[Cs 10p]-- A ========= floating inductor L = C/g^2 ========= B --[R 7.3k]-- VCM
                 |                                                 |
     CDBA2 (z = A, w2) <-- MRC2 -- w1 -- MRC4 --> CDBA3 (z = B, w3) +--> outamp --> OUT --> slicer --> OSC
                 |                 |                                |
               MRC1 --> CDBA1 (z = C, w1) <-- MRC3 -----------------+
                            |
                          [C 10p]
                            |
                           VSS        test mode: limiter and MRC5 add +g5 vC into node C
```

The input drives Cs, the gyrator joins nodes A and B, and R returns B to VCM. The voltage across
R is the band-pass output, which `outamp` copies to OUT. With g1 = g2 = g,
f0 = g/(2 pi sqrt(C Cs)), which is g/(2 pi C) with Cs and C both 10 pF, and Q = 1/(2 pi f0 Cs R).

## Blocks

| cell | file | contents |
|---|---|---|
| mrc | `circuits/mrc.spice` | four equal triode sg13_hv_nmos, K about 115 uS/V |
| wbuf | `circuits/wbuf.spice` | level-shifting buffer with local feedback and a common-source class-AB output |
| cdba | `circuits/cdba.spice` | two regulated class-AB common-gate inputs, cascoded mirrors, a wbuf |
| gyrator_core | `circuits/gyrator_core.spice`, `layout/gyrator_core.tcl` | CDBA1 with MRC1 and MRC3, drawn in Magic |
| bias | `circuits/bias.spice` | mirrors from IBIAS, X = 0.35 VA from a divider on VA, VCM and its driver, VW0 buffers, enable, wake-up timer, precharge |
| vcmdrv | `circuits/vcmdrv.spice` | VCM driver, a flipped voltage follower with a DC error amplifier |
| outamp | `circuits/outamp.spice` | unity-gain two-stage amplifier from node B to OUT |
| testmode | `circuits/testmode.spice` | limiter, MRC5 and start-up kick |
| slicer | `circuits/slicer.spice` | AC-coupled self-biased slicer with hysteresis, output on VDDL |
| lvlshift | `circuits/lvlshift.spice` | RDY and TEST down-shift to VDDL, first inverter on VDD |
| counter_rail | `circuits/counter_rail.spice` | thick-oxide header that switches VDDL onto the counter's rail VDDC with EN |
| fcount | `rtl/fcount.sv`, `circuits/fcount_a.spice`, `flow/` | period counter, run in ngspice through d_cosim and Icarus, and routed in sg13g2_stdcell by the OpenROAD flow |
| bpf | `circuits/bpf.spice` | the analog top with Cs, C (cap_cmim) with its lead resistor Rz, R (rppd), and estimated wire loads outside the drawn core |

## Ports

| port | domain | use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply |
| VDDL | 1.2 V | slicer output stage, down-shifters and counter rail switch |
| VDDC | VDDL when EN is high | counter's switched rail, off in power-down |
| IN | analog | input, AC-coupled by Cs, from a source impedance of at most 100 Ohm, and driven or AC-grounded in test mode |
| OUT | analog | band-pass output at the VCM level |
| VA, VB | analog | MRC gates: VA 3.0 V, VB 1.8 to 2.95 V tunes f0 |
| IBIAS | analog | 10 uA reference current drawn from VDD |
| EN, TEST | 3.3 V logic | enable and production test mode |
| OSC, ENL, TESTL | VDDL logic | slicer output and down-shifted RDY and TEST, to the counter |
| CLK, RST_N | VDDL logic | 10 MHz counter clock and reset |
| CODE[9:0], VALID | VDDL logic | CLK cycles in 8 oscillation periods, code ready |

## Results

The Datasheet is the user guide. It gives the operating conditions, how to set VB for a wanted
f0, the test mode, power-down and wake-up, the plots and the known limits. The tables below are
the same as its results and were printed by `python3 -m gyrator.results` from the `.ci/run` of 2026-12-25 on a clean clone of commit fe780e8 (empty HOME, 28 minutes
on 8 cores). The run ended SIGNOFF OPEN, with 26 of its 29 items passed, every failure on
`signoff/pending`, and all four planted faults caught.

Every analog row simulates the extracted netlist of the drawn core, with the rest of the filter
on its schematic and estimated wire loads outside the core. The logic rows come from the RTL in
Icarus and from the routed counter, and the model rows from the Python model.

| row | specification | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_low | at most 250 kHz | 148.7 | 164.8 | 132.4 | met |
| f0_high | at least 1000 kHz | 2063 | 2011 | 2024 | met |
| q_500k | 3.5 to 6.5 | 4.733 | 3.813 | 6.105 | met |
| thd_500k | at most -40 dBc | -31.88 | -36.42 | -29.04 | missed, pending |
| wakeup | at most 25 us | 8 | 6 | 10 | met |
| idd_enabled, no input | at most 700 uA | 660.6 | - | - | met |
| idd_powerdown | at most 1 uA | 0.007041 | 0.02237 | 0.0231 | met |
| test_code | at most 5 % | 2.988 | 2.377 | 2.971 | met |
| function_tt | -1.5 to 0.5 dB | -0.164 | - | - | met |
| function_corners | -2 to 1 dB | -0.164 | -0.3051 | 0.0327 | met |
| stability | at most 2 mV | 0.01448 | 0.001296 | 0.07872 | met |
| loops | at most 20 % | 11.59 | 13.12 | 13.69 | met |
| cdba_rin | at most 1590 Ohm | 17.9 | 25.57 | 14.65 | met |
| model_f0 | at most 3 % | 0.05628 | 0.04356 | 0.076 | met |
| f0_linearity | at most 5 % | 2.121 | 1.062 | 2.346 | met (stretch) |
| noise | at most 100 uV | 351.3 | 316.6 | 382.8 | missed (stretch) |
| logic_bench | at most 0 | 0 | - | - | met |
| logic_reset | at most 0 | 0 | - | - | met |
| logic_setup | at least 0 ns | 78.45 | - | - | met |
| logic_hold | at least 0 ns | 0.1259 | - | - | met |
| logic_route | at most 0 | 0 | - | - | met |
| logic_derate | at least 5 % | 5 | - | - | met |
| lu_b | at most 0 | 0 | - | - | met |
| wide_spacing | at most 0 | 0 | - | - | met |

| row, 10 samples at tt | specification | least | greatest | status |
|---|---|---|---|---|
| f0_low_mismatch | at most 250 kHz | 126.3 | 170.6 | met |
| q_500k_mismatch | 3.5 to 6.5 | 4.24 | 5.538 | met |
| thd_500k_mismatch | at most -40 dBc | -33.4 | -28.02 | missed, pending |
| test_code_mismatch | at most 5 % | 1.197 | 6.935 | missed, pending |

The drawn core alone (`signoff run signoff/gyrator_core.toml` in the same `.ci/run`) has zero
DRC errors in the kit's deck, an LVS match, an area of 19,115 um2 and an input resistance of
14.5 to 24.3 Ohm. The Design notes record the failures met while building the filter, with their
causes, their fixes and the attempts on the missed rows. The Design review lists each finding
with the bench or run that checks it.

## The counter's bench

`logic_bench` runs `rtl/fcount_tb.sv` in Icarus against `rtl/fcount.sv` and a reference model,
`rtl/fcount_model.sv`, written from the counter's description. To run it alone, use

```
signoff sim signoff/bpf.toml logic_bench --corner tt
```

It takes about 6 s. The bench compares CODE and VALID with the model between every pair of
clock edges, and checks each code of a clean oscillation against the number of clock edges
between its recorded rises. Its cases are a reset with every input unknown, 250 kHz, 500 kHz,
1 MHz and 200 random periods from 1 to 4 us (fixed seed, with and without 1% jitter), EN, TEST
and RST_N sequences during a count, stopped and too-slow oscillators, which give a full count
of 1023, and unknown inputs. While EN, TEST or RST_N is low, an unknown OSC, EN or TEST must
not reach the outputs. An unknown OSC while the counter runs makes the model unsure until EN,
TEST or RST_N stops the count, and those cycles are not judged. The bench prints `failures` (row
logic_bench) and `unknown_outputs` (row logic_reset), an X or Z on CODE or VALID after the first
reset. Progress and the first 20 failures are in `command.log` of the run folder.

That command, run on 2026-12-24 at commit c88e0f2, gave 0 failures and 0 unknown outputs over
228,980 compared cycles and 609 codes,
each within 0.96 clock cycles of 8 periods. The planted fault `count_restart_zero` restarts the
count at zero after each group, so every code but the first is one cycle short. Applied to a
copy and run through the same bench at the same commit, it gave 83,649 failures, and the faults check of the
`.ci/run` of commit df6324c caught it.

## Counter layout

`make logic-flow` takes `rtl/fcount.sv` through the stock OpenROAD-flow-scripts flow for
ihp-sg13g2 and keeps its results, logs, reports and objects under `build/flow/`. It runs every
stage afresh whenever the RTL or `flow/` changes, and takes about 70 s on two threads
(`FLOW_CORES`). `make all` builds it, so the `logic_flow` bench only reads the flow's reports,
and fails when they are missing, unreadable or older than the RTL or `flow/`.

Synthesis maps the clock gate (the `always_latch` and the AND that follows it) onto the kit's
sg13g2_lgcp_1. A Yosys `extract` step replaces the latch and AND that match the cell's function
and stops unless exactly one gate is found and no latch is left. The RTL and its Icarus build
are unchanged.

The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5%
derate, early and late, set in the SDC. OSC, EN, TEST and RST_N are asynchronous, so the SDC
bounds them at one clock period with no hold check instead of giving them input delays. CODE and
VALID have an output delay of 20 ns. The final stage writes the worst slack of each corner
(`6_corners.rpt`) and the constraints as the timer holds them (`6_timing.sdc`). The slacks below
are read from that report in the `.ci/run` of commit df6324c.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 78.45 ns | 79.21 ns |
| worst hold slack | 0.373 ns | 0.126 ns |

Detailed routing ends with no violation. `make logic-spice` writes the routed netlist as a
SPICE subcircuit with the kit's cell netlists (`build/logic/fcount.spice`) for the power-down
bench. The other benches keep the co-simulated counter.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45,
Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (default
`/opt/orfs/flow`, with its Yosys and OpenROAD) and the IHP SG13G2 kit under `PDK_ROOT`. Only
`SIGNOFF PASS` on the last line of `signoff run signoff/bpf.toml` is signed off. While rows of
`signoff/pending` remain, the run ends with `SIGNOFF OPEN`, and every row it lists is unmet or
not built yet.

On a fresh machine these two commands do the set-up and the work:

```
make demo     # installs what is missing, builds the counter and the core's GDS and runs the filter at tt
make check    # installs, builds, runs the Python tests and both whole signoff runs
```

`make check` is the test command that CI runs (`.ci/run`). It runs `signoff/gyrator_core.toml`
(the drawn core alone, with DRC, LVS and its input resistance) and then `signoff/bpf.toml`. The
Python packages it needs are numpy, scipy, pytest and klayout.

Records that take too long for CI are make targets. `make crossings` runs the shortest bench of
each block at the crossing corners and writes the Crossing corners record (`doc/crossings.md`),
and `make rshunt` compares
`ac500` with and without the ngspice option `rshunt=1e12`. `make contributors` ranks the device
groups by their share of the mismatch spread. `make model-record` compares the model with the
whole filter at 8 points of the tuning curve at each corner (see the Filter model), and
`make thd-sweep` sweeps the 500 kHz tone from 50 to 400 mVpp. `make plots` draws the datasheet's
curves from the last whole run and those records. It needs matplotlib, which CI does not
install. `make gds` builds the core's GDS under `build/gds/`, and `make layout-png` redraws
`doc/gyrator_core_layout.png`.

## Repository layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block |
| `layout/` | the Magic script of the drawn core, the layout rule script and the layout plot |
| `rtl/` | the counter, its reference model and its bench |
| `flow/` | the counter's OpenROAD flow settings, constraints and clock-gate mapping |
| `benches/` | ngspice decks, one per bench, with the fixture and the VB search in `benches/common/` and the crossing corners in `benches/crossings.toml` |
| `gyrator/` | measurement code used by the benches (`post.py`, `measure.py`, `testmode.py`, `logic_bench.py`, `logic_flow.py`, `routed_spice.py`), the records (`crossings.py`, `contributors.py`) and the result tables and plots (`results.py`, `plots.py`) |
| `signoff/` | the configurations (the filter and the drawn core), the locked limits and the pending list |
| `model/` | the filter model, its block decks and its bench (`bench.py`), and the tuning-curve record |
| `tests/` | Python tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review, the design notes, the model and the crossing record |
