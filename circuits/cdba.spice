* Current differencing buffered amplifier
.subckt cdba p n z w vw0 vnc vpc vbn vbp en vdd vss ratio=4
* p input, class AB common-gate pair idling at 20 uA
XNGP dnp gnp p vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPGP dpp gpp p p sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u
* p input regulation: PMOS pair holds p at VW0 and drives
* the PMOS gate; a 2.5 uA translinear chain at the pair's current density lifts it to the
* NMOS gate, so the pair idles at 20 uA
XE1p gpp p tep tep sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XE2p dep vw0 tep tep sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XETp tep vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XEM1p dep dep vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XEM2p gpp dep vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XEFp vss gpp sfp sfp sg13_hv_pmos w=5u l=0.5u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XEDp gnp gnp sfp vss sg13_hv_nmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u
XEDIp gnp vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* p input, PMOS diode with low-voltage cascode. Node C sees the p-to-n path mismatch times
* Gs/g, and at L = 0.5 um the mirrors' Vt roll-off made it 4% (sigma); NMOS mirrors at 40/2 um
* and PMOS at 20/1 um give about 1%, and Rz in the top pays for their lag. The NMOS mirrors are
* wide to keep their diodes near 0.77 V at ss_cold, below the PMOS input device's source at X.
* Cascodes stay at L = 1 um, since longer ones load the diode loop and it rings near 100 MHz
XPMP1 app dnp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCP1 dnp vpc app vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
* p input, NMOS diode with low-voltage cascode
XNMP1 anp dpp vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XNCP1 dpp vnc anp vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u

* p path turn-around: copy of the NMOS-side current into a PMOS diode
XNMP2 anp2 dpp vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XNCP2 dxp vnc anp2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XPMX1 apx dxp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCX1 dxp vpc apx vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
* p path turn-around: copy of the PMOS-side current into an NMOS diode
XPMP2 app2 dnp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCP2 dxn vpc app2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMX1 anx dxn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XNCX1 dxn vnc anx vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u
* p path outputs to z, cascoded for a z-node conductance well below 0.2 uS
XPMX2 apx2 dxp vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCX2 z vpc apx2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMX2 anx2 dxn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XNCX2 z vnc anx2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u

* n input regulation: PMOS pair holds n at VW0 and drives
* the PMOS gate; a 2.5 uA translinear chain at the pair's current density lifts it to the
* NMOS gate, so the pair idles at 20 uA
XE1n gpn n ten ten sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XE2n den vw0 ten ten sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XETn ten vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XEM1n den den vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XEM2n gpn den vss vss sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XEFn vss gpn sfn sfn sg13_hv_pmos w=5u l=0.5u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XEDn gnn gnn sfn vss sg13_hv_nmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u
XEDIn gnn vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* n input, same pair and diodes
XNGN dnn gnn n vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPGN dpn gpn n n sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XPMN1 apn dnn vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCN1 dnn vpc apn vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMN1 ann dpn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XNCN1 dpn vnc ann vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u
* n path outputs, one mirror each, so z takes -In
XPMN2 apn2 dnn vdd vdd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCN2 z vpc apn2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMN2 ann2 dpn vss vss sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XNCN2 z vnc ann2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u

* z to w buffer
Xbuf z w vbn vbp en vdd vss wbuf ratio={ratio}
.ends cdba
