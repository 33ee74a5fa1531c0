* Frequency counter co-simulation
.subckt fcount_a clk rst_n en test osc code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddl vss

* Slice inputs at VDDL/2
* in_low equals in_high, so a slow edge never reaches the counter as an unknown
* state that it could count twice. The vddl node is not used, because bridge
* levels are parameters, and the corner's vddl parameter sets them.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(test vss) %vd(osc vss)]
+ [dclk drst_n den dtest dosc] fcount_in
.model fcount_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* Run rtl/fcount.sv in Icarus
* Icarus presents the ports in declaration order with each bus MSB first:
* inputs [clk rst_n en test osc], outputs [code9 ... code0 valid].
* signoff replaces $ROOT only in decks and the files that they include, so this
* cell must be included by the deck and not listed among the library cells.
adut [dclk drst_n den dtest dosc]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid] fcount_rtl
.model fcount_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fcount.vvp"]

* Drive outputs to 0 and VDDL
abridge_out [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dvalid]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss) %vd(valid vss)] fcount_out
.model fcount_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
.ends fcount_a
