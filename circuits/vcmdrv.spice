* VCM driver
.subckt vcmdrv ref out en vbn vdd vss
* error amplifier tail, one unit (5 uA)
XMT tail vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one 5 uA unit
* Error amplifier pair, long and narrow for a low gm. The amplifier only removes the DC
* offset of the follower below. Its bandwidth is kept low because, in front of the inductive
* follower, it turns the real part of the output impedance negative (about -1 Ohm near
* 600 kHz at tt), and a faster amplifier would make that worse.
XMR dio ref tail vss sg13_hv_nmos w=4u l=10u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ long and narrow for a low gm
XMF g1 out tail vss sg13_hv_nmos w=4u l=10u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ matches XMR
* mirror load, 2.5 uA each in strong inversion
XMD dio dio vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 2.5 uA in strong inversion
XMM g1 dio vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ matches XMD
* 2.4 pF holds g1 still at signal frequencies, so the follower sees a stiff gate
XCG g1 vss cap_cmim w=40u l=40u $ 40 um square, about 2.4 pF

* Top source, 16 times the mirror diode (40 uA). It must exceed the 25 uA peak that the
* resonator draws plus the follower's 10 uA, because the shunt device can only sink.
XMS out dio vdd vdd sg13_hv_pmos w=64u l=4u as=30.72p ad=30.72p ps=128.96u pd=128.96u $ 16 times XMD, 40 uA

* flipped voltage follower
* follower in its own well, wide for gm; two-unit sink (10 uA) for gm1 x gm2, which sets
* the output impedance at 1.5 MHz; short NMOS shunt for little capacitance on x
XM1 x g1 out out sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ wide for gm
XMI x vbn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ two 5 uA units, 10 uA sink
XM2 out x vss vss sg13_hv_nmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ short, little capacitance on x
* The series RC on x (about 130 kOhm and 150 fF) damps the output resonance with 20 pF. A
* larger capacitor damps it further but raises the output impedance at 1.5 MHz.
XRC x xc vss rppd w=0.5u l=250u b=0 $ 500 squares, about 130 kOhm
XCC xc vss cap_cmim w=10u l=10u $ 10 um square, about 150 fF
* snubber (2 kOhm, 0.9 pF), damps the resonance on the driver's own capacitance when unloaded
XRS out sn vss rppd w=1u l=8u b=0 $ 8 squares, about 2 kOhm
XCS sn vss cap_cmim w=25u l=25u $ 25 um square, about 0.9 pF

* enable inverter, near minimum size
XNI enb en vss vss sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ near minimum size
XPI enb en vdd vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ near minimum, balances the NMOS
* Off state: the top source is turned off and out, x and g1 go to VSS. Starting from a
* low g1, out rises with g1 on wake-up and does not overshoot. Small switches, no DC current.
XSD dio en vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ small switch, no DC current
XSO out enb vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ small switch, no DC current
XSX x enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size switch
XSG g1 enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size switch
.ends vcmdrv
