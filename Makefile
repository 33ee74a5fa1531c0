# comet-gyrator build

TT_BENCHES := tuning ac500 function thd wakeup supply powerdown loops cdba testmode
DEMO_JOBS ?= 8

.PHONY: all setup demo test signoff check clean

all: logic gds logic-flow logic-spice

setup:
	bash .ci/install

demo: setup all
	signoff sim signoff/bpf.toml $(TT_BENCHES) --corner tt --samples 0 -j $(DEMO_JOBS) --out build/demo \
	  | grep -v '^row '
	python3 -m gyrator.results --run build/demo --corners tt

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/gyrator_core.toml
	signoff run signoff/bpf.toml

check: test signoff

clean:
	rm -rf build

include mk/logic.mk
include mk/layout.mk
include mk/records.mk
include mk/model.mk
