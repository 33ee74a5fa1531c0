* EN and TEST down-shifter
.subckt lvlshift in out vdd vddl vss

* Invert on the VDD rail
* The first inverter runs on VDD to put its trip point in the middle of the 3.3 V logic
* range. On VDDL it tripped at 0.55 to 0.68 V, below a valid low of 0.8 V.
XMN1 in_b in vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XMP1 in_b in vdd vdd sg13_hv_pmos w=1.5u l=0.5u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ sets the trip point near 1.5 V

* Drive the output on VDDL
XMN2 out in_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ full VDD gate drive, minimum size
XMP2 out in_b vddl vddl sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ only VDDL of gate drive, so four times wider
.ends lvlshift
