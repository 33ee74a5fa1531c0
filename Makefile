# comet-gyrator build

TT_BENCHES := tuning ac500 function thd wakeup supply powerdown loops cdba testmode

.PHONY: all setup demo test signoff check clean

all: logic gds

setup:
	bash .ci/install

demo: setup all
	@for bench in $(TT_BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/bpf.toml $$bench --corner tt --samples 0 | grep -v '^row ' || exit 1; \
	done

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
