Residual ripple after an input step at both ends of the VB range
.include ../circuits/bpf.spice
.include common/fixture.inc
* 100 mV input step at 2 us through the source resistance, 20 ns edge
Vin src 0 dc {vdd/2} pwl(0 {vdd/2} 2u {vdd/2} 2.02u {vdd/2+0.1})
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
.control
op
let vb_bottom = v(pvb_min)
let vb_top = v(pvb_max)
set vb_bottom = $&vb_bottom
set vb_top = $&vb_top

* bottom of the range, 1 MHz and low Q: the ring-down is over within 40 us
alter vvb dc = $vb_bottom
tran 20n 60u 0 20n
meas tran ripple_bottom pp v(out) from=50u to=60u
set ripple_bottom = $&ripple_bottom

* top of the range: f0 far below 250 kHz and a slow ring-down, so a late window
alter vvb dc = $vb_top
tran 50n 200u 0 50n
meas tran ripple_top pp v(out) from=180u to=200u
set ripple_top = $&ripple_top

let ripple = vector(2)
let ripple[0] = $ripple_bottom
let ripple[1] = $ripple_top
let residual = vecmax(ripple)*1000
echo "residual_mv = $&residual"
.endc
.end
