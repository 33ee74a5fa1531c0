* Oscillation slicer
.subckt slicer in en test osc vddl vdd vss

* Decode EN and TEST
XMNE1 enable_b en nand_mid vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMNE2 nand_mid test vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMPE1 enable_b en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMPE2 enable_b test vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMNE3 enable enable_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMPE3 enable enable_b vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ balances the NMOS

* Switch the gain and comparator rails
* The comparator has a rail of its own. On a shared rail its switching current
* moved the first stage's trip point and added about 12 mV of hysteresis.
XMPS1 vdd_gain enable_b vdd vdd sg13_hv_pmos w=20u l=0.5u as=9.6p ad=9.6p ps=40.96u pd=40.96u $ drops about 15 mV
XMNS1 vdd_gain enable_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ only holds the rail at VSS when off
XMPS2 vdd_cmp enable_b vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ carries the comparator's crossing current
XMNS2 vdd_cmp enable_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ only holds the rail at VSS when off

* Precharge the input after enable
* The first stage is shorted across its feedback resistor for 3 to 4 us, so the
* input settles at its trip point instead of slewing there through Rf for 40 us.
XMPD delay vss enable vdd sg13_hv_pmos w=0.5u l=100u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ about 0.5 uA into the delay cap
XMND delay enable_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ resets the delay when off
XCD delay vss cap_cmim w=26u l=26u $ 1 pF, 3 to 4 us with the 0.5 uA
XMNP precharge delay vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ logic, minimum size
XMPP precharge delay vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ logic, minimum size
XMNP2 stage1 precharge gate vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ a few kOhm, settles the 2 pF within 1 us

* Couple the input and set the bias
XCC gate in cap_cmim w=36u l=36u $ 2 pF, ten times the gate and Rf end load
XRF1 stage1 rf1 vss rhigh w=0.5u l=1000u b=0 $ 5 x 3 MOhm, corner 16 to 39 kHz with the stage gain of 4
XRF2 rf1 rf2 vss rhigh w=0.5u l=1000u b=0 $ split to spread its substrate capacitance
XRF3 rf2 rf3 vss rhigh w=0.5u l=1000u b=0 $ same unit as XRF1
XRF4 rf3 rf4 vss rhigh w=0.5u l=1000u b=0 $ same unit as XRF1
XRF5 rf4 gate vss rhigh w=0.5u l=1000u b=0 $ same unit as XRF1

* Amplify in three equal stages
* Each inverter has diode loads of a quarter of its strength, so its gain is 4
* at every corner and each stage biases the next exactly at its trip point.
XMN11 stage1 gate vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ 14 uA per stage at tt
XMP11 stage1 gate vdd_gain vdd_gain sg13_hv_pmos w=3u l=4u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ trip point near VDD/2
XMN12 stage1 stage1 vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ a quarter of the input NMOS
XMP12 stage1 stage1 vdd_gain vdd_gain sg13_hv_pmos w=1.5u l=8u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ a quarter of the input PMOS

XMN21 stage2 stage1 vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ copy of the first stage
XMP21 stage2 stage1 vdd_gain vdd_gain sg13_hv_pmos w=3u l=4u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ copy of the first stage
XMN22 stage2 stage2 vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ copy of the first stage
XMP22 stage2 stage2 vdd_gain vdd_gain sg13_hv_pmos w=1.5u l=8u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ copy of the first stage

XMN31 stage3 stage2 vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ copy of the first stage
XMP31 stage3 stage2 vdd_gain vdd_gain sg13_hv_pmos w=3u l=4u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ copy of the first stage
XMN32 stage3 stage3 vss vss sg13_hv_nmos w=0.5u l=8u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ copy of the first stage
XMP32 stage3 stage3 vdd_gain vdd_gain sg13_hv_pmos w=1.5u l=8u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ copy of the first stage

* Compare with hysteresis
* A leg of half strength is switched in on the side that holds the present
* state. The two trip points lie about 250 mV apart here, 3 to 5 mV at the input.
XMN41 compare stage3 vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ same input devices as the stages, so the same trip point
XMP41 compare stage3 vdd_cmp vdd_cmp sg13_hv_pmos w=3u l=4u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ same input devices as the stages
XMN42 compare stage3 leg_n vss sg13_hv_nmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ half strength, sets the hysteresis
XMN43 leg_n compare_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ switch, minimum length
XMP42 compare stage3 leg_p vdd_cmp sg13_hv_pmos w=1.5u l=4u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ half strength, sets the hysteresis
XMP43 leg_p compare_b vdd_cmp vdd_cmp sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ switch, minimum length

XMN51 compare_b compare vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMP51 compare_b compare vdd_cmp vdd_cmp sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ balances the NMOS

* Gate the output while disabled
* The NAND runs from VDD itself, so it holds its output at VDD while the
* switched rails are down.
XMN61 gated compare_b gated_mid vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMN62 gated_mid enable vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMP61 gated compare_b vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size
XMP62 gated enable vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ logic, minimum size

* Shift down to VDDL
XMN71 osc gated vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ full VDD gate drive, minimum size
XMP71 osc gated vddl vddl sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ only VDDL of gate drive, so four times wider
.ends slicer
