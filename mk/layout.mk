# Gyrator core layout

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/gds/gyrator_core.gds
CORE_PNG := doc/gyrator_core_layout.png
CORE_SPICE := circuits/gyrator_core.spice circuits/mrc.spice circuits/cdba.spice circuits/wbuf.spice

.PHONY: gds layout-png

gds: $(CORE_GDS)

# Magic returns 0 even when the script stops early, so check that the GDS was written
$(CORE_GDS): layout/gyrator_core.tcl $(CORE_SPICE)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -f $@

layout-png: $(CORE_PNG)

$(CORE_PNG): $(CORE_GDS) layout/plot.py
	python3 layout/plot.py $< $@
