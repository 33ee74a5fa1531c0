* Production test mode: limiter, MRC5 and start-up kick
.subckt testmode test en rdy c w1 vw0 p1 n1 va vb vbp vdd vss
* TEST inverter
XIP testb test vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XIN testb test vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum size

* limiter: PMOS pair, 20 uA tail into 12 kOhm loads clips w1 - VW0 on both half-cycles; the MRC5
* inputs load it more than the resistors do, so its tail current sets the loop gain r
XTS tail testb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ carries the 20 uA tail
XTB tail0 vbp tail vdd sg13_hv_pmos w=16u l=4u as=7.68p ad=7.68p ps=32.96u pd=32.96u $ four 5 uA units, the 20 uA tail
XLA lim_n w1 tail0 tail0 sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 10 uA each at rest
XLB lim_p vw0 tail0 tail0 sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ matches XLA
* loads return to VW0, so the limiter's outputs sit 60 mV above the CDBA inputs
XRA lim_n vw0 vss rppd w=1u l=43u b=0 $ 43 squares, the 12 kOhm load
XRB lim_p vw0 vss rppd w=1u l=43u b=0 $ matches XRA

* MRC5 as three repeated quads, for a loop gain r near 3 at tt: lim_p follows w1 and its VA
* current enters p1, so node C gets +g5 vC
XM5A lim_p lim_n p1 n1 ga5 gb5 vss mrc $ one of three quads, r near 3
XM5B lim_p lim_n p1 n1 ga5 gb5 vss mrc $ one of three quads, r near 3
XM5C lim_p lim_n p1 n1 ga5 gb5 vss mrc $ one of three quads, r near 3
* gate switches: VA and VB in test mode, VSS otherwise
XGAN ga5 test va vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XGAP ga5 testb va vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ twice the NMOS width
XGAO ga5 testb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XGBN gb5 test vb vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XGBP gb5 testb vb vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ twice the NMOS width
XGBO gb5 testb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size

* kick: once EN, TEST and the wake-up timer are all high, a 3.3 V step through 75 fF
* puts about 25 mV on node C, since ngspice has no device noise to start the oscillator
XK1P kb test vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK2P kb rdy vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK3P kb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK1N kb test k1 vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK2N k1 rdy k2 vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK3N k2 en vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK4P kick kb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XK4N kick kb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum size
XCK kick c cap_cmim w=7u l=7u $ 7 um square, about 75 fF
.ends testmode
