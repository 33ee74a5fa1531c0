# comet-gyrator datasheet

comet-gyrator is an inductorless band-pass filter for the readout channel of a duty-cycled
resonant-sensor chip on IHP SG13G2. It is a series RLC resonator whose inductor is synthesised
by a gyrator of three current differencing buffered amplifiers (CDBAs) and four MOS resistive
circuits (MRCs) around one grounded capacitor. You tune its centre frequency f0 from 250 kHz to
1 MHz with one voltage, VB, and Q is about 5 at 500 kHz. A production test mode turns the
resonator into an oscillator, and a counter measures its period against a 10 MHz clock.

The technique follows A. U. Keskin and E. Hancioglu, "CDBA-Based Synthetic Floating Inductance
Circuits with Electronic Tuning Properties", ETRI Journal, vol. 27, no. 2, 2005 (sections II and
IV).

## Block diagram

```
 IN --[Cs 10p]-- A ========= floating inductor L = C/g^2 ========= B --[R 7.3k]-- VCM
                 |                                                 |
     CDBA2 (z = A, w2) <-- MRC2 -- w1 -- MRC4 --> CDBA3 (z = B, w3) +--> outamp --> OUT --> slicer --> OSC
                 |                 |                                |
               MRC1 --> CDBA1 (z = C, w1) <-- MRC3 -----------------+
                            |
                     [Rz 0.93k + C 10p]
                            |
                           VSS        test mode: limiter and MRC5 add +g5 vC into node C
```

The input drives Cs, the gyrator joins nodes A and B, and R returns B to VCM. The voltage across
R is the band-pass output, which the output amplifier copies to OUT. With g1 = g2 = g,

```
f0 = g / (2 pi sqrt(C Cs))        Q = sqrt(C / Cs) / (g R)
```

so f0 is linear in g and Q falls as 1/f0. Each MRC is a quad of equal triode NMOS whose gates
sit at VA and at VB scaled by 88.6/89.6, and VB sets g. Rz in series with C gives a phase lead that
cancels most of the CDBAs' loop lag, which would otherwise act as a negative loss. CDBA1 with
MRC1 and MRC3 is the drawn core (`layout/gyrator_core.tcl`).

![Drawn core](gyrator_core_layout.png)

## Ports

| port | domain | use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply |
| VDDL | 1.2 V | slicer output stage, down-shifters and counter rail switch |
| VDDC | VDDL when EN is high | counter's switched rail, off in power-down |
| IN | analog | input, AC-coupled by Cs, from a source impedance of at most 100 Ohm, and driven or AC-grounded in test mode |
| OUT | analog | band-pass output at the VCM level (about 1.75 to 1.86 V), for loads of 3 to 5 pF. A lighter load leaves the output amplifier with little phase margin. |
| VA | analog | MRC reference gate, 3.0 V |
| VB | analog | tuning voltage, 1.8 to 2.95 V, which loads its source while EN is high (Setting f0) |
| IBIAS | analog | 10 uA reference current drawn from VDD |
| EN, TEST | 3.3 V logic | enable and production test mode, switching between 1.3 and 1.6 V |
| OSC, ENL, TESTL | VDDL logic | slicer output and down-shifted RDY and TEST, to the counter |
| CLK, RST_N | VDDL logic | 10 MHz counter clock and active-low reset |
| CODE[9:0], VALID | VDDL logic | CLK cycles in 8 oscillation periods, and code ready |

## Operating conditions

| quantity | range |
|---|---|
| VDD | 3.0 to 3.6 V (3.3 V typical) |
| temperature | -20 to 85 C |
| VDDL | 1.2 V (1.08 to 1.32 V at the slow and fast corners) |
| VA | 3.0 V |
| VB | 1.8 to 2.95 V |
| IBIAS | 10 uA |
| input | 200 mVpp at 500 kHz for the THD and gain rows |

The slow corner (ss_cold) has slow transistors and worst-case passives at 3.0 V and -20 C. The
fast corner (ff_hot) has fast transistors and best-case passives at 3.6 V and 85 C.

## Setting f0

Hold VA at 3.0 V and set VB. A higher VB brings the MRC gates closer to VA, which lowers g and
f0. The table gives VB for three frequencies, read from the model's 64-point tuning curve and
compared with the whole filter in AC at eight of its points (`make model-record` at commit
2fc28b6, extracted core). In that record the model and the transistors agree within 0.08% in f0
and 1.3% in Q over the eight points at every corner. The plot below is drawn from the same
record.

| f0 | VB at tt | VB at ss_cold | VB at ff_hot | Q at tt |
|---|---|---|---|---|
| 1 MHz | 2.51 V | 2.55 V | 2.44 V | 2.4 |
| 500 kHz | 2.76 V | 2.79 V | 2.73 V | 4.7 |
| 250 kHz | 2.90 V | 2.91 V | 2.88 V | 8.7 |

VB for a given f0 moves by up to 0.11 V over the corners and by some 20 mV over mismatch, so a
system that needs f0 within a few percent trims VB once, for example with the test mode below.
At vb_max the MRC gates sit 83 mV below VA, where g is about 9 uS at tt, and the VB pin draws
12.6 uA at tt (`tuning` bench of the `.ci/run` of the Results). There the path mismatch of the
CDBAs moves the peak gain by several dB from sample to sample (-8.8 to +3.3 dB over its 10
samples at tt).

![Tuning curve, model and transistors](tuning.png)

## Normal operation

