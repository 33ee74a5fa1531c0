# Design notes

The filter was built in two transistor cuts. The entries up to "Operating points that did not
converge" belong to the first cut, and the later ones to the second cut, which closes the
corners. Each entry gives a failure met while building the filter, its cause and the fix.
Unless an entry names its run, its figures are from `signoff sim signoff/bpf.toml BENCH
--corner tt` on the schematic, or from a scratch deck it names, run on the working tree of the
commit that added the entry to these notes.

## A 105 MHz limit cycle at node B

The whole filter ran at tens of seconds per microsecond in transient, and node B carried a
300 mVpp oscillation near 105 MHz that an AC sweep did not show. A 10 ns time step aliased it
to about 42 MHz. Kicks with the CDBA bias lines made ideal, a series gate resistor in the w
buffer and 1 pF on node B all left it running. The cause was the low-voltage cascode diodes of
the CDBA mirrors. The mirror gate is tied to the cascode's drain, and 2 um long cascodes put a
second pole inside that local loop. The cascodes were returned to L = 1 um, and a kick into
node B and into a CDBA input now dies within 50 ns.

## Peak gain set by the two sensing paths, not by loss

The first runs gave +0.4 dB of peak gain, which looked like phase lag. Solving the resonator
with unequal transconductances shows that the peak gain equals g_a/g_b, the ratio of the MRC1
and MRC3 paths into node C. Two things set that ratio. The w2 and w3 buffers had different
currents and so different gains, and the CDBA's p path (two mirrors) copied 0.45% higher than
its n path (one mirror). The second error is multiplied by Gs/g, about 5.5, because both inputs
carry the MRCs' large common current. w3 is now the same cell as w2, and the two turn-around
copies of the p path are 0.5% narrower. Across MOS corners the paths then agree within 0.15%.

## Open-loop w followers compressed the 200 mVpp tone

With translinear class-AB followers as the w buffers, the small-signal peak gain was +0.06 dB
but the transient gain at 200 mVpp was -2.15 dB and the THD -22.7 dBc. The followers' gate-source
voltage moved with the MRC load current (up to 170 uA peak on w1), giving 32 mV of 2f ripple on
w. The w buffer is now a feedback buffer, in which an NMOS-pair error amplifier compares z with
a PMOS follower copy of w at constant current and drives the class-AB pair. The 2f ripple fell to
about 7 mV and the transient gain came within the function row.

## Unregulated CDBA inputs

The class-AB common-gate inputs had rin of 1.67 kOhm, above the specification's 1590 Ohm, and
the X nodes moved 37 mV apart under the MRC currents, which breaks the quad's cancellation. Each
input now has a PMOS-pair regulation amplifier to VW0 driving the pair through a translinear
chain, and rin fell to 12 Ohm. The CDBA's own transfer is now linear (even-order part 0.1 uA
at +-60 uA in), so the remaining THD comes from the MRCs and the w buffers.

## Compensation of the regulation loops added lag

A 75 fF capacitor on each regulation amplifier's output raised the peak gain to +1.04 dB through
the extra phase lag. Kicks showed the loops stable without it, so it was removed, and the peak
gain returned to +0.6 dB.

## The test-mode oscillation died away

With the limiter clipping at +-60 mV, the small-signal gain from w1 to MRC5 was below one, the
loop gain r stayed under 1 and the oscillation decayed with a 10 us time constant. The limiter
now clips at +-120 mV (12 kOhm loads) and MRC5 is three repeated quads. The oscillation grows
with about an 8 us time constant and settles at 120 mVpp at OUT.

## The counter could not share a deck with a VB search

Icarus runs once per ngspice process, so any deck with a second analysis voided the run with a
co-simulator warning. The counter is therefore not part of the analog top. `bpf` exposes OSC,
ENL and TESTL, and only the test-mode bench instantiates `fcount_a`. That bench is a short script
that runs the VB search and the counter in two decks. The power-down bench instantiates the routed
counter at transistor level instead (see below). The signoff tool rewrites `$ROOT` only in
decks and the files they include, so `fcount_a` is included and not listed as a cell.

## f0_high at ff_hot, and the test mode at ss_cold

At ff_hot the highest f0 is 798 kHz, because VCM is 0.606 of VDD and at 3.6 V the CDBA inputs
sit near 1.58 V, which takes overdrive from the VA-gated MRC devices. Raising K by 29% (MRC
devices 4.5 um wide) gave 1040 kHz at ff_hot, but the peak gain at ss_cold rose to +1.17 dB,
past the specification's 1 dB, so the change was not kept. A VCM that does not follow VDD is the
next attempt.

At ss_cold the test-mode oscillation decays after the kick. With K raised 29% it decays faster,
so the loop gain of MRC5 is not what is missing there. The limiter and the MRC5 gate switches at
3.0 V and -20 C are the next place to look.

Both were closed later. X held at 0.35 VA (section "X followed VDD") gave f0_high of
2033 kHz at ff_hot, and the test-mode fixes (section "The test-mode oscillation decayed at tt and ss_cold") gave a
code error of 2.384% at ss_cold, both in the `.ci/run` of 2026-12-24 on a clean clone of commit
4e66959.

## The VB search and the planted fault

The first VB search bisected on the frequency where the phase of OUT crosses zero. At ss_cold
that crossing sat near 1.6 MHz for every VB, far from the resonance at 561 kHz, so the search
ran off and the operating point later failed. The search now bisects on the centre of the -3 dB
band. With the planted negative-inductor fault there is no band at all, and the search stopped
with an error, which signoff counts as a crash and not as a catch. A sweep with no band now
counts as f0 below 500 kHz during the search only, and the fault is caught again by function_tt
at -107.5 dB (`signoff run --only faults` of 2026-12-23).

## Operating points that did not converge

At ss_cold, and in one mismatch sample, the operating point failed once VB stepped near 1.95 V.
Gmin and source stepping both failed, and the transient fallback stopped with "timestep too
small". The disabled slicer and the counter-facing nodes have no DC path in that state. Every
simulation now runs with the ngspice option `rshunt=1e12`, a 1 TOhm shunt from each node to
ground, which carries picoamperes, and the runs converged after that. Its effect on the figures
was not measured on its own, because the VB search changed in the same step.

