* counter in co-simulation, for decks with a single analysis, since Icarus runs once a process;
* included and not listed as a cell, so that signoff rewrites $ROOT in it
.include ../../circuits/fcount_a.spice
XF clk rst_n enl testl osc code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vddl 0 fcount_a
