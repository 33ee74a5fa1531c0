Power-down current with the counter clock running
.include ../circuits/bpf.spice
.include common/fixture.inc
* counter at transistor level, from its routed netlist (make logic-spice)
.include ../build/logic/fcount.spice
XF clk rst_n enl testl osc code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddc 0 fcount
* Ramp the counter's rail up from VDDL over the first microsecond. With its flip-flops
* powered, the operating point fails at ss_cold; EN holds it in reset long before the clock runs.
Vcs vddc vddl pwl(0 {-vddl} 1u 0)
Vin src 0 dc {vdd/2}
Rsrc src in 100
Ven en 0 0
Vtest test 0 0
* 10 MHz clock from a 50 Ohm source with 2 ns edges, for the last 11 periods of the run
Vclk clks 0 pulse(0 {vddl} 8.9u 2n 2n 48n 100n)
Rclk clks clk 50
Vrst rst_n 0 {vddl}
.control
alter vvb dc = 2.5
* Average VDDL over the last ten clock periods only. Each period of the
* transistor-level counter takes about ten seconds to simulate, and neither
* VDD nor the counter, held in reset by EN, depends on the clock before then.
tran 10n 10u 0 10n
meas tran idd_avg avg i(vdd) from=5u to=10u
meas tran iddl_avg avg i(vddl) from=9u to=10u
let ipd = -(idd_avg + iddl_avg)*1e6
echo "ipd_ua = $&ipd"
.endc
.end