## X followed VDD, so the filter compressed at 200 mVpp

In the first cut VCM was 0.606 VDD, so X (the CDBA inputs, VW0 and the DC level of every w node)
sat at 1.0 V at ss_cold, 1.29 V at tt and 1.6 V at ff_hot. At tt and ff_hot the VB-gated MRC
devices left triode at the peak of the swing, and at ss_cold the w buffers clipped. The
transient gain with 200 mVpp fell to -6.9 dB (ss_cold) and -5.6 dB (ff_hot).

X is now 0.35 VA from 20 equal rhigh units on VA, switched off with EN. A PMOS follower with
the same device and current as each w buffer's level replica shifts it up by one Vsg, and the
VCM driver copies that level to VCM. Every buffer fed from VCM therefore puts VW0 back on X,
whatever the corner. The table gives the levels measured in a 200 mVpp, 500 kHz tone run of the
whole filter with VB set for 500 kHz (the `tonex` scratch deck, which is `benches/tone500.sp`
with the inner nodes saved, run with `signoff sim` on 2026-12-24, schematic).

| node | tt | ss_cold | ff_hot |
|---|---|---|---|
| X (VW0) | 1.051 V | 1.051 V | 1.050 V |
| VCM | 1.755 V | 1.859 V | 1.632 V |
| node A | 1.30 to 2.19 V | 1.48 to 2.23 V | 1.07 to 2.17 V |
| node C | 1.32 to 2.17 V | 1.51 to 2.21 V | 1.09 to 2.14 V |
| node B | 1.66 to 1.85 V | 1.76 to 1.95 V | 1.53 to 1.73 V |
| w2 (copy of A) | 0.59 to 1.49 V | 0.67 to 1.42 V | 0.49 to 1.59 V |
| w1 (copy of C) | 0.62 to 1.47 V | 0.70 to 1.40 V | 0.51 to 1.56 V |

X sits inside the window of the revised level plan at every corner. The w nodes swing to within
0.49 V of ground at ff_hot, where Q is highest, and the common-source output stage of the w
buffer follows them there.

## The w buffers' followers ran out of headroom

The first cut's w buffers drove their outputs with a PMOS follower downwards and an NMOS follower
upwards. At ss_cold the PMOS follower could not take w2 below 0.85 V, and at 3.0 V and -20 C the
NMOS follower needed its gate near 2.9 V. The output stage is now a common-source pair (PMOS up,
NMOS down) inside the same local loop, set to ratio x 2.5 uA at rest by a floating class-AB
control (one PMOS and one NMOS between the two gates, biased from replica stacks). Miller
capacitors of 7 um x 7 um go to both gates. With 5 um capacitors the buffer rang with its real
MRC loads at tt and ss_cold, and with 10 um ones its lag raised the loop's negative loss.

With its real MRC loads and a 0.45 V peak at 500 kHz, the w1 buffer's HD2 is -56 to -61 dBc and
its THD -54 dBc at the three corners (scratch bench `wb`). The `cdba` bench prints w1's output
impedance at 1 MHz as `w1_zout_ohm`, which is 37 Ohm at tt, 15 Ohm at ss_cold and 37 Ohm at
ff_hot. That is above the plan's 20 Ohm, but the 2f ripple it leaves is 0.5 to 0.7 mV, about
-57 dBc of vC. The buffers are no longer the main source of distortion.

## Q and the active loss over corners

With the new levels and buffers, Q was 5.66 at tt and 7.23 at ff_hot, and the AC peak gain was
+1.6 to +2.2 dB. The peak gain above 0 dB is negative loss from the loop lag of the CDBAs and w
buffers. A resistor Rz of about 700 Ohm (rppd, 2 um x 5.4 um) now sits in series with the
integrating capacitor C. Its zero gives a phase lead that grows with frequency, as the lag does,
and it cancels about half of the lag. R was then raised from 52.2 um to 56 um of rppd. `ac500` on
the schematic (2026-12-24) gives Q of 4.65, 3.78 and 5.89 and peak gains of 0.70, 0.51 and
0.99 dB at tt, ss_cold and ff_hot. A larger Rz (2.3 kOhm) cancelled more lag at tt, but its
real part at high frequency made the response rise towards unity above 2 MHz at ss_cold, where
the VB search then found no -3 dB band, so it was not kept.

## Compression that is left

`function` now prints `compression_db`, the AC gain at 500 kHz at its own VB less the transient
gain with 200 mVpp. It is 0.82 dB at tt (2026-12-24, schematic), and the transient gains are
-0.12, -0.20 and 0.00 dB at tt, ss_cold and ff_hot. Node A's amplitude in the tone run is 3 to 8%
below what the AC Q predicts. The likely cause is the CDBA inputs. Each MRC drives its CDBA from
one side, so both inputs carry a common current Gs v (about 7 g v), and the class-AB input pairs
share it between their NMOS and PMOS halves differently at large amplitude, which changes the
path gains. It is not analysed further.

## THD: the MRC quad's own second harmonic (open)

THD at OUT is -32.2 dBc at tt, -39.5 dBc at ss_cold and -29.1 dBc at ff_hot in the tone run
above, and HD2 is the largest term at tt and ff_hot. The 2f content starts at node C, whose HD2
is -38 dBc at tt against -57 dBc on the w1 buffer alone, and OUT copies it through w1 and MRC4.

An MRC alone between ideal virtual grounds at X, driven from one side with a 0.6 V peak at
500 kHz (scratch bench `mrcd`), has an HD2 of -31 to -35 dBc at tt and ff_hot. Raising VB from
2.70 to 2.90 V makes it worse, not better (-35 to -29 dBc at tt), so the VB devices leaving
triode are not the cause. The quad cancels even-order terms only while the common mode of its
inputs stays still, and with one input on VW0 the body effect of the two gate voltages differs.
Driven differentially with the same 0.6 V on each side, the HD2 of the same quad falls below
-180 dBc, while its HD3 (-30 to -41 dBc) is unchanged. With 0.3 V on each side HD3 falls to -44
to -52 dBc.

Three attempts are recorded for thd_500k:

