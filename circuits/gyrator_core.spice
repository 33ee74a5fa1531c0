* Gyrator core: CDBA1 with MRC1 and MRC3
.subckt gyrator_core p n z w a_sense b_sense va vb vw0 vnc vpc vbn vbp en vdd vss
* MRC1 senses w2 (node A); its VA current enters n, the single-mirror path, so z takes -g vA
XM1 a_sense vw0 n p va vb vss mrc $ same quad as MRC3, so g_a equals g_b
* MRC3 senses w3 (node B); its VA current enters p, the double-mirror path, so z takes +g vB
XM3 b_sense vw0 p n va vb vss mrc $ same quad as MRC1
* CDBA1, w1 drives MRC2, MRC4 and the test-mode limiter
XC1 p n z w vw0 vnc vpc vbn vbp en vdd vss cdba ratio=12 $ ratio 12, 30 uA, three loads on w1
.ends gyrator_core
