Band-pass response with VB set for 500 kHz
.include ../circuits/bpf.spice
.include common/fixture.inc
Vin src 0 dc {vdd/2} ac 1
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
.control
.include common/vbsearch.inc
ac dec 100 100k 3meg
set wr_singlescale
set wr_vecnames
wrdata ac500.txt v(out) v(in)
.endc
.end
