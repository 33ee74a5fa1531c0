# Design notes

Each entry is a failure met while building the first transistor cut, with its cause and the fix.
Figures are from `signoff sim signoff/bpf.toml BENCH --corner tt` on the schematic unless stated.

## A 105 MHz limit cycle at node B

The whole filter ran at tens of seconds per microsecond in transient, and node B carried a
300 mVpp oscillation near 105 MHz that an AC sweep did not show. A 10 ns time step aliased it
to about 42 MHz. Kicks with the CDBA bias lines made ideal, a series gate resistor in the w
buffer and 1 pF on node B all left it running. The cause was the low-voltage cascode diodes of
the CDBA mirrors: the mirror gate is tied to the cascode's drain, and 2 um long cascodes put a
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
w. The w buffer is now a feedback buffer: an NMOS-pair error amplifier compares z with a PMOS
follower copy of w at constant current and drives the class-AB pair. The 2f ripple fell to
about 7 mV and the transient gain came within the function row.

## Unregulated CDBA inputs

The class-AB common-gate inputs had rin of 1.67 kOhm, above the specification's 1590 Ohm, and
the X nodes moved 37 mV apart under the MRC currents, which breaks the quad's cancellation. Each
input now has a PMOS-pair regulation amplifier to VW0 driving the pair through a translinear
chain; rin is 12 Ohm. The CDBA's own transfer is now linear (even-order part 0.1 uA at +-60 uA
in), so the remaining THD comes from the MRCs and the w buffers.

## Compensation of the regulation loops added lag

A 75 fF capacitor on each regulation amplifier's output raised the peak gain to +1.04 dB through
the extra phase lag. Kicks showed the loops stable without it, so it was removed; the peak gain
returned to +0.6 dB.

## The test-mode oscillation died away

With the limiter clipping at +-60 mV, the small-signal gain from w1 to MRC5 was below one, the
loop gain r stayed under 1 and the oscillation decayed with a 10 us time constant. The limiter
now clips at +-120 mV (12 kOhm loads) and MRC5 is three repeated quads. The oscillation grows
with about an 8 us time constant and settles at 120 mVpp at OUT.

## The counter could not share a deck with a VB search

Icarus runs once per ngspice process, so any deck with a second analysis voided the run with a
co-simulator warning. The counter is therefore not part of the analog top: `bpf` exposes OSC,
ENL and TESTL, and only single-transient benches (test mode, power-down) instantiate `fcount_a`.
The test-mode bench is a short script that runs the VB search and the counter in two decks.
signoff rewrites `$ROOT` only in decks and the files they include, so `fcount_a` is included and
not listed as a cell.

## f0_high at ff_hot, and the test mode at ss_cold (open)

At ff_hot the highest f0 is 798 kHz, because VCM is 0.606 of VDD and at 3.6 V the CDBA inputs
sit near 1.58 V, which takes overdrive from the VA-gated MRC devices. Raising K by 29% (MRC
devices 4.5 um wide) gave 1040 kHz at ff_hot, but the peak gain at ss_cold rose to +1.17 dB,
past the specification's 1 dB, so the change was not kept. A VCM that does not follow VDD is the
next attempt.

At ss_cold the test-mode oscillation decays after the kick; with K raised 29% it decays faster,
so the loop gain of MRC5 is not what is missing there. The limiter and the MRC5 gate switches at
3.0 V and -20 C are the next place to look.

## The VB search and the planted fault

The first VB search bisected on the frequency where the phase of OUT crosses zero. At ss_cold
that crossing sat near 1.6 MHz for every VB, far from the resonance at 561 kHz, so the search
ran off and the operating point later failed. The search now bisects on the centre of the -3 dB
band. With the planted negative-inductor fault there is no band at all, and the search stopped
with an error, which signoff counts as a crash and not as a catch. A sweep with no band now
counts as f0 below 500 kHz during the search only; the fault is caught again by function_tt at
-107.5 dB (`signoff run --only faults` of 2026-12-23).

## Operating points that did not converge

At ss_cold, and in one mismatch sample, the operating point failed once VB stepped near 1.95 V:
gmin and source stepping both failed, and the transient fallback stopped with "timestep too
small". The disabled slicer and the counter-facing nodes have no DC path in that state. Every
simulation now runs with the ngspice option `rshunt=1e12`, a 1 TOhm shunt from each node to
ground, which carries picoamperes; the runs converged after that. Its effect on the figures was
not measured on its own, because the VB search changed in the same step.
