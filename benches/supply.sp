Enabled supply current
.include ../circuits/bpf.spice
.include common/fixture.inc
Vin src 0 dc {vdd/2}
Rsrc src in 100
Ven en 0 {vdd}
Vtest test 0 0
.control
* VB at mid-range; the current hardly depends on it
alter vvb dc = 2.5
tran 10n 20u 0 10n
meas tran idd_avg avg i(vdd) from=15u to=20u
meas tran iddl_avg avg i(vddl) from=15u to=20u
let idd = -(idd_avg + iddl_avg)*1e6
echo "idd_ua = $&idd"
.endc
.end
