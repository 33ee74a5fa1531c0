Whole filter in transient with a 200 mVpp tone at 500 kHz
.include ../circuits/bpf.spice
.include common/fixture.inc
Vin src 0 dc {vdd/2} ac 1 sin({vdd/2} {vin_pk} 500k)
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
* input peak amplitude, 100 mV for the rows; the THD record sweeps it
.param vin_pk=0.1
.control
.include common/vbsearch.inc
* small-signal gain at 500 kHz at the same VB, for the compression figure
ac lin 1 500k 500k
set wr_singlescale
set wr_vecnames
wrdata tone500_ac.txt v(out) v(in)
* settle 15 periods past the ring-up, then keep 10 periods for the spectrum
tran 20n 50u 0 20n
set wr_singlescale
set wr_vecnames
wrdata tone500.txt v(out) v(in)
.endc
.end
