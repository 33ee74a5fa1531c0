# comet-gyrator

comet-gyrator is an inductorless band-pass filter for the readout channel of a duty-cycled
resonant-sensor chip on IHP SG13G2. It is a series RLC resonator whose inductor is synthesised
by a gyrator of three current differencing buffered amplifiers (CDBAs) with MOS resistive
circuits (MRCs) around one grounded capacitor. The MRC gate voltage VB tunes f0 from 250 kHz to
1 MHz, with Q of about 5 at 500 kHz. A production test mode turns the resonator into an
oscillator and counts its period against a 10 MHz clock.

The technique follows A. U. Keskin and E. Hancioglu, "CDBA-Based Synthetic Floating Inductance
Circuits with Electronic Tuning Properties", ETRI Journal, vol. 27, no. 2, 2005 (sections II and
IV): three CDBAs and four MRCs give a floating inductor L = C/g^2 with a grounded capacitor.

```
 IN --[Cs 10p]-- A ========= floating inductor L = C/g^2 ========= B --[R 6.8k]-- VCM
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
R is the band-pass output, which `outamp` copies to OUT. With g1 = g2 = g, f0 = g/(2 pi C) and
Q = 1/(2 pi f0 Cs R).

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
| lvlshift | `circuits/lvlshift.spice` | EN and TEST down-shift to VDDL, first inverter on VDD |
| fcount | `rtl/fcount.sv`, `circuits/fcount_a.spice`, `flow/` | period counter, run in ngspice through d_cosim and Icarus, and routed in sg13g2_stdcell by the OpenROAD flow |
| bpf | `circuits/bpf.spice` | the analog top with Cs, C (cap_cmim) with its lead resistor Rz, R (rppd), and estimated wire loads outside the drawn core |

## Ports

| port | domain | use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply |
| VDDL | 1.2 V | slicer output stage, down-shifters and counter |
| IN | analog | input, AC-coupled by Cs; source impedance at most 100 Ohm; driven or AC-grounded in test mode |
| OUT | analog | band-pass output at the VCM level |
| VA, VB | analog | MRC gates: VA 3.0 V, VB 1.8 to 2.95 V tunes f0 |
| IBIAS | analog | 10 uA reference current drawn from VDD |
| EN, TEST | 3.3 V logic | enable and production test mode |
| OSC, ENL, TESTL | VDDL logic | slicer output and down-shifted EN and TEST, to the counter |
| CLK, RST_N | VDDL logic | 10 MHz counter clock and reset |
| CODE[9:0], VALID | VDDL logic | CLK cycles in 8 oscillation periods, code ready |

## Results

The figures below come from the whole `.ci/run` of 2026-12-24 on a clean clone at commit 730453b.
Every row simulates the extracted netlist of the drawn core (`gyrator_core`) with the rest of the
filter on its schematic, with estimated wire loads outside the core. The VB search sets
f0 = 500 kHz for the rows at 500 kHz. Every missed row stands in `signoff/pending`.

| row | specification | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_low | at most 250 kHz | 193 | 211 | 174 | met |
| f0_high | at least 1000 kHz | 2026 | 1966 | 2007 | met |
| q_500k | 3.5 to 6.5 | 4.73 | 3.82 | 6.03 | met |
| thd_500k | at most -40 dBc | -32.5 | -39.4 | -29.3 | missed |
| wakeup | at most 25 us | 8 | 6 | 10 | met |
| idd_enabled | at most 700 uA | 665 | - | - | met |
| idd_powerdown | at most 1 uA | 0.0068 | 0.0122 | 0.0147 | met without the counter's current (see below) |
| test_code | at most 5 % | 2.40 | 1.78 | 2.37 | met |
| function_tt | -1.5 to 0.5 dB | 0.063 | - | - | met |
| function_corners | -2 to 1 dB | 0.063 | -0.061 | 0.223 | met |
| stability | at most 2 mV | 0.0008 | 0.00002 | 0.0112 | met once the row reads the figure as printed (see below) |
| loops | at most 20 % | 11.5 | 13.0 | 13.6 | met |
| cdba_rin | at most 1590 Ohm | 17.6 | 25.2 | 14.4 | met |
| lu_b, wide_spacing | no violation | 0, 0 | - | - | met |
| noise | at most 100 uVrms (stretch) | 369 | 334 | 398 | missed (stretch) |
| model_f0 | at most 3 % | 0.069 | 0.056 | 0.089 | met (`signoff sim`) |
| f0_linearity | at most 5 % (stretch) | 1.68 | 0.69 | 1.96 | met (`signoff sim`) |

| mismatch row, 10 samples at tt | specification | least | greatest | status |
|---|---|---|---|---|
| q_500k_mismatch | 3.5 to 6.5 | 3.24 | 7.23 | missed in 3 samples |
| thd_500k_mismatch | at most -40 dBc | -35.4 | -25.5 | missed |
| test_code_mismatch | at most 5 % | 0.59 | 5.84 | missed in 2 samples |
| f0_low_mismatch | at most 250 kHz | 118 | 235 | sample 3 has no band |

The function bench also prints `compression_db`, the AC gain at 500 kHz less the transient gain
with 200 mVpp: 0.77, 0.67 and 0.97 dB. In that CI run signoff refused the stability figure, which
is a residual of 0.8 uV to 11 uV after the ring-down and looked to it like a value printed
without its unit prefix. The bench now declares the figure as printed; that change was checked by
`signoff sim signoff/bpf.toml stability` at the three corners and not by a second whole CI run.

The drawn core on its own (`signoff run signoff/gyrator_core.toml`, same CI run) has zero DRC
errors in the kit's deck, an LVS match, an area of 13,381 um2 and an input resistance of 14 to
24 Ohm against 1590 Ohm. The layout rule script finds no LU.b or wide-spacing violation. The
planted faults `mrc2_orientation` (a negative inductor, caught by `function_tt`) and
`core_missing_tie` (a row of the core without its substrate ties, caught by `lu_b`) are run by
the same CI run. The third, `cdba_output_mirror` (a 4:5 output mirror in every CDBA, which moves
the filter's nodes off VCM where the model characterised its blocks), was added later. It was
checked by applying its patch to a copy, rebuilding the core and running `signoff sim
signoff/bpf.toml model --corner tt`, which gave `model_f0` = 8.4 %, and not by a whole faults run.

The power-down bench has since taken in the routed counter at transistor level. With it,
`signoff sim signoff/bpf.toml powerdown` gives 4.46 uA at tt, 3.30 uA at ss_cold and 7.65 uA
at ff_hot, so idd_powerdown is missed and listed in `signoff/pending`. This has not yet been
through a whole CI run.

The levels of the second cut, the attempts on the missed rows and the crossing runs are in
`doc/design_notes.md` and `doc/crossings.md`.

## The counter's bench

`logic_bench` runs `rtl/fcount_tb.sv` in Icarus against `rtl/fcount.sv` and a reference model,
`rtl/fcount_model.sv`, written from the counter's description. You run it alone with

```
signoff sim signoff/bpf.toml logic_bench --corner tt
```

and it takes about 6 s. The bench compares CODE and VALID with the model between every pair of
clock edges, and checks each code of a clean oscillation against the number of clock edges
between its recorded rises. Its cases are a reset with every input unknown, 250 kHz, 500 kHz,
1 MHz and 200 random periods from 1 to 4 us (fixed seed, with and without 1% jitter), EN, TEST
and RST_N sequences during a count, stopped and too-slow oscillators, which give a full count
of 1023, and unknown inputs. While EN, TEST or RST_N is low, an unknown OSC, EN or TEST must
not reach the outputs. An unknown OSC while the counter runs makes the model unsure until EN,
TEST or RST_N stops the count, and those cycles are not judged. The bench prints `failures` (row
logic_bench) and `unknown_outputs` (row logic_reset), an X or Z on CODE or VALID after the first
reset. Progress and the first 20 failures are in `command.log` of the run folder.

That command gave 0 failures and 0 unknown outputs over 228,980 compared cycles and 609 codes,
each within 0.96 clock cycles of 8 periods. The planted fault `count_restart_zero` restarts the
count at zero after each group, so every code but the first is one cycle short. Applied to a
copy and run through the same bench, it gave 83,649 failures. The faults check of a whole
signoff run has not run it yet.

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
(`6_corners.rpt`) and the constraints as the timer holds them (`6_timing.sdc`).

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
`/opt/orfs/flow`, with its Yosys and OpenROAD) and the IHP SG13G2 kit under `PDK_ROOT`. Only `SIGNOFF PASS` on the last line of
`signoff run signoff/bpf.toml` is signed off. While rows of `signoff/pending` remain, the run ends
with `SIGNOFF OPEN`, and every row it lists is unmet or not built yet.

On a fresh machine these two commands do the set-up and the work:

```
make demo     # installs what is missing, builds the counter and the core's GDS and runs the filter at tt
make check    # installs, builds, runs the Python tests and both whole signoff runs
```

`make check` is the test command that CI runs (`.ci/run`). It runs `signoff/gyrator_core.toml`
(the drawn core alone: DRC, LVS and its input resistance) and then `signoff/bpf.toml`. Python
packages are numpy, scipy, pytest and klayout.

Records that take too long for CI are make targets. `make crossings` runs the shortest bench of
each block at the crossing corners and writes `doc/crossings.md`, and `make rshunt` compares
`ac500` with and without the ngspice option `rshunt=1e12`. `make contributors` ranks the device
groups by their share of the mismatch spread. `make model-record` compares the model with the
whole filter at 8 points of the tuning curve at each corner (`doc/model.md`), and
`make thd-sweep` sweeps the 500 kHz tone from 50 to 400 mVpp. `make plots` draws the datasheet's
curves from the last whole run and those records; it needs matplotlib, which CI does not
install. `make gds` builds the core's GDS under `build/gds/`, and `make layout-png` redraws
`doc/gyrator_core_layout.png`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `layout/` | the Magic script of the drawn core, the layout rule script and the layout plot |
| `rtl/` | the counter, its reference model and its bench |
| `flow/` | the counter's OpenROAD flow settings, constraints and clock-gate mapping |
| `benches/` | ngspice decks, one a bench; `benches/common/` holds the fixture and the VB search; `benches/crossings.toml` adds the crossing corners |
| `gyrator/` | measurement code used by the benches (`post.py`, `measure.py`, `testmode.py`, `logic_bench.py`, `logic_flow.py`, `routed_spice.py`), the records (`crossings.py`, `contributors.py`) and the result tables and plots (`results.py`, `plots.py`) |
| `signoff/` | the configurations (the filter and the drawn core), the locked limits and the pending list |
| `model/` | the filter model, its block decks and its bench (`bench.py`), and the tuning-curve record |
| `tests/` | Python tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review, the design notes, the model and the crossing record |
