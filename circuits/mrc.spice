* MOS resistive circuit
.subckt mrc v1 v2 outa outb ga gb vss
* quad of equal triode devices, K about 115 uS/V at tt, so 1 MHz is reached with the VB devices still on
XM1 outa ga v1 vss sg13_hv_nmos w=3.5u l=4u as=1.68p ad=1.68p ps=7.96u pd=7.96u $ long for matching, K near 115 uS/V
XM2 outb gb v1 vss sg13_hv_nmos w=3.5u l=4u as=1.68p ad=1.68p ps=7.96u pd=7.96u $ equal to XM1 for the quad's cancellation
XM3 outa gb v2 vss sg13_hv_nmos w=3.5u l=4u as=1.68p ad=1.68p ps=7.96u pd=7.96u $ equal to XM1 for the quad's cancellation
XM4 outb ga v2 vss sg13_hv_nmos w=3.5u l=4u as=1.68p ad=1.68p ps=7.96u pd=7.96u $ equal to XM1 for the quad's cancellation
.ends mrc
