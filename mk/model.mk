# Model records run by hand, outside CI

.PHONY: model-record

# Compare the model's 64-point tuning curve with the whole filter at 8 VB points, at each corner
model-record: gds
	python3 -m model.record --jobs $(RECORDS_JOBS)