1. Feedback w buffers (first cut) gave -29.2, -15.2 and -17.6 dBc.
2. X held against VA and common-source w buffers (this cut) gave -32.2, -39.5 and -29.1 dBc.
3. MRCs driven from w and an inverted copy of w about X (next entry) were not kept, so no THD
   figure of the whole filter was taken with them.

The row stays pending with its figures.

## Differential MRC drive, tried and not kept

Driving each MRC from w and an inverted copy of w (a new cell, an inverting amplifier with two
equal rppd arms, a PMOS input pair and the same class-AB output) removes the common current Gs v
from the CDBA inputs. It would cure the mismatch findings (the p-to-n path mismatch then enters g
once instead of about Gs/g = 7 times, and no sample can lose its resonance at vb_max) and the
MRC's HD2. The cost estimate was three inverting amplifiers of about 45 uA each, paid for by
halving the CDBA input idle current from 20 to 10 uA, which is enough once the inputs no longer
carry Gs v. The cut measured 693 uA at tt.

It was built and run, and it failed for three reasons, so the one-sided drive stayed.

- The shared VW0 buffer, reduced to ratio 2 because it no longer carried MRC current, oscillated
  at 68 MHz with 170 mVpp, and the inverting amplifiers seemed unstable until that was found.
- Each inverting amplifier lagged 0.7 to 1.8 degrees at 500 kHz, depending on its Miller
  capacitors. Every degree of loop lag is about -9% of R, so Q rose to 7.0 at tt and 9.6 at
  ff_hot. A phase-lead capacitor across the input arm cancelled the lag but made the w buffer ring.
- With Rz on node C sized to cancel the lag, the response at ss_cold rose towards unity above
  2 MHz, and the VB search found no band.

A version that keeps it needs an inverting amplifier with more bandwidth at the same current, or
a phase lead that does not load w, and a fresh stability check of every loop.

## Mismatch: contributors and the mirror cure

In the whole run of 2026-12-24 with the extracted core (commit 730453b), Q over 10 samples at tt
ran from 3.24 to 7.23, with three samples outside the specification's 3.5 to 6.5.
`make contributors` then ranked the device groups by simulation. In each run one group alone
keeps the kit's mismatch (every other device has mm_ok=0), at a fixed VB of 2.790 V on the
schematic, over seeds 1 to 10 in AC and 1 to 6 in a 200 mVpp tone (commit 33b001c). The wbuf
and bias rows were rerun after a fix to the script, which had put the mismatch into a repeated
definition that ngspice ignores.

| device group | sigma Q | sigma peak gain | THD worst |
|---|---|---|---|
| all devices | 19.1% | 1.96 dB | -25.3 dBc |
| CDBA1 paths | 17.9% | 1.81 dB | -30.0 dBc |
| CDBA3 paths | 7.7% | 0.04 dB | -29.9 dBc |
| CDBA2 paths | 6.0% | 0.10 dB | -31.2 dBc |
| MRC1 and MRC3 | 2.1% | 0.21 dB | -31.9 dBc |
| MRC2 and MRC4 | 2.0% | 0.02 dB | -31.6 dBc |
| bias, VCM and VB divider | 0.5% | 0.03 dB | -31.9 dBc |
| every wbuf | 0.3% | 0.02 dB | -32.0 dBc |

The three largest contributors are the three CDBAs' p-to-n paths, as findings DR-18 and DR-19 of
the Design review say. CDBA1 leads for Q and peak gain, and CDBA3 and CDBA2 follow. With no
mismatch THD is -32.2 dBc at this VB, so the mismatch adds up to 7 dB of HD2 through CDBA1 and
CDBA3.

A CDBA alone with a common AC current into both inputs (a 40-instance Monte Carlo deck) puts
4.0% (sigma) of it into z. Most of that is not area but the Vt roll-off of the 0.5 um mirrors. A
20/0.5 um NMOS mirror at 20 uA mismatches by 6.7% and a PMOS one by 2.4%, while at L = 2 um the
same widths give 1.3% and 0.5%, nearly independent of width. Lengthening the mirrors was chosen
over differential drive because it costs no current and no new loop. Its cost is lag and
headroom, found in these attempts (cdba bench at tt, ss_cold and ff_hot on the schematic):

1. With every mirror 20/2 um, the path mismatch was 0.93% and Q over 9 samples 4.29 to 5.89, but
   the CDBA had 0.6 degrees more lag (Q 5.30 and 7.04 at tt and ff_hot, peak gain +1.64 dB), and
   one sample's operating point failed.
2. With the PMOS mirrors narrowed to 6 and 10 um for less lag and the PMOS cascode bias lowered,
   the PMOS diodes at ss_cold need up to 2 V at the peak of the common current. The input
   regulation then loses hold of its node, and iz_thd_dbc falls to -3 to -5 dBc. Widening the
   NMOS mirrors to 40 um did not help.
3. With NMOS mirrors 20/2 um, PMOS 20/1 um and the cascode bias unchanged, the path mismatch was
   1.1%, the lag 0.3 degrees more than with the 0.5 um mirrors, and iz_thd_dbc -42, -37 and
   -38 dBc. Rz was raised from 700 Ohm to 1.15 kOhm (rppd 2 um x 8.8 um) to pay for the lag. Q
   was 4.68 at tt on the schematic and 3.80 to 5.22 over 9 of 10 samples, but with the extracted
   core at ss_cold every operating point needed ngspice's transient fallback and one failed.
   There the NMOS diodes sat at 0.84 V, 0.22 V below the PMOS input devices' sources at X.
4. With the NMOS mirrors widened to 40/2 um (diodes at 0.78 V at ss_cold), PMOS 20/1 um and Rz
   1.15 kOhm, iz_thd_dbc was -40, -43 and -37 dBc, with 0.5 degrees more lag than the 0.5 um
   mirrors. With the extracted core, ac500 gave Q of 4.58, 3.69 and 5.89 at tt, ss_cold and
   ff_hot and 4.11 to 5.33 over the 10 samples at tt, with no failed operating point (ss_cold
   still needs the transient fallback at 13 of 15 VB steps). Rz was then set back to about
   930 Ohm (rppd 2 um x 7 um) to centre Q between ss_cold and ff_hot. This is kept.

