* Class-AB level-shifting follower
.subckt wbuf in out vbn en vdd vss ratio=4
* translinear loop: Vgs(XN1) + Vsg(XP1) = Vgs(XN2) + Vsg(XP2), so the
* output pair idles at ratio x 5 uA and can push or pull several times that
XN1 vdd in s1 vss sg13_hv_nmos w=5u l=0.5u as=2.4p ad=2.4p ps=10.96u pd=10.96u
XP1 gp gp s1 s1 sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u
* 5 uA replica sink, one bias unit
XN3 gp vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* output pair, weak inversion at idle for low output resistance
XN2 vdd in out vss sg13_hv_nmos w={5u*ratio} l=0.5u as={2.4p*ratio} ad={2.4p*ratio} ps={10u*ratio} pd={10u*ratio}
XP2 vss gp out out sg13_hv_pmos w={10u*ratio} l=0.5u as={4.8p*ratio} ad={4.8p*ratio} ps={20u*ratio} pd={20u*ratio}
* pull the PMOS gate to VDD when disabled so that no path through the output pair remains
XP4 gp en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
.ends wbuf
