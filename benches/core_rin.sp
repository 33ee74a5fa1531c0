Gyrator core input resistance at p and n
.include common/cdba_env.inc
.include ../circuits/bias.spice
.include ../circuits/vcmdrv.spice
.include ../circuits/wbuf.spice

* core with both sense inputs at VW0, AC current into p or n, z held at VCM
Ipr 0 p dc 0 ac 0
Inr 0 n dc 0 ac 0
Vz z 0 1.75
XG p n z w vw0 vw0 va vb vw0 vnc vpc vbn vbp en vdd 0 gyrator_core

.control
* VB for about 500 kHz in the filter
alter vvb dc = 2.74
op

* input resistance at 10 kHz, from a 1 A AC current
alter ipr acmag=1
ac lin 1 10k 10k
let rin_p = mag(v(p))
set rin_p = $&rin_p
alter ipr acmag=0
alter inr acmag=1
ac lin 1 10k 10k
let rin_n = mag(v(n))
set rin_n = $&rin_n
alter inr acmag=0
let rins = vector(2)
let rins[0] = $rin_p
let rins[1] = $rin_n
let rin = vecmax(rins)
echo "rin_p_ohm = $rin_p"
echo "rin_n_ohm = $rin_n"
echo "rin_ohm = $&rin"
.endc
.end
