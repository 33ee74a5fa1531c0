* Class-AB level-shifting buffer with local feedback
.subckt wbuf in out vbn vbp en vdd vss ratio=4
* error amplifier: NMOS pair at 10 uA; in and u sit near 2 V, so the tail keeps 0.6 V or more
XA1 da in tail vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XA2 g u tail vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XAT tail vbn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XAL1 da da vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XAL2 g da vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* level replica: PMOS follower at a constant 5 uA with its bulk on its source, so the loop
* holds out exactly one Vsg below in, free of body effect and load
XPS vss out u u sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XPI u vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* output stage: translinear loop Vgs(XN1) + Vsg(XP1) = Vgs(XN2) + Vsg(XP2) idles the pair
* at ratio x 5 uA; it pushes or pulls several times that
XN1 vdd g s1 vss sg13_hv_nmos w=5u l=0.5u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XP1 gp gp s1 s1 sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XN3 gp vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XN2 vdd g out vss sg13_hv_nmos w={5u*ratio} l=0.5u as={2.4p*ratio} ad={2.4p*ratio} ps={10u*ratio} pd={10u*ratio}
XP2 vss gp out out sg13_hv_pmos w={10u*ratio} l=0.5u as={4.8p*ratio} ad={4.8p*ratio} ps={20u*ratio} pd={20u*ratio}

* pull the PMOS gate to VDD when disabled so that no path through the output pair remains
XP4 gp en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
.ends wbuf
