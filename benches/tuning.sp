Tuning range of f0 over the VB pin range
.include ../circuits/bpf.spice
.include common/fixture.inc
Vin src 0 dc {vdd/2} ac 1
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
.control
* vectors made before the first analysis live in the const plot and stay visible
let f0_list = vector(4)
let k = 0
op
let vb_bottom = v(pvb_min)
let vb_top = v(pvb_max)
set vb_bottom = $&vb_bottom
set vb_top = $&vb_top

* low end: f0 with the VB pin itself at the top of the range
* Raise the source by the drop that the MRC gate divider's current makes across its resistance,
* so that the pin, not the source, sits at vb_max.
alter vvb dc = $vb_top
op
let vb_source = 2*$vb_top - v(vb)
alter vvb dc = $&vb_source

* worst DC offset of the w nodes from X there, where g is smallest
op
let offsets = vector(3)
let offsets[0] = abs(v(x1.w1) - v(x1.vw0))
let offsets[1] = abs(v(x1.w2) - v(x1.vw0))
let offsets[2] = abs(v(x1.w3) - v(x1.vw0))
let w_offset = vecmax(offsets)*1000
echo "w_offset_mv = $&w_offset"
let vb_pin = v(vb)
echo "vb_pin_top_v = $&vb_pin"
let gate_offset = (v(va) - v(x1.vbi))*1000
echo "gate_offset_mv = $&gate_offset"
let vb_current = -i(vvb)*1e6
echo "vb_pin_ua = $&vb_current"
ac dec 60 5k 5meg
.include common/center.inc
let f0_low = f_center/1000
echo "f0_low_khz = $&f0_low"

* high end: the highest f0 over the bottom 0.45 V of the range, where the VB devices turn off
while k < 4
  let vb_step = $vb_bottom + 0.15*k
  alter vvb dc = $&vb_step
  ac dec 60 100k 10meg
  .include common/center.inc
  let f0_list[k] = f_center
  let k = k + 1
end
let f0_high = vecmax(f0_list)/1000
echo "f0_high_khz = $&f0_high"
.endc
.end
