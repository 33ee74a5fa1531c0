# Records run by hand, outside CI

RECORDS_JOBS ?= 3

.PHONY: crossings rshunt contributors

# Run the shortest benches at the crossing corners
crossings: logic
	python3 -m gyrator.crossings crossings --jobs $(RECORDS_JOBS)

# Compare ac500 with and without the rshunt option
rshunt:
	python3 -m gyrator.crossings rshunt --jobs $(RECORDS_JOBS)

# Rank the device groups by their share of the mismatch spread
contributors:
	python3 -m gyrator.contributors --jobs $(RECORDS_JOBS)

.PHONY: thd-sweep plots

# Sweep the 500 kHz tone's amplitude at each corner
thd-sweep: gds
	signoff sim signoff/bpf.toml thd --corner tt,ss_cold,ff_hot --samples 0 \
	  --at vin_pk=0.025,0.05,0.1,0.15,0.2 -j $(RECORDS_JOBS) --out build/records/thd_sweep \
	  || echo "thd-sweep: signoff sim reported a missed row or a failed run; read the lines above"

# Draw the datasheet's curves from the last whole run and the records
plots: layout-png
	python3 -m gyrator.plots
