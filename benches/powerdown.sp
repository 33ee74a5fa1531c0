Power-down current with the counter clock running
.include ../circuits/bpf.spice
.include common/fixture.inc
.include common/counter.inc
Vin src 0 dc {vdd/2}
Rsrc src in 100
Ven en 0 0
Vtest test 0 0
* 10 MHz clock from a 50 Ohm source with 2 ns edges
Vclk clks 0 pulse(0 {vddl} 0 2n 2n 48n 100n)
Rclk clks clk 50
Vrst rst_n 0 {vddl}
.control
alter vvb dc = 2.5
tran 10n 10u 0 10n
meas tran idd_avg avg i(vdd) from=5u to=10u
meas tran iddl_avg avg i(vddl) from=5u to=10u
let ipd = -(idd_avg + iddl_avg)*1e6
echo "ipd_ua = $&ipd"
.endc
.end
