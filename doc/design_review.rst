Design review
=============

Before design, concrete cases were worked through the architecture by hand, and a second
reading of the plan added five more. Each finding below gives the failing case, its severity,
what was done, and the bench or run of this project that checks it. Bench names are those of
``signoff/bpf.toml``, and "pending" means that the row is listed in ``signoff/pending`` with its
best figure.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Checked by
   * - DR-1
     - With the MRC signs of the first plan the gyrator is a negative inductor, with a
       right-half-plane root of about 3.5e6 1/s at 500 kHz, and the nodes run to a rail 2 us
       after release.
     - blocks every row
     - MRC1 and MRC2 face opposite ways (``circuits/bpf.spice``, ``circuits/gyrator_core.spice``);
       each instance carries a comment with its transfer sign.
     - ``ac500`` (resonance with zero phase at f0), ``stability``, the ``iz_phase_deg`` figure of
       ``cdba``, and the planted fault ``mrc2_orientation``, which must fail ``function_tt``.
   * - DR-2
     - A w follower as OUT makes the gain at f0 that of the follower, 0.73 to 0.84.
     - blocks function rows
     - OUT is node B copied by ``outamp``, a two-stage amplifier with an NMOS input pair.
     - ``function`` (transient gain at tt), ``ac500`` peak gain at every corner, ``loops``.
   * - DR-3
     - A plain 50 uA follower on w1 cannot carry the MRC input current, and its HD2 is about
       -26 dBc.
     - blocks thd_500k
     - ``wbuf`` is a class-AB output pair inside a local loop whose reference is a PMOS follower
       at constant current, so w sits one Vsg below z with no body effect. The open-loop first
       cut measured -22.7 dBc THD, and the loop brought it to -28.8 dBc at tt, still short of the
       row.
     - The ``cdba`` figures ``ripple_2f_mv`` and ``w_thd_dbc``, and ``thd`` (pending).
   * - DR-4
     - With K of 66 uS/V the highest f0 is 890 to 950 kHz.
     - blocks f0_high
     - MRC devices are 3.5 um / 4 um, K of about 115 uS/V at tt.
     - ``tuning`` at every corner.
   * - DR-5
     - Unregulated CDBA inputs move X by tens of mV and the loaded g differs from the MRC's own.
     - blocks thd_500k and model_f0
     - Each CDBA input has its own regulation amplifier (PMOS pair to VW0) driving the class-AB
       pair through a translinear chain. rin fell from 1.67 kOhm to 12 Ohm at tt.
     - ``cdba`` (``rin_ohm``, ``iz_thd_dbc``), and ``model`` (``model_f0``), whose block sweeps
       take g on the regulated inputs.
   * - DR-6
     - Phase lag of the double-mirror path lifts the peak gain.
     - blocks function_tt
     - Short mirror devices, and the small-swing MRC3 on the double-mirror path. The lag figure
       is printed by ``cdba`` as ``iz_phase_deg``.
     - ``ac500`` peak gain, ``cdba``.
   * - DR-7
     - 170 uA per CDBA did not pay for the structure.
     - blocks idd_enabled
     - Branch currents were set block by block. The Datasheet gives the enabled current in its
       Results section (row idd_enabled).
     - ``supply`` at tt.
   * - DR-8
     - MRC5 alone cannot limit the test-mode amplitude.
     - blocks test_code
     - A PMOS-pair limiter clips w1 - VW0 on both half-cycles before MRC5. A +-60 mV clip left the
       loop gain below one, and the oscillation decayed. The built limiter clips at +-120 mV, and
       MRC5 is three repeated quads.
     - ``testmode`` at every corner and over mismatch.
   * - DR-9
     - Power-down left the reference, slicer and counter clock drawing current.
     - blocks idd_powerdown
     - IBIAS is opened by a series switch. The bench reference is a PMOS mirror output from VDD,
       which stops when the pin opens. The slicer is off unless EN and TEST are both high. The
       counter's current is dealt with under R2-2.
     - ``powerdown`` at 85 C and 3.6 V, counting VDD, VDDL and the reference.
   * - DR-10
     - ngspice bridges pass unknown states into the counter and count edges twice.
     - blocks test_code
     - Every bridge into ``fcount_a`` has in_low equal to in_high at VDDL/2.
     - ``testmode``, and ``logic_bench``, which drives the counter with unknown inputs and
       counts unknown outputs.
   * - DR-11
     - A shared VW0 couples node A into MRC2.
     - risks q_500k
     - MRC2 has its own VW0 copy (``vw0b``), and both copies are the feedback ``wbuf``.
     - ``ac500`` Q at every corner.
   * - DR-12
     - The loss budget named the wrong nodes.
     - risks q_500k
     - No change to the circuit was needed for this. The first transistor run showed that the
       peak gain is set by the ratio of the two sensing paths into node C (w2 and w3 buffer gains,
       and the CDBA's p-path and n-path gains multiplied by Gs/g), so w2 and w3 are equal cells and
       the p and n paths are matched within 0.2%.
     - ``ac500`` at every corner.
   * - DR-13
     - The longest runs could exceed CI's time.
     - minor
     - The test-mode bench runs the counter in a deck of its own after the VB search, and the
       power-down bench runs CLK only over the last 11 periods of its run (R2-2). The stability
       run at vb_max reads a late window of a 200 us run. The test mode is the longest run.
     - The duration of ``.ci/run``.
   * - DR-14
     - f0 is flat for VB below about 2.1 V, so linearity over the whole pin range cannot hold.
     - minor
     - The linearity figure is to be taken over the VB span that tunes 250 kHz to 1 MHz.
     - ``model`` (``f0_linearity``), taken over that span.

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Checked by
   * - R2-1
     - EN and TEST, 3.3 V logic, would drive thin-oxide counter inputs at up to 3.6 V.
     - damages silicon
     - ``lvlshift`` down-shifts the enable and TEST to VDDL with sg13_hv devices on the VDDL rail,
       and the counter sees only ``enl`` and ``testl``. The enable is now RDY, from the wake-up
       timer (R2-2).
     - ``testmode`` and ``powerdown`` run the shifters. A first block check of the shifters at
       every corner was run outside CI. The ``lvlshift`` bench now checks their trip points at
       every corner (R3-1).
   * - R2-2
     - The power-down row cannot see the counter's leakage or its running clock, since the
       counter runs in co-simulation with no supply current.
     - risks idd_powerdown
     - The power-down bench runs the routed counter at transistor level with CLK at 10 MHz,
       and counts its VDDL current. On VDDL the counter alone drew 3.3 to 7.7 uA, so the
       counter now sits on its own rail (``counter_rail``), a thick-oxide header that EN
       switches off, and its enable follows the wake-up timer.
     - ``powerdown`` at every corner, 0.021 to 0.023 uA in a ``signoff sim`` run at commit 3c86354 at tt,
       ss_cold and ff_hot.
   * - R2-3
     - Cycling EN with TEST high resumes an old count and reports a false code with VALID.
     - wrong code
     - ``fcount`` clears count, skip state, CODE and VALID asynchronously whenever EN or TEST is
       low, so the 16-period skip restarts. The kick fires only once EN, TEST and the wake-up
       timer are all high, so it is never lost in the precharge.
     - A co-simulation run of the counter with EN cycled (code 160 both times) was made outside CI.
       ``logic_bench`` now cycles EN, TEST and RST_N in the middle of a count and compares every
       cycle with the reference model.
   * - R2-4
     - The loops row left out the CDBA input regulation loops.
     - hides instability
     - The inputs now have regulation loops, and ``loops`` steps the input current with MRC1 and
       MRC3 attached, idle and on top of 60 uA of signal current, and takes the worst overshoot.
     - ``loops`` at every corner.
   * - R2-5
     - The source impedance at IN adds to R and has no limit, and an open IN in test mode removes
       Cs from the resonator.
     - risks q_500k and test_code
     - IN has a maximum source impedance of 100 Ohm (1.4% of R), and every bench drives IN through
       100 Ohm. In test mode IN must be driven or AC-grounded, and the test-mode bench holds it.
     - Every bench through ``benches/common/fixture.inc`` and ``gyrator/testmode.py``.

Findings on the first transistor cut
------------------------------------

DR-15 and DR-16 were measured on the first cut. DR-17 to DR-20 come from a reading of the revised
plan by hand analysis. Figures below are from the whole ``signoff run`` of the second cut unless a
bench is named, and say whether they come from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Checked by
   * - DR-15
     - X followed VDD through VCM (1.0 V at ss_cold, 1.6 V at ff_hot), so the VB-gated MRC
       devices left triode and the buffers clipped. The transient gain at 200 mVpp was -6.9 and
       -5.6 dB.
     - blocks function_corners and thd_500k
     - X is 0.35 VA from a matched rhigh divider on VA, switched off with EN, and VCM is X plus one
       replica Vsg, so VW0 lands on X at every corner (1.050 to 1.051 V in the level table of
       the Design notes).
     - ``function`` at every corner, which now holds the transient gain and prints
       ``compression_db`` (0.67 to 0.97 dB), ``thd`` (pending), the level table in the Design
       notes, section "X followed VDD, so the filter compressed at 200 mVpp", and the Crossing
       corners record (make crossings at commit 2fc28b6). In that record ``function_corners`` is
       met and ``thd_500k`` is missed at all five crossings. ``function_tt``, which the
       specification states at tt only, is missed at ff_cold and ff_cold_hv.
   * - DR-16
     - The w buffers' PMOS pull-down follower clipped w2 at 0.85 V at ss_cold, and the NMOS
       pull-up needed its gate near 2.9 V at 3.0 V and -20 C.
     - blocks function_corners and thd_500k
     - ``wbuf`` has a common-source class-AB output pair with a floating class-AB control inside
       its local loop. w1 swings 0.51 to 1.56 V at ff_hot (level table of the Design notes).
     - ``cdba`` (``w1_zout_ohm`` 15 to 37 Ohm, ``ripple_2f_mv`` 0.5 to 0.7 mV), ``loops``
       (wbuf step), ``function`` and ``thd`` at every corner.
   * - DR-17
     - Passives move Q by 0.83 and 1.22, which leaves little room for a shift of the active loss.
     - blocks q_500k at ss_cold and ff_hot
     - Rz in series with C cancels part of the loop lag, and R was set so that Q is near 4.7 at
       tt. With the longer CDBA mirrors (DR-18) Rz is about 930 Ohm.
     - ``ac500`` at every corner, with Q of 4.73, 3.81 and 6.10 (whole run at commit d49f2c2,
       extracted core).
   * - DR-18
     - One-sided MRC drive puts Gs v into both CDBA inputs, so path mismatch enters Q about
       7 times through CDBA1.
     - blocks q_500k_mismatch
     - Fixed by path match. ``make contributors`` (commit 33b001c) ranked the three CDBAs' paths
       first (sigma Q 17.9%, 7.7% and 6.0% against 19.1% for all devices). The mirrors' Vt
       roll-off at L = 0.5 um made the path mismatch 4% (sigma). NMOS mirrors at 40/2 um and
       PMOS at 20/1 um bring it near 1% at no current, and Rz pays for their lag. Four attempts
       are in the Design notes, section "Mismatch: contributors and the mirror cure". Run again
       at commit c8a62c6, ``make contributors`` gives sigma Q of 8.4% for all devices, 6.0% for
       the CDBA1 paths and 2.4% for the CDBA3 paths (the Mismatch contributors record).
     - ``q_500k_mismatch``, 4.24 to 5.53 over 10 samples at tt (whole run at commit d49f2c2,
       extracted core).
   * - DR-19
     - CDBA3's path mismatch passes MRC4's 2f common current into OUT.
     - blocks thd_500k_mismatch
     - Reduced by the same path match, which took the worst sample from -25.5 to -28.0 dBc. The
       row is still missed, because THD without mismatch is already -29 to -36 dBc (thd_500k).
     - ``thd_500k_mismatch`` (pending), -33.3 to -28.0 dBc in the same run.
   * - DR-20
     - At vb_max a gyration conductance can pass through zero in a mismatch sample.
     - blocks f0_low_mismatch
     - Fixed. VB reaches the MRC gates through an 88.6/89.6 divider, so at vb_max they sit 83 mV
       below VA and g stays near 9 uS at tt, and the path match of DR-18 keeps every sample
       resonant.
       ``tuning`` prints ``w_offset_mv``, the worst DC offset of the w nodes from X at vb_max.
     - ``f0_low_mismatch``, 126 to 171 kHz over 10 samples at tt with every sample resonant and
       the VB pin at vb_max (``.ci/run`` of commit fe780e8, extracted core).

Findings on the balanced MRC drive
----------------------------------

DR-21 to DR-25 come from a reading of the balanced-drive revision by hand analysis, and DR-26 to
DR-28 are faults measured on the second cut. The balanced drive is not yet in the filter, so
DR-21 to DR-25 are open. The figures named below come from work on a branch, as the Design notes
describe in the section "Balanced MRC drive, first cuts (not yet in the filter)".

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Checked by
   * - DR-21
     - A one-sided MRC3 beside a balanced MRC1 halves g_b, doubling the peak gain and Q.
     - blocks function rows and q_500k
     - Open. The trials drive all four MRCs from one buffer type in all three CDBAs. With
       cut 3 the AC peak gain at tt was +0.14 dB (schematic, Design notes, Balanced MRC drive,
       cut 3 in the whole filter).
     - ``ac500`` peak gain and Q at every corner, once the pair is in the filter.
   * - DR-22
     - A pair with each side at v doubles every g and brings back the full per-side swing.
     - blocks f0_low and thd_500k
     - Open. Every buffer cut gives (w+ - w-)/v of 0.975 to 0.999 in its block bench, and cut 3
       0.987 to 0.995 at the three corners in the ``cdba`` bench.
     - ``tuning`` at every corner, and the pair's differential gain in the ``cdba`` bench.
   * - DR-23
     - Without the compression of the one-sided drive the tt transient gain rises toward the
       function_tt limit unless the AC peak gain falls to +0.3 dB.
     - blocks function_tt
     - Open. In the trials a larger Rz brought the AC peak gain at tt to +0.28 dB (cut 2) and
       +0.14 dB (cut 3, transient gain -0.71 dB), both on the schematic. With cut 3, Q at ff_hot
       then reached 6.68, because Rz does not track the pair's lag over corners.
     - ``function`` and ``ac500`` at every corner.
   * - DR-24
     - A limiter on one side of w1 halves the test-mode loop gain.
     - blocks test_code
     - Open. The trials' limiter takes w1+ - w1-, and MRC5 its limited copy. With cut 3 the
       code read 0.57% low at tt (schematic).
     - ``testmode`` at every corner and over the samples.
   * - DR-25
     - The square-law common current of a balanced quad halves but stays, and a lower CDBA input
       idle current would raise its share of HD2 through the path mismatch.
     - blocks thd_500k_mismatch
     - The CDBA input idle current stays at 20 uA, so the mirror overdrive is kept.
     - ``thd`` over the 10 samples, once the pair is in the filter.
   * - DR-26
     - After a 2 Vpp burst the filter can stay dead at ss_cold.
     - blocks operation after an overload
     - Open, built after the balanced drive, since the pair changes every swing.
     - An overload bench, still to be written.
   * - DR-27
     - VCM carries a quarter of the supply ripple to OUT.
     - risks every readout on a shared supply
     - Open, built after the balanced drive.
     - A supply-rejection bench, still to be written.
   * - DR-28
     - The test-mode code reads 2.4 to 3.0% low at every corner.
     - blocks test_code_mismatch
     - Cause found, not yet removed. Two thirds is the gyrator's compression at the
       oscillation's amplitude, a fifth MRC5's load on the CDBA1 inputs, and the rest small
       terms, as the Design notes section "Why the test-mode code reads 2.4 to 3% low" shows.
       The cure is a smaller oscillation. With the balanced pair of cut 3 each side swings half
       as far, and the code read 0.57% low at tt (schematic, not yet in the filter).
     - ``testmode`` at every corner and over the samples; the scratch decks named in that section.

Repairs from the second reading of the plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Checked by
   * - R3-1
     - The EN and TEST down-shifters tripped at 0.55 to 0.68 V, below a valid 0.8 V low.
     - wrong mode
     - The first inverter runs on VDD, which puts the trip points at 1.31 to 1.62 V.
     - ``lvlshift`` at every corner, rows ``lvlshift_trip_rise`` and ``lvlshift_trip_fall``.
   * - R3-2
     - The option ``rshunt=1e12`` on every simulation had not been measured on its own.
     - hides a fault
     - Measured with and without it (``make rshunt``), as the Design notes describe in the
       section "The rshunt option, measured on its own".
     - ``make rshunt``.
   * - R3-3
     - Fast devices at -20 C with bcs caps gave f0 of 261 kHz at vb_max.
     - blocks f0_low
     - The MRC gates sit 83 mV below VA at vb_max (237 kHz).
     - ``tuning`` at ff_cold and ff_cold_hv, crossing record.
