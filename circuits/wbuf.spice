* Class-AB level-shifting buffer with local feedback
.subckt wbuf in out vbn vbp en vdd vss ratio=12
* error amplifier: NMOS pair at 10 uA; in and u sit near VCM, so the tail keeps 0.6 V or more
XA1 da u tail vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ 5 uA each from the 10 uA tail
XA2 gp in tail vss sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ matches XA1
XAT tail vbn vss vss sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ two 5 uA units, the 10 uA tail
XAL1 da da vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ diode load at 5 uA
XAL2 gp da vdd vdd sg13_hv_pmos w=4u l=1u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ matches XAL1

* level replica: PMOS follower at a constant 5 uA with its bulk on its source, so the loop
* holds out exactly one Vsg below in, free of body effect and load
XPS vss out u u sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=20.96u pd=20.96u $ matches the bias XPX for VW0 on X
XPI u vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ one 5 uA PMOS unit

* class-AB bias stacks, 2.5 uA each, replicas of the output devices and the floating pair
XRP1 sp sp vdd vdd sg13_hv_pmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u $ replica of one XMP unit
XRP2 vfp vfp sp vdd sg13_hv_pmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u $ replica of XFP
XRPI vfp vbn vss vss sg13_hv_nmos w=1u l=4u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ half an NMOS unit, 2.5 uA
XRNI vfn vbp vdd vdd sg13_hv_pmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ half a PMOS unit, 2.5 uA
XRN2 vfn vfn sn vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ replica of XFN
XRN1 sn sn vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ replica of one XMN unit

* floating class-AB control between the output gates, 2.5 uA in each device at rest
XFP gn vfp gp vdd sg13_hv_pmos w=2.5u l=0.5u as=1.2p ad=1.2p ps=5.96u pd=5.96u $ same device as XRP2, 2.5 uA
XFN gp vfn gn vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ same device as XRN2, 2.5 uA
XFI gp vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.92p ad=1.92p ps=8.96u pd=8.96u $ 5 uA, split by XFP and XFN
XFS gn vbn vss vss sg13_hv_nmos w=2u l=4u as=0.96p ad=0.96p ps=4.96u pd=4.96u $ one 5 uA NMOS unit

* common-source output pair idling at ratio x 2.5 uA; it reaches 0.3 V of either rail
XMP out gp vdd vdd sg13_hv_pmos w={2.5u*ratio} l=0.5u as={1.2p*ratio} ad={1.2p*ratio} ps={5u*ratio} pd={5u*ratio} $ ratio times XRP1
XMN out gn vss vss sg13_hv_nmos w={1u*ratio} l=0.5u as={0.48p*ratio} ad={0.48p*ratio} ps={2u*ratio} pd={2u*ratio} $ ratio times XRN1

* Miller compensation onto both output gates
XCP out gp cap_cmim w=7u l=7u $ 7 um; 5 um rang, 10 um lagged
XCN out gn cap_cmim w=7u l=7u $ matches XCP

* disabled: both output devices off, so no path through the pair remains
XIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size
XIN enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u $ minimum size
XOP gp en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size switch
XON gn enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u $ minimum size switch
.ends wbuf
