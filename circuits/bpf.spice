* Inductorless band-pass filter, top
.subckt bpf in out va vb ibias en test osc enl testl vdd vddl vddc vss
* series resonator: Cs from IN to A, the gyrator inductor from A to B, R from B to VCM
XCS1 a in cap_cmim w=57.7u l=57.7u $ 57.7 um square, 5 pF, half of Cs
XCS2 a in cap_cmim w=57.7u l=57.7u $ twin of XCS1, Cs is 10 pF
XR b vcm vss rppd w=2u l=56u b=0 $ 7.3 kOhm, for Q of 4.5 to 4.8
* integrating capacitor C on node C, with Rz in series: its zero gives a phase lead that
* cancels part of the loop lag of the CDBAs and w buffers, which acts as negative loss
XRZ c cz vss rppd w=2u l=7u b=0 $ about 930 Ohm, centres Q between corners
XCC1 cz vss cap_cmim w=57.7u l=57.7u $ 57.7 um square, 5 pF, half of C
XCC2 cz vss cap_cmim w=57.7u l=57.7u $ twin of XCC1, C is 10 pF

* MRC gate VB scaled by 88.6/89.6, so that at vb_max the gates sit 83 mV below VA. There f0 still
* falls below 250 kHz with fast devices at -20 C and bcs caps, where K is highest, while g stays
* near 9 uS at tt; closer to VA the MRCs' common current through a path mismatch can cancel g
XRVT vb vbi vss rppd w=1u l=10u b=0 $ 2.6 kOhm, 1 part in 89.6
XRVB vbi vbb vss rppd w=1u l=900u b=0 $ 230 kOhm, 88.6 times XRVT with the contact ends
XSVB vbb en vss vss sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ carries the divider's 13 uA
XCVB vbi vss cap_cmim w=25.8u l=25.8u $ 25.8 um square, 1 pF on the tap

* gyrator: CDBA1 with MRC1 and MRC3 is the core; MRC2 and MRC1 face opposite ways
XG p1 n1 c w1 w2 w3 va vbi vw0 vnc vpc vbn vbp en vdd vss gyrator_core
* MRC2: its VA current from w1 enters p2, so node A takes +g vC
XM2 w1 vw0b p2 n2 va vbi vss mrc $ same quad as MRC1, so g1 equals g2
XC2 p2 n2 a w2 vw0b vnc vpc vbn vbp en vdd vss cdba ratio=8 $ ratio 8, w2 idles at 20 uA
* MRC4: its VA current from w1 enters n3, so node B takes -g vC; w3 matches w2 so
* that MRC1 and MRC3 see equal buffer gains, which set the peak gain
XM4 w1 vw0 n3 p3 va vbi vss mrc $ same quad as MRC2
XC3 p3 n3 b w3 vw0 vnc vpc vbn vbp en vdd vss cdba ratio=8 $ ratio 8, the same w buffer as w2

* bias, references, precharge
XB ibias en va a b c vcm vw0 vw0b vnc vpc vbn vbp rdy vdd vss bias
* OUT copies node B
XO b out en vbn vdd vss outamp
* production test path; osc, enl and testl feed the counter on its rail vddc
XT test en rdy c w1 vw0 p1 n1 va vbi vbp vdd vss testmode
XS out en test osc vddl vdd vss slicer
XLT test testl vdd vddl vss lvlshift

* counter rail and enable
* The rail is switched off in power-down, where the counter's leakage alone exceeded the
* power-down budget. The counter's enable follows the wake-up timer, so its flip-flops are
* held clear until their rail has settled.
XCR en vddc vddl vdd vss counter_rail
XLE rdy enl vdd vddl vss lvlshift

* estimated wire loads outside the drawn core, 20 fF per signal net of the resonator and 10 fF
* per CDBA input
CWA a vss 20f
CWB b vss 20f
CWC c vss 20f
CW1 w1 vss 20f
CW2 w2 vss 20f
CW3 w3 vss 20f
CWP2 p2 vss 10f
CWN2 n2 vss 10f
CWP3 p3 vss 10f
CWN3 n3 vss 10f
.ends bpf
