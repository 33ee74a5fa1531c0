* Current differencing buffered amplifier
.subckt cdba p n z w vw0 vnc vpc vbn vbp en vdd vss ratio=4
* p input, class AB common-gate pair idling at 20 uA
XNGP dnp gnp p vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ 20 uA at rest, eight times XEDp
XPGP dpp gpp p p sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ 20 uA at rest, eight times XEFp
* p input regulation: PMOS pair holds p at VW0 and drives
* the PMOS gate; a 2.5 uA translinear chain at the pair's current density lifts it to the
* NMOS gate, so the pair idles at 20 uA
XE1p gpp p tep tep sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 1.25 uA each from the 2.5 uA tail
XE2p dep vw0 tep tep sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ matches XE1p
XETp tep vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ half a PMOS unit, 2.5 uA tail
XEM1p dep dep vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ diode load at 1.25 uA
XEM2p gpp dep vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ matches XEM1p
XEFp vss gpp sfp sfp sg13_hv_pmos w=5u l=0.5u as=2.4p ad=2.4p ps=10.96u pd=10.96u $ an eighth of XPGP, the pair's density
XEDp gnp gnp sfp vss sg13_hv_nmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u $ an eighth of XNGP, the pair's density
XEDIp gnp vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ half a PMOS unit, the 2.5 uA chain
* p input, PMOS diode with low-voltage cascode. Node C sees the p-to-n path mismatch times
* Gs/g, and at L = 0.5 um the mirrors' Vt roll-off made it 4% (sigma); NMOS mirrors at 40/2 um
* and PMOS at 20/1 um give about 1%, and Rz in the top pays for their lag. The NMOS mirrors are
* wide to keep their diodes near 0.77 V at ss_cold, below the PMOS input device's source at X.
* Cascodes stay at L = 1 um, since longer ones load the diode loop and it rings near 100 MHz
XPMP1 app dnp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ 20/1 um for about 1% path match
XPCP1 dnp vpc app vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u $ 1 um long, longer ones ring
* p input, NMOS diode with low-voltage cascode
XNMP1 anp dpp vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ 40/2 um, 1% match, diode near 0.77 V
XNCP1 dpp vnc anp vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ 1 um long, longer ones ring

* p path turn-around: copy of the NMOS-side current into a PMOS diode
XNMP2 anp2 dpp vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same device as XNMP1, a 1:1 copy
XNCP2 dxp vnc anp2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ matches XNCP1
XPMX1 apx dxp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same 20/1 um as XPMP1
XPCX1 dxp vpc apx vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u $ matches XPCP1
* p path turn-around: copy of the PMOS-side current into an NMOS diode
XPMP2 app2 dnp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same device as XPMP1, a 1:1 copy
XPCP2 dxn vpc app2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u $ matches XPCP1
XNMX1 anx dxn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same 40/2 um as XNMP1
XNCX1 dxn vnc anx vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ matches XNCP1
* p path outputs to z, cascoded for a z-node conductance well below 0.2 uS
XPMX2 apx2 dxp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same device as XPMX1, a 1:1 copy
XPCX2 z vpc apx2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u $ same cascode as XPCP1
XNMX2 anx2 dxn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same device as XNMX1, a 1:1 copy
XNCX2 z vnc anx2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same cascode as XNCP1

* n input regulation: PMOS pair holds n at VW0 and drives
* the PMOS gate; a 2.5 uA translinear chain at the pair's current density lifts it to the
* NMOS gate, so the pair idles at 20 uA
XE1n gpn n ten ten sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ same as XE1p of the p input
XE2n den vw0 ten ten sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ same as XE2p of the p input
XETn ten vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ same as XETp of the p input
XEM1n den den vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ same as XEM1p of the p input
XEM2n gpn den vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ same as XEM2p of the p input
XEFn vss gpn sfn sfn sg13_hv_pmos w=5u l=0.5u as=2.4p ad=2.4p ps=10.96u pd=10.96u $ same as XEFp of the p input
XEDn gnn gnn sfn vss sg13_hv_nmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u $ same as XEDp of the p input
XEDIn gnn vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ same as XEDIp of the p input
* n input, same pair and diodes
XNGN dnn gnn n vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ matches XNGP
XPGN dpn gpn n n sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ matches XPGP
XPMN1 apn dnn vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same as XPMP1, so the paths match
XPCN1 dnn vpc apn vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u $ matches XPCP1
XNMN1 ann dpn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same as XNMP1, so the paths match
XNCN1 dpn vnc ann vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ matches XNCP1
* n path outputs, one mirror each, so z takes -In
XPMN2 apn2 dnn vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ same device as XPMN1, a 1:1 copy
XPCN2 z vpc apn2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u $ same cascode as XPCP1
XNMN2 ann2 dpn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same device as XNMN1, a 1:1 copy
XNCN2 z vnc ann2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ same cascode as XNCP1

* z to w buffer
Xbuf z w vbn vbp en vdd vss wbuf ratio={ratio} $ ratio set by each instance
.ends cdba
