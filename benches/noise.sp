Output noise over the 500 kHz passband
.include ../circuits/bpf.spice
.include common/fixture.inc
.options sparse
Vin src 0 dc {vdd/2} ac 1
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
.control
.include common/vbsearch.inc
* -3 dB band of the response at this VB
ac dec 100 100k 3meg
meas ac gain_peak max vm(out)
let edge = gain_peak/sqrt(2)
meas ac f_lo when vm(out)=edge rise=1
meas ac f_hi when vm(out)=edge fall=1
set f_lo = $&f_lo
set f_hi = $&f_hi
noise v(out) vin dec 100 $f_lo $f_hi
let out_uv = onoise_total*1e6
echo "output_uvrms = $&out_uv"
.endc
.end
