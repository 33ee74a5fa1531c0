* Counter rail switch
.subckt counter_rail en vddc vddl vdd vss

* Invert EN on the VDD rail
XMN1 en_b en vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XMP1 en_b en vdd vdd sg13_hv_pmos w=1.5u l=0.5u as=0.72p ad=0.72p ps=3.96u pd=3.96u $ trip point near 1.5 V, as in lvlshift

* Switch VDDL onto the counter's rail
* A thick-oxide header, because a thin-oxide one of the same drive leaks 300 times more at
* ff and 85 C. Its gate swings to VDD when off, which holds it a further decade below that.
XMH vddc en_b vddl vddl sg13_hv_pmos w=400u l=0.45u $ 65 Ohm at ss, 1.08 V, -20 C; 1.5 nA off at ff, 1.32 V, 85 C

* Decouple the switched rail
* The decoupling sits behind the switch, so its gate leakage costs nothing in power-down.
XMD vss vddc vss vss sg13_lv_nmos w=400u l=5u $ 25 pF, keeps a clock edge's 1.5 to 2.3 pC within 40 mV
.ends counter_rail
