Power-down current with the counter clock running
.include ../circuits/bpf.spice
.include common/fixture.inc
* counter at transistor level, from its routed netlist (make logic-spice)
.include ../build/logic/fcount.spice
XF clk rst_n enl testl osc code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddc 0 fcount
Vin src 0 dc {vdd/2}
Rsrc src in 100
Ven en 0 0
Vtest test 0 0
* 10 MHz clock from a 50 Ohm source with 2 ns edges, for the last 11 periods of the run
Vclk clks 0 pulse(0 {vddl} 148.9u 2n 2n 48n 100n)
Rclk clks clk 50
Vrst rst_n 0 {vddl}
.control
alter vvb dc = 2.5
* Settle for 140 us before averaging. The operating point leaves the high-impedance
* nodes of the powered-down filter away from their leakage balance, and the current
* they draw falls from about 1 uA at 10 us to 0.03 uA at 100 us (tt, 85 C).
* Average VDDL over the last ten clock periods only, because each clock period
* of the transistor-level counter is slow to simulate.
tran 10n 150u 0 100n
meas tran idd_avg avg i(vdd) from=140u to=150u
meas tran iddl_avg avg i(vddl) from=149u to=150u
let ipd = -(idd_avg + iddl_avg)*1e6
echo "ipd_ua = $&ipd"
.endc
.end