Raise EN with VA, VB and IBIAS present. A wake-up timer holds nodes A, B and C at VCM for about
2.5 us, and the output lies within 1 dB of its steady state 6 to 10 us after EN rises (row
wakeup of the Results). The filter draws about 660 uA from VDD at tt and 3.3 V with no input
signal (row idd_enabled). The class-AB stages draw more while a signal near f0 is present. OUT
follows node B, and its DC level is VCM.

![Response with VB set for 500 kHz](response_500k.png)

![Wake-up envelope at 500 kHz](wakeup.png)

The response, wake-up and test-mode plots are drawn by `make plots` from the `.ci/run` of the
Results (commit fe780e8).

THD grows with the input, because the MRC quads, driven from one side, produce a second harmonic
that the quad's symmetry does not cancel. The table comes from `make thd-sweep` (commit 200830f,
extracted core, VB set for 500 kHz at each corner). At 200 mVpp THD misses the specification's
-40 dBc at every corner. In that sweep you reach -40 dBc with inputs up to about 80 mVpp at tt
and 50 mVpp at ff_hot. The plot comes from `make model-record` at commit 2fc28b6, whose tones at
the model's 500 kHz VB gave the same transistor figures within 0.15 dB. Its dashed lines are the
model's estimate from HD2 and HD3 alone, which lies within 1.7 dB of the transistors at tt and
ff_hot up to 200 mVpp, and 3.0 to 4.4 dB below them at ss_cold.

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 50 mVpp | -45.1 dBc | -49.6 dBc | -41.6 dBc |
| 100 mVpp | -38.7 dBc | -43.4 dBc | -35.3 dBc |
| 200 mVpp | -31.8 dBc | -36.3 dBc | -29.0 dBc |
| 400 mVpp | -27.3 dBc | -28.8 dBc | -26.9 dBc |

![THD against input amplitude](thd_amplitude.png)

## Power-down

With EN low every bias line of the analog blocks is off, VB's divider is open, the counter's
rail VDDC is switched off from VDDL and the clock gate is closed. The whole IP then draws 0.021
to 0.023 uA at 85 C and 3.6 V with CLK still running at 10 MHz, the counter simulated at
transistor level from its routed netlist (`signoff sim` run of the powerdown bench at commit 3c86354, at tt,
ss_cold and ff_hot). You can leave CLK running in power-down.

When EN rises, the switch connects VDDC to VDDL, and the counter is held clear until the
wake-up timer asserts RDY. Decouple VDDL as for any logic supply. The rail switch adds at most
65 Ohm in series, and its own 25 pF holds a clock edge's droop to 40 mV (standalone decks of
the switch at commit 3c86354, in the Design notes, section "The counter's power-down current").

## Test mode

Raise TEST while EN is high, with IN driven or AC-grounded. A limiter and a fifth MRC add a
negative loss on node C and a kick starts the oscillation, which the slicer squares onto OSC.
The counter skips 16 periods, then counts CLK cycles over 8 periods and raises VALID with
CODE. The oscillation frequency is

```
f = 8 x 10 MHz / CODE        (CODE = 160 at 500 kHz)
```

A stopped oscillator gives CODE = 1023. The oscillation runs about 3% below the AC-measured f0
at tt, so CODE is about 3% high. In the run of the Results, the error is 2.4 to 3.0% over the
corners (row test_code), and over mismatch it reaches 6.9% in one of ten samples (row
test_code_mismatch), beyond the specification's 5%.

![Test-mode frequency against AC f0](test_code.png)

## Results

Every analog row simulates the extracted netlist of the drawn core with the rest of the filter
on its schematic and with estimated wire loads outside the core. The logic rows come from the
counter's RTL in Icarus, and the model rows from the Python model (see the Filter model)
against the whole filter. The tables below were printed by `python3 -m gyrator.results` from the
run named above them. `make demo` runs the typical corner's benches side by side and prints the
same table for tt alone.

The run is the `.ci/run` of 2026-12-25 on a clean clone of commit fe780e8 (empty HOME, 28
minutes on 8 cores). In it 26 of its 29 items passed, every failure was on the pending list,
and all four planted faults were caught. The drawn core alone passed its
own run (zero DRC errors, an LVS match, area 19,115 um2).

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

The model also predicts the output noise over the half-power band and the THD of a tone, from
the same block sweeps. Over the eight record points at each corner (`make model-record` at
commit 2fc28b6) its noise lies 1.2% to 2.2% above the whole filter's, and its THD at 200 mVpp
within 2.2 dB of it at tt, 0.9 to 5.3 dB above it at ff_hot and 2.1 to 6.3 dB below it at
ss_cold. Neither figure feeds a row.

The model rows compare the model's f0 with the whole filter's at three VB settings (`model_f0`,
the worst of the three) and give the model curve's distance from a straight line in VB
(`f0_linearity`). The counter's setup and hold slacks are the worst of the flow's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners with a 5% derate.

## Known limits

- THD at 500 kHz with 200 mVpp (-29 to -36 dBc in the run of the Results) misses the
  specification's -40 dBc at every corner, and so does its -25.7 to -36.9 dBc at the five
  crossing corners (make crossings at commit 2fc28b6, Crossing corners record). Its cause, the
  MRC quad's second harmonic under one-sided drive, and three attempts are described in the
  Design notes, section "THD: the MRC quad's own second harmonic".
- The test-mode code error over mismatch reaches 6.9% against the specification's 5% (row
  test_code_mismatch), and 3% of it is systematic.
- The output noise, a stretch row, is 320 to 380 uVrms against the specification's 100 uVrms
  (row noise).
- At the crossing corner of slow transistors at -20 C and 3.0 V with bcs passives, the test-mode
  code error is 5.3% against the specification's 5% (make crossings at commit 2fc28b6, Crossing
  corners record).
