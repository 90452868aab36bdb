# every Python step, and signoff's post commands, run in a virtual environment of pinned packages
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv channel rtl model gmid layout lef plots test signoff pending check crossings sweep mismatch-step bench-step low-codes rc train balance-train gain-sweep load-range clean

all: channel

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/cuastim_sequencer.vvp

build/rtl/cuastim_sequencer.vvp: rtl/cuastim_sequencer.sv tools/build_rtl.sh
	bash tools/build_rtl.sh

model: build/model/cuastim_channel.osdi

build/model/cuastim_channel.osdi: model/cuastim_channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

gmid: venv
	$(PYTHON) tools/gmid.py --out build/gmid

layout: venv
	$(PYTHON) tools/layout_core.py
	$(PYTHON) tools/layout_dac.py
	$(PYTHON) tools/layout_regulator.py
	$(PYTHON) tools/layout_level_shifter.py
	$(PYTHON) tools/layout_residual.py
	$(PYTHON) tools/layout_channel.py

MAGIC_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech

lef: layout
	@mkdir -p build/lef
	rm -f build/lef/cuastim_channel.lef
	magic -dnull -noconsole -T $(MAGIC_TECH) tools/lef.tcl > build/lef/magic.log 2>&1
	@test -s build/lef/cuastim_channel.lef || { cat build/lef/magic.log; exit 1; }

plots: layout
	$(PYTHON) tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py --cell cuastim_channel --out doc/plots/channel_layout.png

channel: rtl layout
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt

test: venv model
	$(PYTHON) -m pytest -q tests

signoff: venv rtl layout lef model
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending)"
	@cat signoff/pending

check: gmid test signoff pending

clean:
	rm -rf build

# Records outside CI, each run logged under build/ and summarised under runs/.
# A run that fails is recorded as it ended.

JOBS ?= 8

# $(call logged,COMMAND): the command and all it prints, in the target's log
define logged
@mkdir -p $(dir $@)
@echo "$$ $(1)" > $@
@$(1) >> $@ 2>&1 || true
endef

CROSSING_CORNERS := x_ss_cold x_ff_hot_low x_ss_plow_low x_ss_plow_high x_ff_phigh_low x_ff_phigh_high
CROSSING_BENCHES := core sinkdc stability startup settle load linearity residual
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log))

# the comparator's input pairs lose headroom hot with passives high, so it runs at ss there too
RESIDUAL_CORNERS := x_ss_hot_phigh_low x_ss_hot_phigh_high
CROSSING_LOGS += $(foreach corner,$(RESIDUAL_CORNERS),build/crossings/$(corner).residual.log)

crossings: rtl layout
	rm -rf build/crossings
	$(MAKE) -j$(JOBS) $(CROSSING_LOGS)
	$(PYTHON) tools/record_runs.py --title "Crossings" --target crossings $(CROSSING_LOGS) > runs/crossings.md

build/crossings/%.core.log:
	$(call logged,$(SIGNOFF) sim crossings/core.toml core --corner $* --out build/crossings/$*.core)

# the residual bench's own 2 mV/us over +-200 mV, because at ff hot with passives high the
# trips lie beyond its +-40 mV ramp
CROSSING_AT_residual := --at swing=200m --at tramp=200u

build/crossings/%.log:
	$(call logged,$(SIGNOFF) sim crossings/channel.toml $(subst .,,$(suffix $*)) --corner $(basename $*) --samples 0 $(CROSSING_AT_$(subst .,,$(suffix $*))) --out build/crossings/$*)

SWEEP_CORNERS := tt slow_cold fast_hot
SWEEP_LOADS := 0,250,500,750,1000,1250,1500,1750,2000,2250,2500,2750,3000,3250,3500,3750,4000,4250,4500,4750,5000,5250,5500,5750,6000,6250,6500,6750,7000
SWEEP_LOGS := $(foreach corner,$(SWEEP_CORNERS),build/sweep/$(corner).log)

sweep: layout
	rm -rf build/sweep
	$(MAKE) $(SWEEP_LOGS)
	$(PYTHON) tools/record_runs.py --title "Phase mismatch over load" --target sweep $(SWEEP_LOGS) > runs/mismatch_sweep.md

build/sweep/%.log:
	$(call logged,$(SIGNOFF) sim signoff/channel.toml mismatch --corner $* --at rl=$(SWEEP_LOADS) -j $(JOBS) --out build/sweep/$*)

STEP_LOADS := 0,2500,7000
STEP_LOGS := $(foreach step,20n 100n 200n 500n,build/step/$(step).log)

