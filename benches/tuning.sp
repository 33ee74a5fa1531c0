Tuning range of f0 over the VB pin range
.include ../circuits/bpf.spice
.include common/fixture.inc
Vin src 0 dc {vdd/2} ac 1
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
.control
op
let vb_bottom = v(pvb_min)
let vb_top = v(pvb_max)
set vb_bottom = $&vb_bottom
set vb_top = $&vb_top

* low end: f0 at the top of the VB range
alter vvb dc = $vb_top
ac dec 60 10k 5meg
meas ac f0_top when vp(out)=0
meas ac gain_top_db max vdb(out)
let f0_low = f0_top/1000
echo "f0_low_khz = $&f0_low"

* high end: the highest f0 over the bottom 0.45 V of the range, where the VB devices turn off
alter vvb dc = $vb_bottom
ac dec 60 100k 5meg
meas ac f0_a when vp(out)=0
set f0_a = $&f0_a
let vb_step = $vb_bottom + 0.15
alter vvb dc = $&vb_step
ac dec 60 100k 5meg
meas ac f0_b when vp(out)=0
set f0_b = $&f0_b
let vb_step = $vb_bottom + 0.3
alter vvb dc = $&vb_step
ac dec 60 100k 5meg
meas ac f0_c when vp(out)=0
set f0_c = $&f0_c
let vb_step = $vb_bottom + 0.45
alter vvb dc = $&vb_step
ac dec 60 100k 5meg
meas ac f0_d when vp(out)=0
set f0_d = $&f0_d
let f0_list = vector(4)
let f0_list[0] = $f0_a
let f0_list[1] = $f0_b
let f0_list[2] = $f0_c
let f0_list[3] = $f0_d
let f0_high = vecmax(f0_list)/1000
echo "f0_high_khz = $&f0_high"
.endc
.end
