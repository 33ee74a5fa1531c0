* Bias, references, enable and precharge
.subckt bias ibias en a b c vcm vw0 vw0b vnc vpc vbn vbp rdy vdd vss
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

* VCM reference, 0.606 of VDD from rhigh, switched off with EN
XSD vtop enb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XRH1 vtop vref vss rhigh w=0.5u l=95u b=0
XRH2 vref vss vss rhigh w=0.5u l=146u b=0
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
