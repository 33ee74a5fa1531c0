* Bias, references, enable and precharge
.subckt bias ibias en va a b c vcm vw0 vw0b vnc vpc vbn vbp rdy vdd vss
* enable inverter
XIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XIN enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* IBIAS opened by a series switch, so the bench reference stops when disabled
XSI ibias en vbn vss sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* 10 uA diode, two units of the 5 uA vbn line
XDN vbn vbn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XON vbn enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* PMOS line, one unit through a diode
XNP vbp vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XDP vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XOP vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* cascode lines, one unit each; narrow diodes put vnc near 1.06 V and vpc near VDD-1.26 V
XPC vnc vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XDC vnc vnc vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XOC vnc enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XNC vpc vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XDD vpc vpc vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XOD vpc en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* X reference, 0.35 VA from 20 equal rhigh units (7 below the tap, 13 above), about 2.2 uA
* from VA and off when disabled; X no longer follows VDD, so the MRCs keep their triode
* margin at every corner
XSD vat enb va vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XRX1 vat xt1 vss rhigh w=0.5u l=25u b=0
XRX2 xt1 xt2 vss rhigh w=0.5u l=25u b=0
XRX3 xt2 xt3 vss rhigh w=0.5u l=25u b=0
XRX4 xt3 xt4 vss rhigh w=0.5u l=25u b=0
XRX5 xt4 xt5 vss rhigh w=0.5u l=25u b=0
XRX6 xt5 xt6 vss rhigh w=0.5u l=25u b=0
XRX7 xt6 xt7 vss rhigh w=0.5u l=25u b=0
XRX8 xt7 xt8 vss rhigh w=0.5u l=25u b=0
XRX9 xt8 xt9 vss rhigh w=0.5u l=25u b=0
XRX10 xt9 xt10 vss rhigh w=0.5u l=25u b=0
XRX11 xt10 xt11 vss rhigh w=0.5u l=25u b=0
XRX12 xt11 xt12 vss rhigh w=0.5u l=25u b=0
XRX13 xt12 xref vss rhigh w=0.5u l=25u b=0
XRX14 xref xb1 vss rhigh w=0.5u l=25u b=0
XRX15 xb1 xb2 vss rhigh w=0.5u l=25u b=0
XRX16 xb2 xb3 vss rhigh w=0.5u l=25u b=0
XRX17 xb3 xb4 vss rhigh w=0.5u l=25u b=0
XRX18 xb4 xb5 vss rhigh w=0.5u l=25u b=0
XRX19 xb5 xb6 vss rhigh w=0.5u l=25u b=0
XRX20 xb6 vss vss rhigh w=0.5u l=25u b=0
XCX xref vss cap_cmim w=25.8u l=25.8u
* up-shift by one replica Vsg, the same device and current as each wbuf's level replica,
* so every buffer fed from VCM puts VW0 back on X
XPX vss xref vref vref sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XPXI vref vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCR vref vss cap_cmim w=25.8u l=25.8u
XVD vref vcm en vbn vdd vss vcmdrv

* VW0 followers, the same cell as every w buffer; vw0b feeds MRC2 alone
XW0 vcm vw0 vbn vbp en vdd vss wbuf ratio=4
XW0B vcm vw0b vbn vbp en vdd vss wbuf ratio=4

* wake-up timer: 1.2 uA into 2 pF crosses the inverter threshold about 2.5 us after EN
XTP tim vbp vdd vdd sg13_hv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XTC tim vss cap_cmim w=36.5u l=36.5u
XTR tim enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XT1P timb tim vdd vdd sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XT1N timb tim vss vss sg13_hv_nmos w=0.5u l=2u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XT2P rdy timb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XT2N rdy timb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* precharge while EN is high and the timer has not run out: pre = en and timb
XP1P preb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XP2P preb timb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XP1N preb en pn vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XP2N pn timb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XP3P pre preb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XP3N pre preb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* precharge switches from VCM to nodes A, B and C, full transmission gates around 2 V
XGAN a pre vcm vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XGAP a preb vcm vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XGBN b pre vcm vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XGBP b preb vcm vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XGCN c pre vcm vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XGCP c preb vcm vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u
.ends bias
