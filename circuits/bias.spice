* Bias, references, enable and precharge
.subckt bias ibias en va a b c vcm vw0 vw0b vnc vpc vbn vbp rdy vdd vss
* enable inverter
XIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XIN enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum size

* IBIAS opened by a series switch, so the bench reference stops when disabled
XSI ibias en vbn vss sg13_hv_nmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ carries the 10 uA IBIAS
* 10 uA diode, two units of the 5 uA vbn line
XDN vbn vbn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ two units of the 5 uA vbn line
XON vbn enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size, holds vbn at VSS when off

* PMOS line, one unit through a diode
XNP vbp vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one 5 uA unit of the vbn line
XDP vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ PMOS diode of one 5 uA unit
XOP vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size, holds vbp at VDD when off

* cascode lines, one unit each; narrow diodes put vnc near 1.06 V and vpc near VDD-1.26 V
XPC vnc vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ one 5 uA PMOS unit
XDC vnc vnc vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ narrow, puts vnc near 1.06 V
XOC vnc enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size, holds vnc at VSS when off
XNC vpc vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one 5 uA unit of the vbn line
XDD vpc vpc vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ puts vpc near VDD-1.26 V
XOD vpc en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size, holds vpc at VDD when off

* X reference, 0.35 VA from 20 equal rhigh units (7 below the tap, 13 above), about 2.2 uA
* from VA and off when disabled; X no longer follows VDD, so the MRCs keep their triode
* margin at every corner
XSD vat enb va vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ carries the divider's 2.2 uA
XRX1 vat xt1 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX2 xt1 xt2 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX3 xt2 xt3 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX4 xt3 xt4 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX5 xt4 xt5 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX6 xt5 xt6 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX7 xt6 xt7 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX8 xt7 xt8 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX9 xt8 xt9 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX10 xt9 xt10 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX11 xt10 xt11 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX12 xt11 xt12 vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX13 xt12 xref vss rhigh w=0.5u l=25u b=0 $ one of 13 equal units above the tap
XRX14 xref xb1 vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XRX15 xb1 xb2 vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XRX16 xb2 xb3 vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XRX17 xb3 xb4 vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XRX18 xb4 xb5 vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XRX19 xb5 xb6 vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XRX20 xb6 vss vss rhigh w=0.5u l=25u b=0 $ one of 7 equal units below the tap
XCX xref vss cap_cmim w=25.8u l=25.8u $ 25.8 um square, about 1 pF on X
* up-shift by one replica Vsg, the same device and current as each wbuf's level replica,
* so every buffer fed from VCM puts VW0 back on X
XPX vss xref vref vref sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ same device as each wbuf's XPS
XPXI vref vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 5 uA, the same as each wbuf's XPI
XCR vref vss cap_cmim w=25.8u l=25.8u $ about 1 pF, same as XCX
XVD vref vcm en vbn vdd vss vcmdrv

* VW0 followers, the same cell as every w buffer; vw0b feeds MRC2 alone
XW0 vcm vw0 vbn vbp en vdd vss wbuf ratio=4 $ ratio 4, 10 uA at rest
XW0B vcm vw0b vbn vbp en vdd vss wbuf ratio=4 $ same cell and ratio as XW0

* wake-up timer: 1.2 uA into 2 pF crosses the inverter threshold about 2.5 us after EN
XTP tim vbp vdd vdd sg13_hv_pmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ a quarter unit, about 1.2 uA
XTC tim vss cap_cmim w=36.5u l=36.5u $ 36.5 um square, about 2 pF
XTR tim enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size, clears the timer when off
XT1P timb tim vdd vdd sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XT1N timb tim vss vss sg13_hv_nmos w=0.5u l=2u as=0.24p ad=0.24p ps=1.96u pd=1.96u
XT2P rdy timb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XT2N rdy timb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum size
* precharge while EN is high and the timer has not run out: pre = en and timb
XP1P preb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XP2P preb timb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XP1N preb en pn vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XP2N pn timb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XP3P pre preb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ balances the NMOS
XP3N pre preb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size

* precharge switches from VCM to nodes A, B and C, full transmission gates around 2 V
XGAN a pre vcm vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XGAP a preb vcm vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ twice the NMOS width
XGBN b pre vcm vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ matches XGAN
XGBP b preb vcm vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ matches XGAP
XGCN c pre vcm vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ matches XGAN
XGCP c preb vcm vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ matches XGAP
.ends bias
