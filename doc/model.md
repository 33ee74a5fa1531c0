# Filter model

The model in `model/` predicts f0, Q and peak gain of the filter over 64 VB points from small-signal
figures of its blocks, taken at the same corner as the rest of the sign-off run. It also predicts
the output noise over the half-power band and the harmonic distortion of a tone. It is checked
against the whole filter's AC response by the `model` bench, which feeds the rows `model_f0` and
`f0_linearity`. Its noise and THD figures are printed for you to read, and they feed no row.

## Block sweeps

You get the block figures from a copy of the top in which the resonator is opened. Cs, R, C and
Rz are taken out of the top, nodes A, B and C are brought out and held at VCM by voltage sources,
and 0 V sources sit at the ports of MRC2, MRC4 and the core's sense inputs. The extracted core,
the bias block, the output amplifier, the test mode and the wire loads stay as in the filter.
One ngspice run sweeps VB over 64 points from `vb_min` to `vb_max`, and at each point drives each
held node in turn with 1 V AC at five frequencies from 20 kHz to 4.02 MHz. A second run measures
the resonator passives alone, and a first one finds the operating point whose node voltages serve
as nodesets for the sweep.

| figure | meaning |
|---|---|
| `g_a`, `g_b` | current into node C per volt on w2 and on w3 (through MRC1 and MRC3 and CDBA1) |
| `g1_a`, `g1_b` | current into nodes A and B per volt on w1 (through MRC2, MRC4 and CDBA2, CDBA3) |
| `mrcN_g`, `mrcN_gs` | differential and common output conductance of an MRC into its CDBA inputs |
| `rin_*` | CDBA input resistance, from the input's voltage over the MRC current into it |
| `aw1` to `aw3` | w buffer gain with its real MRC loads |
| `zw1` to `zw3` | w buffer output impedance at 1 MHz |
| `gz_*`, `c_*` | conductance and capacitance that the blocks and wire loads put on nodes A, B and C |
| `cs`, `c`, `r`, `rz` | resonator passives, each simulated alone |

The signs of the textbook gyrator are taken out, so all four gyration conductances are near g.

## Equations

With vC on the integrating capacitor and s = j 2 pi f, the model solves

```
node A:  (s Cs + yA) vA - G1a vC = s Cs vIN
node B:  (1/R + yB) vB + G1b vC = 0
node C:  (s C / (1 + s C Rz) + yC) vC + Ga vA - Gb vB = 0
```

where Ga = g_a aw2, Gb = g_b aw3, G1a = g1_a aw1 and G1b = g1_b aw1, and OUT is vB times the output
amplifier's gain. Every figure is interpolated linearly in frequency between the swept points.
f0 is the peak of OUT over IN, and Q is f0 over the distance between the half-power frequencies,
as the measurement code defines them for the benches. With ideal blocks the equations reduce to
the series RLC, f0 = g/(2 pi sqrt(C Cs)) and Q = sqrt(C/Cs)/(g R), and the unit tests hold them to
that within 1e-9.

## Output noise

A third ngspice run takes the blocks at the VB where the model's curve crosses 500 kHz, found by
linear interpolation between curve points. It repeats the held-node sweeps there and runs seven
noise analyses from 100 kHz to 4 MHz. A current-controlled voltage source copies the current in
each holding source onto a voltage, because a noise analysis takes only a voltage as its output.
The spectra of the three currents alone and of their three sums in pairs give the real parts of
the cross-spectra. The seventh run takes the output amplifier's own noise at OUT with node B held.

The model adds the thermal noise of R into node B and of Rz through C into node C, carries every
current through the nodal equations to node B and on to OUT, and integrates the density between
the model's own half-power frequencies. The bench prints the total as `noise_uvrms_model`, and
each part alone as `noise_a_uvrms_model` to `noise_out_uvrms_model`. The 100 Ohm source resistor
is not in the model. With ideal blocks only R is left, and over the half-power band of the series
RLC its noise integrates to 4kTR (f0/Q)(1 - pi/4), which the unit tests hold to within 1e-6.

## Distortion

