PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel rtl gmid test signoff pending check clean

all: channel

rtl: build/rtl/cuastim_sequencer.vvp

build/rtl/cuastim_sequencer.vvp: rtl/cuastim_sequencer.sv tools/build_rtl.sh
	bash tools/build_rtl.sh

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

channel: rtl
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending)"
	@cat signoff/pending

check: gmid test signoff pending

clean:
	rm -rf build
