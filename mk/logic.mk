# Counter RTL for co-simulation, and its layout

LOGIC_BUILD := build/logic

.PHONY: logic logic-flow logic-spice
logic: $(LOGIC_BUILD)/fcount.vvp

$(LOGIC_BUILD)/fcount.vvp: rtl/fcount.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s fcount -o $@ $<

# Counter through the OpenROAD flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_BUILD := build/flow
FLOW_WORK := $(abspath $(FLOW_BUILD))
FLOW_REPORT := $(FLOW_BUILD)/reports/6_corners.rpt
FLOW_NETLIST := $(FLOW_BUILD)/results/6_final.v

logic-flow: $(FLOW_REPORT)

# Run every stage afresh, since the flow does not track its settings
$(FLOW_REPORT) $(FLOW_NETLIST) &: rtl/fcount.sv $(wildcard flow/*)
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	cd $(FLOW_BUILD) && $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(abspath flow/config.mk) NUM_CORES=$(FLOW_CORES) WORK_HOME=$(FLOW_WORK) \
	  RESULTS_DIR=$(FLOW_WORK)/results LOG_DIR=$(FLOW_WORK)/logs \
	  REPORTS_DIR=$(FLOW_WORK)/reports OBJECTS_DIR=$(FLOW_WORK)/objects
	test -f $(FLOW_REPORT) && test -f $(FLOW_NETLIST)

# Routed counter at transistor level, for the power-down bench
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
COUNTER_SPICE := $(LOGIC_BUILD)/fcount.spice

logic-spice: $(COUNTER_SPICE)

$(COUNTER_SPICE): $(FLOW_NETLIST) gyrator/routed_spice.py
	python3 -m gyrator.routed_spice $< $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL)/lef/sg13g2_stdcell.lef $@ --ports "clk rst_n en test osc code valid"