The same run sweeps each held node in DC from 0.2 V below VCM to 0.2 V above in 20 mV steps. A
fifth-degree polynomial fitted to each current gives its first three Taylor coefficients about VCM,
and the slopes of the four gyration paths must agree with their AC figures at 20 kHz within 5%.
The model then solves the nodal equations order by order. The squares of the tone's node voltages
drive the equations at 2f, and the cubes together with the products of the first and second order
drive them at 3f. The output amplifier adds its own coefficients against node B.

The bench prints `thd_50mvpp_dbc_model` to `thd_400mvpp_dbc_model` for a 500 kHz tone at IN,
and `hd2_dbc_model`, `hd3_dbc_model` and `thd_dbc_model` at 200 mVpp, the amplitude of the THD
row. THD here is HD2 and HD3 alone, while the `thd` bench sums harmonics 2 to 9. The
coefficients are static, so the model leaves out the blocks' memory at 500 kHz, the products of
two nodes' voltages, terms above the cubic and the compression of the tone itself. Its HD2 rises
6 dB and its HD3 12 dB for each doubling of the input, and you should read it as an estimate once
the whole filter's figures stop doing so.

## Running it

`signoff sim signoff/bpf.toml model --corner tt` runs the bench at one corner in under three
minutes, of which the DC sweeps take about 20 s. It prints the figures above for the VB point
nearest 500 kHz. For the curve points nearest 250 kHz, 500 kHz and 1 MHz it prints the model's
and the whole filter's f0, Q and peak gain. `f0_error_pct` is the worst f0 difference of the
three, in % of the transistor f0.
`f0_linearity_pct` is the largest distance of the model's f0 from its least-squares line in VB,
over the points that tune 250 kHz to 1 MHz, in % of f0 at that point. The run folder holds the
64-point curve as `model_tuning.csv` and the model's THD against amplitude as `model_thd.csv`.

A curve point has no resonance where one of the four gyration conductances is not positive or
the model's peak leaves 10 kHz to 10 MHz. Such points may only end the curve, at the top of the
VB range where g is smallest. The bench then leaves them out of the curve, prints their number as
`model_points_without_resonance` (held at zero by the project row `model_resonance`) and leaves
their f0, Q and gain blank in `model_tuning.csv`. A point without resonance below a resonant one
fails the bench.

`make model-record` runs the same bench at tt, ss_cold and ff_hot with the whole filter simulated
at 8 curve points spread over 250 kHz to 1 MHz. In that run the block sweep also takes the noise
and the DC sweeps at all 64 VB points, so the curve carries the model's noise and its THD for a
200 mVpp tone at each point's f0. The whole filter gets a noise analysis at the 8 points, a
200 mVpp tone in transient at each of them, and the four tones of the amplitude sweep at the
model's 500 kHz VB. The record writes `build/records/model/model_tuning.csv`,
`build/records/model/model_thd.csv` and the run times in `build/records/model/runs.csv`. The noise
and DC sweeps at every VB point and the twelve tones made each corner's run take 57 to 59
minutes in the record at commit 2fc28b6 (three corners side by side, beside other records and a
CI run), so set `RECORDS_JOBS` to the number of ngspice runs your machine can spare. In that
record the model came within 0.08% of the transistors in f0, 1.3% in Q and 2.2% in noise at
every point, and its THD within 2.2 dB at tt, 5.3 dB at ff_hot and 6.3 dB at ss_cold.

## Limits

The blocks are characterised with nodes A, B and C at VCM. A DC current left on a z node moves
the filter's own nodes off VCM, where the MRCs no longer have the g that was measured, so the
model is valid only while those offsets stay small. The planted fault `cdba_output_mirror`
(the n-path output mirror of each CDBA entered 32 um wide instead of 40 um, so it copies 4:5)
shows this. Applied to a copy and run through `signoff sim signoff/bpf.toml model`, it puts the
model's f0 7.40%, 6.98% and 9.25% from the transistors' at tt, ss_cold and ff_hot, and leaves the
model with no resonance at the top one or two VB points at tt and ff_hot (commit 2fc28b6 with
the bench as now, extracted core). The noise and THD figures rest on
the same held operating point, and the DC sweeps reach only 0.2 V from VCM, while node A swings
about Q times the input at f0.
