* Output amplifier
.subckt outamp in out en vbn vdd vss
* tail, two units (10 uA)
XMT tail vbn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ two 5 uA units
* output sink, three units (15 uA), over twice the 6 uA peak of 0.3 Vpp at 1 MHz into the load
XMO out vbn vss vss sg13_hv_nmos w=6u l=4u as=2.88p ad=2.88p ps=12.96u pd=12.96u $ three 5 uA units

* input pair, wide for weak inversion (gm near 100 uS); about 50 fF seen from in
XMF dio out tail vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ wide for weak inversion, gm near 100 uS
XMI n1 in tail vss sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=80.96u pd=80.96u $ matches XMF
* mirror load, short enough that dio sits within 60 mV of n1, so the systematic offset stays below 1 mV
XMD dio dio vdd vdd sg13_hv_pmos w=16u l=1u as=7.68p ad=7.68p ps=32.96u pd=32.96u $ short, dio within 60 mV of n1
XMM n1 dio vdd vdd sg13_hv_pmos w=16u l=1u as=7.68p ad=7.68p ps=32.96u pd=32.96u $ matches XMD

* output device, short for the most gm per gate capacitance on n1
XMP out n1 vdd vdd sg13_hv_pmos w=30u l=0.5u as=14.4p ad=14.4p ps=60.96u pd=60.96u $ short, most gm per gate capacitance

* Shunt RC on n1 instead of a Miller capacitor. Below its zero (about 2 MHz) the loop has two
* integrators and about 40 dB of gain at 500 kHz, so the phase error stays below 0.5 degree,
* where a single-pole loop would need 15 MHz of unity-gain bandwidth. Rz is about 25 kOhm and
* Cz 3 pF. The margin is 58 to 65 degrees with 5 pF, and 48 degrees with 3 pF alone.
XRZ n1 nz vss rppd w=1u l=100u b=0 $ 100 squares, about 25 kOhm
XCZ nz vdd cap_cmim w=45u l=45u $ 45 um square, about 3 pF

* enable inverter, near minimum size
XNI enb en vss vss sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ near minimum size
XPI enb en vdd vdd sg13_hv_pmos w=2u l=1u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ near minimum, balances the NMOS
* off state, n1 to VDD and out to VSS; out rests near 16 mV against the 100 kOhm load to 2 V
XSP n1 en vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XSN out enb vss vss sg13_hv_nmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ holds out near 16 mV on the load
.ends outamp