mismatch-step: layout
	rm -rf build/step
	$(MAKE) $(STEP_LOGS)
	$(PYTHON) tools/record_runs.py --title "Mismatch bench time step" --target mismatch-step $(STEP_LOGS) > runs/mismatch_step.md

build/step/%.log:
	$(call logged,$(SIGNOFF) sim signoff/channel.toml mismatch --corner tt --at rl=$(STEP_LOADS) --at tstep=$* -j $(JOBS) --out build/step/$*)

# the time step of the long benches, each at tt alone on the machine, with its
# run time; the mismatch bench at the loads of the step record above
BENCH_STEP_LOGS := $(foreach bench,load linearity model,$(foreach step,20n 100n,build/bench_step/$(bench).$(step).log)) \
	$(foreach bench,channel standby wake,$(foreach step,50n 100n,build/bench_step/$(bench).$(step).log)) \
	$(foreach step,100n 250n 500n,build/bench_step/mismatch.$(step).log)

TIMED := /usr/bin/time -f 'wall %e s, cpu %U s'

bench-step: rtl layout model
	rm -rf build/bench_step
	$(MAKE) $(BENCH_STEP_LOGS)
	$(PYTHON) tools/record_runs.py --title "Bench time steps" --target bench-step $(BENCH_STEP_LOGS) > runs/bench_step.md

build/bench_step/mismatch.%.log:
	$(call logged,$(TIMED) $(SIGNOFF) sim signoff/channel.toml mismatch --corner tt --at rl=$(STEP_LOADS) --at tstep=$* -j $(JOBS) --out build/bench_step/mismatch.$*)

build/bench_step/%.log:
	$(call logged,$(TIMED) $(SIGNOFF) sim signoff/channel.toml $(basename $*) --corner tt --at tstep=$(subst .,,$(suffix $*)) --out build/bench_step/$*)

LOW_CODES := 1,2,3,31
LOW_CODE_LOGS := $(foreach corner,tt slow_cold fast_hot,build/low_codes/$(corner).log)

low-codes: rtl layout
	rm -rf build/low_codes
	$(MAKE) $(LOW_CODE_LOGS)
	$(PYTHON) tools/record_runs.py --title "Charge per phase at low codes" --target low-codes $(LOW_CODE_LOGS) > runs/low_codes.md

build/low_codes/%.log:
	$(call logged,$(SIGNOFF) sim crossings/channel.toml lowcode --corner $* --at code=$(LOW_CODES) --samples 0 -j $(JOBS) --out build/low_codes/$*)

# the core extracted with resistance (rc/): core_current at every corner, the channel's pulse at
# tt, and the load bench at slow_cold, where the sink has the least headroom at 7 kOhm.
# Each log is build/rc/CONFIG.BENCH.CORNER.log
RC_LOGS := $(foreach corner,tt slow_cold fast_hot,build/rc/core.core.$(corner).log) \
	build/rc/channel.channel.tt.log build/rc/channel.load.slow_cold.log

rc: rtl layout
	rm -rf build/rc
	$(MAKE) -j$(JOBS) $(RC_LOGS)
	$(PYTHON) tools/record_runs.py --title "Core extracted with resistance" --target rc $(RC_LOGS) > runs/rc.md

build/rc/%.log:
	$(call logged,$(SIGNOFF) sim rc/$(word 1,$(subst ., ,$*)).toml $(word 2,$(subst ., ,$*)) \
		--corner $(word 3,$(subst ., ,$*)) --samples 0 --out build/rc/$*)

# 1000 pulses on the model, with its parameters and the mismatch row's worst at tt from this run
TRAIN_PULSES := 1000

train: rtl layout model
	rm -rf build/train
	$(SIGNOFF) sim signoff/channel.toml model --corner tt --out build/train/model
	$(SIGNOFF) sim signoff/channel.toml mismatch --corner tt -j $(JOBS) --out build/train/mismatch
	$(PYTHON) tools/pulse_train.py build/train/model/spec/model/tt build/train/mismatch/spec/values.csv \
		--out build/train/run --pulses $(TRAIN_PULSES) --plot doc/plots/residual.png > build/train/record.md
	cp build/train/record.md runs/pulse_train.md

# the residual monitor on the model: a 100 kOhm series resistance in each BALEN switch, a
# 400 us period, +-1.5 % imbalance, each with balance_en low and high (about 6 minutes)
balance-train: rtl layout model
	rm -rf build/balance
	$(SIGNOFF) sim signoff/channel.toml model --corner tt --out build/balance/model
	$(PYTHON) tools/pulse_train.py build/balance/model/spec/model/tt --balance \
		--out build/balance --plot doc/plots/balance.png > build/balance/record.md
	cp build/balance/record.md runs/balance_train.md

