# Counter RTL for co-simulation

LOGIC_BUILD := build/logic

.PHONY: logic
logic: $(LOGIC_BUILD)/fcount.vvp

$(LOGIC_BUILD)/fcount.vvp: rtl/fcount.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s fcount -o $@ $<
