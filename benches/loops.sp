Step response of every local feedback loop with its real load
.include common/cdba_env.inc
Vddl vddl 0 {vddl}

* VCM driver: 20 mV reference step at 5 us, loaded by R to node B and 10 pF of gates and wiring
Vref refs 0 dc 1.75 pwl(0 1.75 5u 1.75 5.01u 1.77)
Rref refs ref 10k
XVD ref vcmx en vbn vdd 0 vcmdrv
RVL vcmx nbx 6.8k
VBX nbx 0 1.75
CVL vcmx 0 10p

* w buffer of CDBA1: 20 mV input step at 5 us, loaded by MRC2 and MRC4 into two CDBAs
Vz zs 0 dc 1.75 pwl(0 1.75 5u 1.75 5.01u 1.77)
Rz zs z 1k
XW z wx vbn vbp en vdd 0 wbuf ratio=12
XM2 wx vw0b pa na va vb 0 mrc
XL2 pa na za wa vw0b vnc vpc vbn vbp en vdd 0 cdba ratio=8
Vza za 0 1.75
XM4 wx vw0 nb pb va vb 0 mrc
XL4 pb nb zb wb vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=8
Vzb zb 0 1.75
CWX wx 0 20f

* OUT amplifier: 20 mV step at 5 us, loaded by the readout's 5 pF and the slicer
Vo os 0 dc 1.75 pwl(0 1.75 5u 1.75 5.01u 1.77)
Ro os ob 1k
XO ob outx en vbn vdd 0 outamp
CO outx 0 5p
XS outx en en oscx vddl vdd 0 slicer

* CDBA input regulation: 5 uA steps into p at 5 us, idle and on top of 60 uA of signal current,
* with MRC1 and MRC3 on the inputs as in the core
Ip1 0 p1 pwl(0 0 5u 0 5.01u 5u)
Ip2 0 p2 pwl(0 60u 5u 60u 5.01u 65u)
XD1 p1 n1 z1 w1 vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=12
XD2 p2 n2 z2 w2 vw0 vnc vpc vbn vbp en vdd 0 cdba ratio=12
XM11 vw0 vw0 n1 p1 va vb 0 mrc
XM12 vw0 vw0 n2 p2 va vb 0 mrc
Vz1 z1 0 1.75
Vz2 z2 0 1.75
.control
alter vvb dc = 2.74
tran 1n 8u 0 1n
meas tran vcm_0 find v(vcmx) at=4.9u
meas tran vcm_pk max v(vcmx) from=5u to=8u
meas tran vcm_end find v(vcmx) at=8u
meas tran w_0 find v(wx) at=4.9u
meas tran w_pk max v(wx) from=5u to=8u
meas tran w_end find v(wx) at=8u
meas tran o_0 find v(outx) at=4.9u
meas tran o_pk max v(outx) from=5u to=8u
meas tran o_end find v(outx) at=8u
meas tran i1_0 find i(vz1) at=4.9u
meas tran i1_pk max i(vz1) from=5u to=8u
meas tran i1_end find i(vz1) at=8u
meas tran i2_0 find i(vz2) at=4.9u
meas tran i2_pk max i(vz2) from=5u to=8u
meas tran i2_end find i(vz2) at=8u
let over = vector(5)
let vcm_overshoot_pct = 100*(vcm_pk - vcm_end)/(vcm_end - vcm_0)
let over[0] = vcm_overshoot_pct
echo "vcm_overshoot_pct = $&vcm_overshoot_pct"
let wbuf_overshoot_pct = 100*(w_pk - w_end)/(w_end - w_0)
let over[1] = wbuf_overshoot_pct
echo "wbuf_overshoot_pct = $&wbuf_overshoot_pct"
let outamp_overshoot_pct = 100*(o_pk - o_end)/(o_end - o_0)
let over[2] = outamp_overshoot_pct
echo "outamp_overshoot_pct = $&outamp_overshoot_pct"
let cdba_idle_overshoot_pct = 100*(i1_pk - i1_end)/(i1_end - i1_0)
let over[3] = cdba_idle_overshoot_pct
echo "cdba_idle_overshoot_pct = $&cdba_idle_overshoot_pct"
let cdba_peak_overshoot_pct = 100*(i2_pk - i2_end)/(i2_end - i2_0)
let over[4] = cdba_peak_overshoot_pct
echo "cdba_peak_overshoot_pct = $&cdba_peak_overshoot_pct"
let worst = vecmax(over)
echo "overshoot_pct = $&worst"
.endc
.end