# The error mirror's gain on identical mismatch draws (gain/channel.toml, tools/gain_sweep.py),
# on three cores. Each variant holds five NM2 units and ties off those that its gain leaves
# out, so that every device keeps its draw. The first seeds also run a copy of the mismatch
# deck that prints every drawn parameter, compared between the variants (about 25 minutes).
GAIN_VARIANTS := 0.50 0.75 1.00 1.25
GAIN_SAMPLES := 300
GAIN_JOBS := 3
GAIN_SWEEP_LOGS := $(foreach variant,$(GAIN_VARIANTS),build/gain/sweep_$(variant).log)
GAIN_DRAWS_LOGS := $(foreach variant,$(GAIN_VARIANTS) 1.00_in_place,build/gain/draws_$(variant).log)

gain-sweep: venv
	rm -rf build/gain
	$(MAKE) -j1 build/gain/netlists.log
	$(MAKE) -j1 $(GAIN_SWEEP_LOGS) $(GAIN_DRAWS_LOGS)
	$(MAKE) -j1 build/gain/spread.log build/gain/draws.log
	$(PYTHON) tools/record_runs.py --title "Error mirror gain" --target gain-sweep build/gain/netlists.log \
		$(GAIN_SWEEP_LOGS) build/gain/spread.log $(GAIN_DRAWS_LOGS) build/gain/draws.log > runs/gain_sweep.md

build/gain/netlists.log:
	$(call logged,$(PYTHON) tools/gain_sweep.py variants build/gain/netlists)

build/gain/sweep_%.log:
	$(call logged,$(TIMED) $(SIGNOFF) sim gain/channel.toml mismatch -D variant=$* --corner slow_cold \
		--at rl=1000 --samples $(GAIN_SAMPLES) -j $(GAIN_JOBS) --out build/gain/sweep_$*)

build/gain/draws_%.log:
	$(call logged,$(SIGNOFF) sim gain/channel.toml draws -D variant=$* --corner slow_cold \
		--at rl=1000 --samples 3 -j $(GAIN_JOBS) --out build/gain/draws_$*)

build/gain/spread.log:
	$(call logged,$(PYTHON) tools/gain_sweep.py spread $(GAIN_SWEEP_LOGS))

build/gain/draws.log:
	$(call logged,$(PYTHON) tools/gain_sweep.py draws build/gain $(GAIN_SWEEP_LOGS))

# full scale from 0 to 15 kOhm at 4.5 and 5 V for each gain, no mismatch, and the product's
# own load bench at tt against the variant of its gain (about 11 minutes)
LOAD_RANGE_LOGS := $(foreach variant,$(GAIN_VARIANTS),build/load_range/$(variant).log)
LOAD_RANGE_CORNERS := tt,slow_cold
LOAD_RANGE_SUPPLIES := 4.5,5.0

load-range: venv
	rm -rf build/load_range build/gain/netlists build/gain/netlists.log
	$(MAKE) -j1 build/gain/netlists.log
	$(MAKE) -j1 $(LOAD_RANGE_LOGS) build/load_range/product.log
	$(MAKE) -j1 build/load_range/ranges.log build/load_range/inert.log
	$(PYTHON) tools/record_runs.py --title "Load range against the error mirror gain" --target load-range \
		build/gain/netlists.log $(LOAD_RANGE_LOGS) build/load_range/ranges.log build/load_range/product.log \
		build/load_range/inert.log > runs/load_range.md

build/load_range/product.log:
	$(call logged,$(TIMED) $(SIGNOFF) sim signoff/channel.toml load --corner tt --schematic --out build/load_range/product)

build/load_range/ranges.log:
	$(call logged,$(PYTHON) tools/gain_sweep.py ranges $(LOAD_RANGE_LOGS))

build/load_range/inert.log:
	$(call logged,$(PYTHON) tools/gain_sweep.py waves build/load_range/product/spec/load/tt \
		build/load_range/0.75/spec/range/tt_vdd_5.0)

build/load_range/%.log:
	$(call logged,$(TIMED) $(SIGNOFF) sim gain/channel.toml range -D variant=$* --corner $(LOAD_RANGE_CORNERS) \
		--at vdd=$(LOAD_RANGE_SUPPLIES) -j $(GAIN_JOBS) --out build/load_range/$*)