The whole `signoff run signoff/bpf.toml` at commit d49f2c2 (2026-12-24, extracted core) then
gave Q of 4.73, 3.81 and 6.10 at tt, ss_cold and ff_hot, and 4.24 to 5.53 over the 10 samples.
f0 at vb_max ran from 171 to 214 kHz, with every sample resonant. THD over the samples ran from
-33.3 to -28.0 dBc (-35.4 to -25.5 before), and the test-mode code error from 1.19% to 6.39%,
with 2.98% at tt and no mismatch. The enabled current was 660 uA at tt. The power-down current
at ff_hot, 85 C and 3.6 V, which did not yet count the counter's own current, rose from 0.015
to 0.16 uA with the larger mirrors.

`make contributors` was run again on the current cut (commit c8a62c6, schematic, tt, VB fixed at
2.791 V), and its table is the Mismatch contributors record. With every device mismatched, sigma
Q fell from 19.1% to 8.4% and sigma peak gain from 1.96 to 0.66 dB. The three largest
contributors to the spread of Q are now the CDBA1 paths (6.0%), the CDBA3 paths (2.4%) and MRC1
with MRC3 (2.2%), with the CDBA2 paths and MRC2 with MRC4 close behind (2.1% each). For the peak
gain they are the CDBA1 paths (0.66 dB), MRC1 with MRC3 (0.23 dB) and the CDBA2 paths (0.12 dB).
For THD the worst of 6 samples is -28.0 dBc with the CDBA1 paths, -29.3 dBc with the CDBA2 paths
and -30.0 dBc with the CDBA3 paths, against -30.8 dBc with no mismatch at this VB. The CDBA paths
still lead, but the MRCs' own mismatch now counts about as much as CDBA2 and CDBA3.

The loops bench gave a worst overshoot of 16.8% (cdba_peak at ss_cold) with attempt 3, against
13.6% before.

With attempt 3, sample 9 failed its operating point at one VB of the search. Newton, gmin
stepping and source stepping failed, and ngspice's transient operating point blew up to NaN.
The DC solution there is ordinary (w nodes 50 mV from VW0), and a DC sweep of VB through it
converges at every step. Tighter iteration limits, gmin, KLU, nodesets and other transient
operating-point steps moved the failure to another VB but did not remove it.

## The test-mode oscillation decayed at tt and ss_cold

With R raised by 13%, the loop gain r = g5/(R g^2) of the test mode fell below one at tt and
ss_cold, and the oscillation decayed (11 mVpp at 5 us, 1.8 mVpp at 78 us at tt). The limiter's
outputs are loaded more by the MRC5 inputs than by its 12 kOhm resistors, so its tail current,
not the number of MRC5 quads, sets r. The tail was doubled to 20 uA (test mode only). The code
errors are then 3.0%, 1.8% and 3.0% at tt, ss_cold and ff_hot (`testmode`, 2026-12-24, schematic
core, before Rz was added).

## Level-shifter trip point

The EN and TEST down-shifters tripped at 0.55 to 0.68 V, below the 0.8 V that a valid 3.3 V CMOS
low may reach, because their first inverter ran on VDDL. It now runs on VDD, with a PMOS 1.5
times the NMOS. `lvlshift` sweeps the input up and down and gives trip points of 1.46 V at tt,
1.31 V at ss_cold and 1.62 V at ff_hot, with 30 to 64 pA of static current. Two project rows hold
them between 1.2 and 1.8 V.

## Samples that lost their resonance at vb_max

At vb_max the MRC gates sat 50 mV below VA, g was about 6 uS, and the MRCs' common current Gs v
reached the CDBA outputs through path mismatch about 20 times over. In the whole run of
2026-12-24 (extracted core, before the fix), 4 of 10 samples had no -3 dB band at vb_max, one
gave 23 kHz, and `w_offset_mv` (the worst DC offset of a w node from X) ran from 185 to 1390 mV.
VB was then brought to the MRC gates through a 72/73 rppd divider (2.6 kOhm and 187 kOhm,
switched off with EN, 1 pF on its tap), so that at vb_max = 2.95 V the gates sat 90 mV below VA
and g stayed near 10 uS, and the divider drew about 15 uA from the VB pin while enabled. `signoff sim
signoff/bpf.toml tuning --corner tt --samples 10` then gave f0_low of 193 kHz at tt and 118 to 235 kHz in 9 of
10 samples. Sample 3 still had no band (its w nodes ran to a rail, `w_offset_mv` = 2000), so
f0_low_mismatch stayed open until the path mismatch itself was reduced. With the lengthened
mirrors (section "Mismatch: contributors and the mirror cure") every sample was resonant, 170.8
to 214 kHz in the `.ci/run` of 2026-12-24 on a clean clone of commit 4e66959. The divider's
ratio was changed later (section "f0 at vb_max with fast devices at -20 C").

## f0 at vb_max with fast devices at -20 C

The tuning bench ran at tt, ss_cold and ff_hot only, and it drove VB through the fixture's
1 kOhm, across which the divider's 15.7 uA held the pin about 15 mV below vb_max. With the pin
itself at vb_max, f0_low was 261.35 kHz at ff_cold (ff, -20 C, 3.0 V, bcs passives) and
261.90 kHz at 3.6 V, over the specification's 250 kHz. K is highest there and C and Cs are
smallest, while the divider still held the gates 91.4 mV below VA, and f0 moves about 3 kHz per
mV of gate voltage at that corner.

The fixture now drives VB from 100 Ohm, as it does VA, and the tuning bench raises its source
by the drop that it measures, so that the pin sits at vb_max. The crossing record runs the
tuning bench at ff_cold and at ff_cold_hv (the same corner at 3.6 V). The divider's bottom leg
was lengthened from 720 um to 900 um of rppd, which puts the gates 83.0 to 83.2 mV below VA at
vb_max and lowers the pin current to 12.7 to 14.1 uA. The figures below are from `signoff sim`
of `tuning` (and `ac500` for Q) on the tree of commit 2fc28b6, extracted core, with the pin at
vb_max in both columns.

