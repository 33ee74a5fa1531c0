* Current differencing buffered amplifier
.subckt cdba p n z w vgn vgp vnc vpc vbn en vdd vss ratio=4
* p input, class AB common gate pair idling at 20 uA; weak inversion sets rin near 1 kOhm
XNGP dnp vgn p vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPGP dpp vgp p p sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u
* p input, PMOS diode with low-voltage cascode; mirrors are short for little lag at 500 kHz
* and cascodes stay at L = 1 um, since longer ones load the diode loop and it rings near 100 MHz
XPMP1 app dnp vdd vdd sg13_hv_pmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCP1 dnp vpc app vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
* p input, NMOS diode with low-voltage cascode
XNMP1 anp dpp vss vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XNCP1 dpp vnc anp vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u

* p path turn-around: copy of the NMOS-side current into a PMOS diode. Both turn-around
* copies are 0.5% narrower because their drains sit 1.8 V from their diodes' and copy high;
* the p and n paths must agree within 0.2%, as node C sees their difference times Gs/g
XNMP2 anp2 dpp vss vss sg13_hv_nmos w=19.9u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XNCP2 dxp vnc anp2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XPMX1 apx dxp vdd vdd sg13_hv_pmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCX1 dxp vpc apx vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
* p path turn-around: copy of the PMOS-side current into an NMOS diode
XPMP2 app2 dnp vdd vdd sg13_hv_pmos w=19.9u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCP2 dxn vpc app2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMX1 anx dxn vss vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XNCX1 dxn vnc anx vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u
* p path outputs to z, cascoded for a z-node conductance well below 0.2 uS
XPMX2 apx2 dxp vdd vdd sg13_hv_pmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCX2 z vpc apx2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMX2 anx2 dxn vss vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XNCX2 z vnc anx2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u

* n input, same pair and diodes
XNGN dnn vgn n vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPGN dpn vgp n n sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u
XPMN1 apn dnn vdd vdd sg13_hv_pmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCN1 dnn vpc apn vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMN1 ann dpn vss vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XNCN1 dpn vnc ann vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u
* n path outputs, one mirror each, so z takes -In
XPMN2 apn2 dnn vdd vdd sg13_hv_pmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XPCN2 z vpc apn2 vdd sg13_hv_pmos w=80u l=1u as=38.4p ad=38.4p ps=161u pd=161u
XNMN2 ann2 dpn vss vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u
XNCN2 z vnc ann2 vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u

* z to w buffer
Xbuf z w vbn en vdd vss wbuf ratio={ratio}
.ends cdba
