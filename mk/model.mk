# Model records run by hand, outside CI

.PHONY: model-record

# Compare the model's 64-point tuning curve, noise and THD with the whole filter, at each corner
model-record: gds
	python3 -m model.record --jobs $(RECORDS_JOBS)
