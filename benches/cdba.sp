CDBA terminal figures with its real MRC loads
.include common/cdba_env.inc
* bare CDBA for the input resistance: AC current into p or n, z held at VCM
Ipr 0 p1 dc 0 ac 0
Inr 0 n1 dc 0 ac 0
Vz1 z1 0 1.75
XD1 p1 n1 z1 w1 vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=12

* CDBA1 as in the core: MRC1 from a buffered sense node into n and p, z held at VCM
Vs2 s2 0 dc 1.75 ac 1
XBS s2 ws vbn vbp en vdd 0 wbuf ratio=8
XM1 ws vw0 n2 p2 va vb 0 mrc
Vz2 z2 0 1.75
XD2 p2 n2 z2 w2 vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=12

* CDBA1 with z driven 0.5 V peak at 500 kHz, its w loaded by MRC2 and MRC4 into two CDBAs;
* Iw3 injects the AC test current for the output impedance
Vz3 z3 0 dc 1.75 sin(1.75 0.5 500k)
XD3 p3 n3 z3 w3 vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=12
XM2 w3 vw0b pa na va vb 0 mrc
XL2 pa na za wa vw0b vnc vpc vbn vbp en vdd 0 cdba ratio=8
Vza za 0 1.75
XM4 w3 vw0 nb pb va vb 0 mrc
XL4 pb nb zb wb vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=8
Vzb zb 0 1.75
Ip3 p3 0 0
In3 n3 0 0
Iw3 0 w3 dc 0 ac 0
.control
* VB for about 500 kHz in the filter
alter vvb dc = 2.74
op

* input resistance at 10 kHz, from a 1 A AC current
alter ipr acmag=1
ac lin 1 10k 10k
let rin_p = mag(v(p1))
set rin_p = $&rin_p
alter ipr acmag=0
alter inr acmag=1
ac lin 1 10k 10k
let rin_n = mag(v(n1))
set rin_n = $&rin_n
alter inr acmag=0
let rins = vector(2)
let rins[0] = $rin_p
let rins[1] = $rin_n
let rin = vecmax(rins)
echo "rin_p_ohm = $rin_p"
echo "rin_n_ohm = $rin_n"
echo "rin_ohm = $&rin"

* sign and phase of Iz over V1 at 500 kHz; the current out of z is i(vz2)
alter vs2 acmag=1
ac lin 1 500k 500k
let y = i(vz2)/v(ws)
let g_us = real(y)*1e6
let phase = 180/pi*ph(y)
echo "iz_g_us = $&g_us"
echo "iz_phase_deg = $&phase"
alter vs2 acmag=0

* output impedance of w1 at 1 MHz with its real loads
alter iw3 acmag=1
ac lin 1 1meg 1meg
let zw = mag(v(w3))
echo "w1_zout_ohm = $&zw"
alter iw3 acmag=0

* 2f ripple and THD with the real MRC loads
tran 5n 12u 0 5n
set wr_singlescale
set wr_vecnames
wrdata cdba_tran.txt v(w3) i(vza)
.endc
.end
