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