| figure | gates 91.4 mV below VA | gates 83.0 mV below VA |
|---|---|---|
| f0_low at ff_cold, 3.0 V (kHz) | 261.35 | 237.35 |
| f0_low at ff_cold_hv, 3.6 V (kHz) | 261.90 | 237.83 |
| f0_low at tt (kHz) | 163.35 | 148.75 |
| f0_low over 10 samples at tt (kHz) | 143.2 to 185.5 | 126.3 to 170.6 |
| `w_offset_mv` over the samples | 129 to 381 | 141 to 418 |
| peak gain at vb_max over the samples (dB) | -5.9 to +3.9 | -8.8 to +3.3 |
| Q over 10 samples at tt, VB set for 500 kHz | not run | 4.240 to 5.538 |

Every sample stays resonant at vb_max, and g there is about 9.3 uS at tt. The cost is at the
top of the range under mismatch, where the w nodes' DC offsets grow by about a tenth and the
peak gain spreads further. At ss_cold and ff_hot f0_low is 164.79 and 132.36 kHz. The MRC gates
take the same voltage for 500 kHz as before, so Q matches the last whole run's 4.24 to 5.54.
Raising C and Cs instead would have kept g at vb_max, but it would have changed R, Rz and every
500 kHz row, so it was not tried.

The fixture's 100 Ohm moved one other figure. `powerdown` at tt gave 0.0070 uA against 0.0210 uA
with the 1 kOhm source, and the same 0.0070 uA with the old 720 um divider leg, so the divider is
not the cause (`signoff sim` at tt on copies of commit fe780e8). The bench averages 140 to 150 us
after a transient operating point, while the powered-down nodes still drift toward their leakage
balance, which is the likely reason, although it was not traced further. ss_cold and ff_hot did
not move.

## The model bench stopped at a dead point instead of failing

With the gates 83 mV below VA and the VB pin at vb_max, the whole `.ci/run` of commit d7ec987
no longer caught the planted fault `cdba_output_mirror`. Under the fault the held blocks gave
g_a of -1.1 uS at VB = 2.95 V at ff_hot, and at tt the model's peak at that VB left its 10 MHz
band. The model bench stopped with an error at both corners, and an error is not the failed row
that the faults check asks for, although ss_cold alone gave an f0 error of 6.98%. A gyration
conductance through zero at the top of the range is the failure that DR-20 describes, a finding
about the blocks rather than a misread sweep. The bench now ends the curve at such points,
prints their number and holds it at zero in the project row `model_resonance`, and still fails
on a point without resonance below a resonant one. A buffer gain that is not positive still
fails the read. With the fault applied to a copy, `signoff sim signoff/bpf.toml model` then gave
f0 errors of 7.40%, 6.98% and 9.25% at tt, ss_cold and ff_hot and one, none and two points
without resonance, and without it 0.056%, 0.044% and 0.076% with none.

## The rshunt option, measured on its own

Every simulation runs with the ngspice option `rshunt=1e12`, which the first cut added for
operating points that did not converge. `make rshunt` runs `ac500` at tt, ss_cold and ff_hot with
the project's configuration and with a copy that drops the option (2026-12-24, commit 0f34f2f,
extracted core). The figures agree within 0.05% (Q 4.7261 against 4.7240 at tt, 3.8242 and 6.0340
at ss_cold and ff_hot in both), and VB for 500 kHz agrees to the last printed digit. The option
changes run time only. Without it ac500 took 379 s instead of 97 s at tt and 287 s instead of
124 s at ss_cold, because more operating points needed stepping. It stays.

## Operating points at ss_cold

