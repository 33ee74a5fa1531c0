* EN and TEST down-shifter
.subckt lvlshift in out vddl vss

* Invert on the VDDL rail
* Thick-oxide gates take the full 3.6 V input, and nothing thin is driven above VDDL.
XMN1 mid in vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ full VDD gate drive, minimum size
XMP1 mid in vddl vddl sg13_hv_pmos w=4u l=0.5u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ only VDDL of gate drive, so four times wider

* Restore the polarity
XMN2 out mid vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ edges below 1 ns into 5 fF at ss
XMP2 out mid vddl vddl sg13_hv_pmos w=3u l=0.5u as=1.44p ad=1.44p ps=6.96u pd=6.96u $ weaker hole mobility
.ends lvlshift
