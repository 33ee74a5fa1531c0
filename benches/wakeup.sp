Wake-up from EN to a settled 500 kHz output
.include ../circuits/bpf.spice
.include common/fixture.inc
Vin src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.1 500k)
Rsrc src in 100
* EN is held high by Ven2 for the VB search, then rises at 2 us in the transient
Ven1 en_a 0 pwl(0 0 2u 0 2.01u {vdd})
Ven2 en_b en_a dc {vdd}
Ren en_b en 1k
Vtest test 0 0
.control
.include common/vbsearch.inc
alter ven2 dc = 0
tran 20n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(out) v(en)
.endc
.end