With the longer mirrors and the extracted core, Newton, gmin stepping and source stepping missed
the whole filter's operating point at 13 to 15 of the 15 VB steps of a search at ss_cold, and
ngspice settled them by its transient fallback. In the whole run at commit d49f2c2 that transient
failed once ("timestep too small") in the wakeup bench's search, and the row had no figure. The
schematic at the same corner needed no fallback. Setting the simulator option cshunt=1e-15
(1 fF from every node to ground, far below the nodes' own capacitance) let the same failing deck
finish. `signoff sim` at ss_cold with the option (ac500, tuning, wakeup, stability, noise and
powerdown, extracted core) then finished every run, though ac500, noise and wakeup still needed
the fallback at 13 or 14 of their search's steps. Q at ss_cold came out 3.8126 against 3.8107
without the option, and wake-up 6 us in both.

The `.ci/run` of commit 4b4cc22 on a clean clone (2026-12-24) failed the same way again. At
ss_cold the transient fallback stopped with "timestep too small" at one VB step of the search in
ac500, wakeup, function, thd, noise and testmode, and the planted fault mrc2_orientation gave an
error instead of a miss at tt. The failing ac500 deck, run again by hand, also failed at one of
its 15 steps with the counter's rail switch taken out, so the switch is not the cause. The
search now sets ngspice's transient operating point to 10 ns steps over 10 us (`optran 1 1 1
10n 10u 0` in `benches/common/vbsearch.inc`), against the default of 100 ns. The same deck then
finished every step, with vb500_v of 2.80692 V as before. A fallback that skips Newton and the
stepping (`optran 0 0 0 10n 10u 0`) also finished, and one with a 5 us supply ramp gave a dead
filter (peak gain 1e-6), so it was not used.

## The counter's power-down current

The power-down bench runs the routed counter at transistor level (`build/logic/fcount.spice`,
written by `make logic-spice` from the flow's final netlist), so its VDDL current is part of
ipd_ua. With EN low and CLK at 10 MHz, at 85 C and 3.6 V, ipd_ua was 4.46 uA at tt, 3.30 uA at
ss_cold and 7.65 uA at ff_hot with the counter on VDDL, against the specification's 1 uA.
The counter's leakage at the operating point, with CLK low, was 0.26 uA at tt and 1.75 uA at
ff_hot, so at ff_hot the leakage alone was past the row. The rest was the clock, which ran into
the EN and TEST synchronisers and the clock gate while EN was low.

The fix is a switched rail for the counter (`counter_rail`). A thick-oxide PMOS header of
400 um by 0.45 um connects VDDL to the counter's rail VDDC while EN is high. Its gate is driven
from an inverter on VDD, so in power-down the gate sits 2.3 V above its source. A thin-oxide
header of the same drive was rejected, because at ff and 85 C it leaks 4.3 nA per um against
13.9 pA per um for the thick-oxide device with its gate at its source. The counter's enable
now follows the bias block's wake-up timer (RDY) instead of EN, so the flip-flops are held
clear until their rail has settled. Standalone ngspice decks of the switch, run on 2026-12-24
with `counter_rail` as in commit 3c86354, gave the figures below.

| figure | ss, -20 C, 1.08 V | tt, 27 C, 1.2 V | ff, 85 C, 1.32 V |
|---|---|---|---|
| header on-resistance | 65 Ohm | 43 Ohm | 36 Ohm |
| header leakage, EN low | 6 fA | 22 pA | 1.5 nA |
| charge of one clock period | 1.46 pC | 1.5 to 1.7 pC | 2.0 to 2.3 pC |
| counter's average current | 13.2 uA | 15.5 uA | 21.0 uA |
| deepest rail droop on a clock edge | 25 mV | 40 mV | 24 mV |

The charge and current were taken from the routed counter running on an ideal rail (EN and
TEST high, OSC at 500 kHz), and the droop from that current applied to the switch and its
25 pF decoupling alone. The counter could not be simulated on the switched rail itself,
because ngspice stopped with "timestep too small" on the rail node at the first clock edges
with every option tried (gear integration, itl4, reltol 1e-3, no cshunt, raised gmin). With
the rail off the counter converges. The decoupling is a thin-oxide NMOS gate, which leaks
8.2 uA at ff and 85 C when the rail is on. It sits behind the switch, so it costs nothing in
power-down.

The power-down bench now settles for 140 us before it averages. The operating point that
ngspice finds in power-down leaves the filter's high-impedance nodes (node C and the CDBA
mirror gates) away from their leakage balance, and the current they draw from VDD falls from
25 uA at the first step to 0.73 uA at 10 us and 0.03 uA at 100 us (tt, 85 C, 3.6 V). The
earlier figures at 10 us held part of this decay. With the switched rail and the longer
settling, ipd_ua is 0.021 uA at tt, 0.022 uA at ss_cold and 0.023 uA at ff_hot
(`signoff sim signoff/bpf.toml powerdown --corner tt,ff_hot,ss_cold` on 2026-12-24 at commit
3c86354, not a CI run).

## A planted fault that no longer applied

The `cdba_output_mirror` fault was written against the 20 um NMOS mirrors. When they were widened
to 40 um, its patch no longer applied, and the `.ci/run` of commit 4e66959 ended SIGNOFF FAIL on
the faults check although every failed specification row was pending. The patch now enters the
n path's output mirror at 32 um instead of 40 um, the same 4:5 slip. Applied to a copy with the
core's GDS rebuilt, `signoff sim signoff/bpf.toml model --corner tt` gave f0_error_pct = 6.7%
against the specification's 3%. A change to a block's netlist must be followed by a run of every
fault that patches that block.

## CI run time

The whole `.ci/run` took 33 to 45 minutes on 8 cores, over the 30 minutes it aims at. Most of
that time is operating points. Every AC sweep of the VB search starts a fresh operating point of
the whole filter, which needs gmin stepping at tt (about 10 to 20 s) and the transient fallback
at ss_cold, and the search made 15 of them in each run of ac500, thd, function, wakeup, noise and
testmode. The search now interpolates each trial between the ends of its bracket (regula falsi
with the Illinois variant) instead of halving it, since f0 is close to linear in VB, and stops
once f0 is within 10 Hz of 500 kHz. It takes 7 sweeps at tt, two of them for the ends of the
bracket, and a sweep with no band still gives a bisection step. The tone and wake-up transients
now step at most 20 ns instead of 10 ns. A standalone tone run at tt gave a THD of 2.5558%
against 2.5594% and took 81 s instead of 132 s.

`signoff sim signoff/bpf.toml ac500 --corner tt` with the new search gave vb500_v = 2.7829 V,
Q of 4.7328 and Q over the 10 samples of 4.2401 to 5.5379, against 4.733 and 4.24 to 5.538 in
the `.ci/run` of commit df6324c. `thd`, `function` and `wakeup` at tt (no samples) gave
-31.841 dBc, -0.164 dB and 8 us, against -31.84 dBc, -0.161 dB and 8 us there.

With both changes, the `.ci/run` of commit 063f0a6 on a clean clone with an empty HOME took
26 minutes on 8 cores (1544 s, 2026-12-25), of which the filter's rows took 20 minutes and the
planted faults 4 minutes. Its figures match those of commit df6324c to within the search's
tolerance (Results of the README).

## Why the test-mode code reads 2.4 to 3% low

The test-mode oscillation was taken apart on the schematic core with scratch decks (not kept in
the project). They hold a copy of `bpf` with the test path brought out, and use ideal sources
only as probes: TEST, the MRC5 gate levels, a gain in front of the limiter, and an ideal
negative conductance on node C with a tanh limit. The copy oscillates at 488.44 kHz at tt, and the
product bench's own OUT crossings give 488.52 kHz. An AC run finds the linear oscillation point
where the resonator's impedance seen from IN plus the injected part sums to zero, and a transient
gives the frequency from OUT's zero crossings. On the schematic the `testmode` bench itself gives
code errors of 2.39%, 1.18% and 2.98% at tt, ss_cold and ff_hot, against 2.99%, 2.38% and 2.98%
with the extracted core. The shares below are in percent of the AC f0, negative when the code
reads low.

| part | tt | ss_cold | ff_hot |
|---|---|---|---|
| AC peak against the series resonance, where an ideal negative resistance would oscillate | -0.29 | -0.29 | -0.27 |
| MRC5 and limiter capacitance (TEST high, MRC5 gates off) | 0.00 | 0.00 | 0.00 |
| MRC5 switched on with no signal: its load on the CDBA1 inputs and its DC current | -0.60 | -0.96 | -0.44 |
| rotation of an in-phase node-C conductance by the gyrator | +0.53 | +0.66 | +0.42 |
| lag of the limiter and MRC5 (the injected current lags vC by 4.7 degrees at tt) | -0.35 | -0.44 | -0.27 |
| compression of the gyrator at the oscillation's amplitude | -1.57 | -0.29 | -2.39 |
| counting against the zero crossings | -0.13 | +0.13 | -0.03 |
| code error, sum | -2.39 | -1.18 | -2.98 |

Node C swings 800 mVpp at tt, 317 mVpp at ss_cold and 1232 mVpp at ff_hot in the oscillation. The
compression share grows steeply with that swing. With the ideal limited conductance at tt the
shift was +0.21% at 27 mVpp on node C, -0.68% at 580 mVpp and -1.33% at 782 mVpp. Doubling the
limiter's tail to 40 uA took node C to 1.59 Vpp and the shift to -11.5%, and two MRC5 quads
instead of three gave 699 mVpp and -1.66%. The amplitude is set by a soft limiter whose
small-signal loop gain r is only 1.12 at ss_cold, 1.41 at tt and 1.89 at ff_hot, so it also
moves with mismatch, which probably explains most of the 1.2 to 6.9% spread over the samples
(not run). The cure is a smaller oscillation. A limiter pair in weak inversion clips at a few thermal
voltages instead of at its overdrive, so by estimate node C would settle near a third of
today's swing at the same r, and a smaller MRC5 would lower its load on the CDBA1 inputs in
proportion.

## Balanced MRC drive, first cuts (not yet in the filter)

Every MRC is to be driven from a pair w+ = X + v/2 and w- = X - v/2, so that the quad's even
orders cancel and each side carries half the swing. The work below was done on a branch and has
not replaced the one-sided drive, because no buffer cut meets its budgets yet.

Cost, estimated before building. Each CDBA's buffer keeps its total output idle current, since
each side of the pair carries half the swing and half the MRC current with ratio/2 output
devices, but it gains a second level replica (5 uA), a second floating class-AB control (10 uA)
and a larger error amplifier (10 to 20 uA). The second VW0 buffer (about 35 uA) goes, because no
MRC draws from VW0 any longer. That is 25 to 35 uA more per CDBA, or 40 to 70 uA for the filter,
against 660 uA today and the specification's 700 uA, so the error amplifiers must stay small.
Each side's noise enters the pair's difference, as the w buffer's and the VW0 buffer's noise
enter the one-sided drive today, so the pair's differential noise must stay near sqrt(2) x
41 nV/rtHz at 500 kHz. Its lag must stay at or below today's wbuf with its MRC loads, -0.75
degree at 500 kHz, since every degree costs about 9% of R.

The cell is `wbal` (ports in, ref, outp, outn), each half a wbuf-like loop with a class-AB
common-source output. Its block bench drives `in` about VCM with the real w1 loads (MRC2 and
MRC4 balanced into two CDBAs) beside today's wbuf driving the same loads from one side. Figures
at tt, schematic, 0.6 V peak at 500 kHz:

| figure | wbuf today | 1: two degenerated pairs | 2: two pairs in odd symmetry | 3: follower, then a resistive stage |
|---|---|---|---|---|
| (w+ - w-)/v | 0.996 | 0.991 | 0.975 | 0.999 |
| phase at 500 kHz (degrees) | -0.75 | -2.34 | -1.72 | -0.10 to -0.33 |
| output impedance per side at 1 MHz (Ohm) | 38 | 203 | 65 and 118 | 136 |
| HD2 and HD3 of w+ - w- (dBc) | -61 and -57 | -42 and -43 | -45 and -49 | not measured |
| HD2 and HD3 of the MRC current (dBc) | -34 and -35 | -42 and -43 | -45 and -46 | not measured |
| noise at 500 kHz (nV/rtHz) | 41 | 265 | 148 | 111 |
| supply current (uA) | 54 | 71 | 94 | 87 to 96 |

1. Each half's error amplifier senses (in, ref) with one pair and (u, ref) with a pair of twice
   the transconductance. Both pairs see the full signal without feedback, so they need
   degeneration (rhigh, about 150 kOhm a side), which cuts their gm five to seven times and costs
   lag, output impedance and noise.
2. The plus half holds f(in - u+) + f(ref - u+) = 0 with two equal pairs, which gives u+ =
   (in + ref)/2 for any odd pair curve, and the minus half holds u- = 2 ref - u+ the same way.
   Each pair sees only v/2, but the two pairs of a half sit at different common modes, and body
   effect leaves HD2 of about -45 dBc. The minus half follows the plus half and lags it by one
   loop. A coupled form, in which both halves settle together, lagged only 0.5 to 1.1 degrees
   but rang near 45 MHz.
3. A unity follower from z (today's loop) is followed by a stage with equal rppd input and
   feedback resistors about X. No amplifier sees more than its error, so the gain and balance
   are exact and the lag is the lowest, but the resistors' and the second stage's noise nearly
   triple the noise, and the current is at the top of the estimate. This cut was still being worked on
   when these notes were written, and its distortion was not yet measured.

Cut 2 was put into the whole filter on the branch (every MRC balanced, the limiter on w1+ - w1-,
the second VW0 buffer removed), and `signoff sim` was run on the schematic. THD at tt fell from
-31.8 dBc to -42.8 dBc. The pair's extra lag raised Q to 5.74 and the AC peak gain to +2.41 dB
with the present Rz of about 930 Ohm. Rz of rppd 2 um x 11 um gave Q 5.25 and +1.64 dB, and
2 um x 15 um gave 4.84 and +0.95 dB. With 2 um x 19 um (about 2.5 kOhm) and R of 2 um x 60 um,
Q was 4.18, 3.44 and 5.27 at tt, ss_cold and ff_hot, the peak gains +0.28, +0.16 and +0.57 dB,
and THD -43.1 dBc at tt and -42.1 dBc at ss_cold. The tone run at ff_hot did not finish within
signoff's 30 minutes, so it gave no THD. R must come back down to about 2 um x 53 um to
centre Q at 4.75. The operating points at ff_hot needed ngspice's transient fallback at every
step of the VB search, and f0 read from one step to the next scattered by up to 3.5%, so the
search ran all its steps there.

With cut 1 in place, the model's block sweeps were changed to read the pairs (gains and
gyration conductances per volt across each pair, both sides' output impedances), and the model
bench gave f0 errors of 0.10%, 0.20% and 0.07% at tt, ss_cold and ff_hot against the whole
filter. The core was drawn again with the pair (23,888 um2, zero DRC errors and an LVS match with
its eight rhigh resistors). Magic writes rhigh without its EXTBlock and nSD layers, so that
layout needed a short step after Magic that adds them to the GDS.

What is still needed before the pair replaces the one-sided drive: a buffer with the lag of
cut 3 and noise near today's, inside the current budget, then R and Rz set again, every row at
the three corners and over the samples, the test-mode limiter, the fault patches for the new
netlists, and operating points that converge without the transient fallback, since that
fallback alone would take the CI run past its 30 minutes.

## Balanced MRC drive, cut 3 in the whole filter (not yet in the filter on main)

Cut 3 was put into the whole filter on a branch, as the `wbal` cell of every CDBA, with all four
MRCs balanced, the limiter on w1+ - w1- and the second VW0 buffer removed. Its resistive stage
takes its x arm from VW0. The figures below are from `signoff sim` runs of single benches at
single corners on that branch (2026-12-25), on the schematic core unless the text says otherwise.

Three failures were met and mended on the way.

1. The three resistive stages' common-mode loops coupled through VW0, which every x arm loads,
   and rang near 40 MHz. w1+ and w1- swung 0.4 Vpp in common mode, and the supply current read
   799 uA in a transient against 732 uA at the operating point. A bare capacitor on VW0 held
   the ring at 3 pF (not at 1 pF), but then the VW0 buffer rang near 650 kHz. The capacitor now
   hangs on about 3 kOhm of rppd, which damps the buffer's loop, and both rings are gone.
2. In the `loops` bench w- overshot 70% after its 20 mV step. A run with VW0 from an ideal source
   gave 4%, and a run with the other loops' steps removed gave 4.5%, so the kick came from the
   current steps into the CDBA inputs. Their regulation pairs reference VW0, and their gate
   capacitance threw the shared node, and every pair's common mode followed it. Each CDBA now
   takes VW0 through about 20 kOhm and 1 pF (a gate-only load, so no DC error), and the pair's
   common-mode loop references that filtered node. The `loops` row then read 11.6% at tt, set by
   the OUT amplifier as before.
3. A phase-lead zero in the resistive arms (input capacitors 1.53 times the feedback ones) cut the
   pair's lag to -0.31 degree, but its step overshot 28% even with an ideal VW0, over the
   `loops` row's 20%. With equal capacitors the overshoot is 3 to 7% and the lag -1.79 degrees.

Once stable, the filter drew 732 uA at tt. Output ratios of 8, 4 and 4 for the w1, w2 and w3
pairs (each side carries half the swing), a one-unit follower output and a ratio-2 VW0 buffer
brought it to 690.8 uA, inside the specification's 700 uA with little margin. Halving the common-mode loop's
tail left the pair at 0.59 V and the supply at 2 mA, so that tail stays at 5 uA.

With R of 2 um x 52 um and Rz of 2 um x 22 um (about 2.9 kOhm) on the schematic core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD at OUT (dBc) | -44.4 | -44.8 | -43.5 |
| Q | 4.74 | 3.65 | 6.68 |
| AC peak gain (dB) | +0.14 | -0.53 | +1.40 |
| (w+ - w-)/v, phase at 500 kHz (degrees) | 0.993, -1.79 | 0.995, -1.77 | 0.987, -1.92 |
| Iz/V1 phase of CDBA1 with its MRC (180 is ideal) | 177.4 | 177.5 | 177.2 |

At tt the transient gain was -0.71 dB (0.86 dB of compression), the output noise 337.8 uV
against 351.3 uV with the one-sided drive, the supply current 690.8 uA, and the test-mode code
0.57% below the AC f0 against 2.99% with the one-sided drive. The code's systematic error falls
because each side now swings half as far at the oscillation's amplitude, which was most of the
shift.

THD is met at every corner, but Q at ff_hot is over the specification's 6.5. The pair's lag,
about five times the one-sided drive's, is paid for by Rz, and the two do not track. The loss
that Rz adds is Rz C/Cs, a fixed fraction of R at every corner, while the negative loss from a
lag delta is about delta times the passive Q, which the passives move by 0.83 and 1.22. So the
larger the lag that Rz cancels at tt, the wider Q spreads. The pair needs a lag near the one-sided
drive's, without the step overshoot of a plain phase-lead zero in the arms.

The core was drawn again with this pair (39,299 um2 with the long rppd arms folded into bars,
zero DRC errors, an LVS match, and no step after Magic, since no rhigh is left in the core). With
the extracted core, Q at tt rose to 6.24, the peak gain to +2.55 dB and THD to -35.0 dBc. The
extraction shows 60 to 110 fF between anti-phase nets on neighbouring tracks (the output stage's
gates gn1 and gn2, gp1 and gp2, and the outputs). The gates are compensated by about 13.5 fF
each, so that coupling adds lag.

The script now keeps a list of signal nets (p, n and z of the CDBA, and the pair's a, b, w0, the
stage gates, the common-mode sense and the outputs) and puts a quiet net or a VSS shield track
between any two of them. It also places the output stage's Miller capacitors beside their
transistors, which shortens the gate nets. Every coupling among those nets then extracted below
5 fF (wp to wn 4.7 fF, gn1 to gn2 0.5 fF), and each output-stage gate carried 38 to 78 fF of wiring
instead of 128 to 174 fF (39,453 um2, zero DRC errors, an LVS match). `ac500` on the extracted core
then gave:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Q | 4.83 | 3.68 | 6.97 |
| AC peak gain (dB) | +0.32 | -0.46 | +1.77 |

So the extracted core behaves as the schematic does, and Q at ff_hot is still over the
specification's 6.5, for the reason above.

A slow phase-lead branch in the follower's replica feedback (about 300 kOhm of rppd and 0.44 pF
from the replica node to VSS, with the follower's nulling resistor lengthened to damp it) then
brought the pair's lag at 500 kHz to -0.60, -0.64 and -0.67 degree at tt, ss_cold and ff_hot,
with the `loops` row at 12.7, 13.1 and 14.9% and the supply current unchanged. With Rz of
2 um x 11 um, Q was 4.71, 3.77 and 6.25 and the AC peak gain +0.22, -0.12 and +0.94 dB, and THD
at tt -44.2 dBc, -42.7 dBc in the worst of the 10 samples (schematic core, `signoff sim` on the
branch at commit bca7140). That branch is not yet in the drawn core, and the test mode, noise,
model, stability and wake-up benches have not been run with it, so the pair stays on its branch.
