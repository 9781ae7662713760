# Mastif build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
export TMPDIR ?= /tmp

BUILD := build
CELLS := bias units pnp_pair scnet ota comparator phases
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
HD_VERILOG := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS := $(BUILD)/layout/units.gds $(BUILD)/layout/pnp_pair.gds
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CTRL := $(BUILD)/ctrl/mastif_ctrl.spice $(BUILD)/ctrl/mastif_ctrl_cosim.spice

.PHONY: all deps netlist ctrl layout logic flow test conversion signoff clean
all: netlist ctrl layout

netlist: $(NETLISTS)

# xschem netlists of the leaf cells
$(BUILD)/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# layouts of the drawn core, from their Magic scripts
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	LAYOUT_DIR=$(BUILD)/layout $(MAGIC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

# picture of the drawn core, committed under doc/
doc/core_layout.png: $(LAYOUTS) tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUTS) $@

# controller: kit cells for the transistor benches, Icarus for co-simulation
ctrl: $(CTRL)

$(BUILD)/ctrl/mastif_ctrl.v: rtl/mastif_ctrl.sv rtl/synth.ys
	@mkdir -p $(BUILD)/ctrl
	sed 's#LIBFILE#$(HD_LIB)#g' rtl/synth.ys > $(BUILD)/ctrl/synth.ys
	yosys -q -l $(BUILD)/ctrl/synth.log -s $(BUILD)/ctrl/synth.ys

$(BUILD)/ctrl/mastif_ctrl.spice: $(BUILD)/ctrl/mastif_ctrl.v tools/verilog_to_spice.py
	python3 tools/verilog_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

$(BUILD)/ctrl/mastif_ctrl_cosim.vvp: rtl/mastif_ctrl.sv benches/cosim/mastif_ctrl_cosim.sv
	@mkdir -p $(BUILD)/ctrl
	$(IVERILOG) -o $@ -s mastif_ctrl_cosim benches/cosim/mastif_ctrl_cosim.sv rtl/mastif_ctrl.sv $(HD_VERILOG)

$(BUILD)/ctrl/mastif_ctrl_cosim.spice: $(BUILD)/ctrl/mastif_ctrl_cosim.vvp tools/cosim_wrapper.py
	python3 tools/cosim_wrapper.py $(abspath $<) $@

# controller testbench in Icarus; prints failures and unknown_outputs
$(BUILD)/logic/tb.vvp: rtl/mastif_ctrl.sv tests/logic/tb_mastif_ctrl.sv
	@mkdir -p $(BUILD)/logic
	$(IVERILOG) -o $@ -s tb_mastif_ctrl rtl/mastif_ctrl.sv tests/logic/tb_mastif_ctrl.sv $(HD_VERILOG)

logic: $(BUILD)/logic/tb.vvp
	@cd $(BUILD)/logic && vvp -n tb.vvp | tee tb.log | grep -v '^VCD'
	@grep -q '^failures = ' $(BUILD)/logic/tb.log && grep -q '^unknown_outputs = ' $(BUILD)/logic/tb.log

# stock OpenROAD flow of the controller, printing its worst slacks and route violations
flow:
	python3 tools/run_flow.py

# Python packages of the model and the tests
deps:
	python3 -m pip install -q -r requirements.txt

# unit tests of the model, the measurements and the build tools, then the controller testbench
test: deps all
	python3 -m pytest -q
	$(MAKE) -s logic

# one conversion of the whole circuit at the typical corner: mu and the temperature it reads
conversion: deps all
	signoff sim signoff/mastif.toml conversion --corner typical
	@grep -E '^(mu_rc|mu_model|temperature_c) = ' $(BUILD)/signoff/mastif.sim.conversion/spec/conversion/typical/command.log

signoff: all
	signoff run signoff/mastif.toml

# crossing corners and mismatch runs, kept out of CI (make -j 2 is forced inside)
SWEEPS := sweeps/crossings.toml
SWEEP_DIR := $(BUILD)/sweeps
CROSSING_CORNERS := fast_hot_1v7 slow_cold_1v9 slow_mos_fast_rc fast_mos_slow_rc fast_cold_1v9
CROSSING_BENCHES := startup stability comparator integrator ratio wakeup
MISMATCH_BENCHES := conversion comparator integrator
MISMATCH_SAMPLES :=
# samples of one mismatch run simulated at once (signoff sim -j)
MISMATCH_JOBS := 1

# The mismatch rows of sweeps/crossings.toml are for the typical corner, so the
# crossings leave them out: ten integrator samples would cost 40 minutes a corner.
CROSSING_SAMPLES_integrator := --samples 0
CROSSING_SAMPLES_comparator := --samples 0

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(SWEEP_DIR)/crossings/$(bench).%.status))
MISMATCH_RUNS := $(MISMATCH_BENCHES:%=$(SWEEP_DIR)/mismatch/%.typical.status)
SWEEP_TABLE := python3 tools/sweep_table.py --config $(SWEEPS) --crossings $(SWEEP_DIR)/crossings \
	--mismatch $(SWEEP_DIR)/mismatch --corners "$(CROSSING_CORNERS)" \
	--crossing-benches "$(CROSSING_BENCHES)" --mismatch-benches "$(MISMATCH_BENCHES)"

bench_of = $(firstword $(subst ., ,$(1)))
corner_of = $(lastword $(subst ., ,$(1)))

# One signoff sim per run folder, on one core (a mismatch run on MISMATCH_JOBS cores). The run is timed, and its exit
# status is kept rather than stopping make, so that every failure reaches the table.
define sweep_run
	@mkdir -p $(@D) && rm -f $@
	@command='$(1)'; commit=$$(git describe --always --dirty --abbrev=12); \
	/usr/bin/time -f '%e %U %S' -o $(@:.status=.time) $$command > $(@:.status=.log) 2>&1; \
	code=$$?; \
	read wall user system < <(tail -1 $(@:.status=.time)); \
	{ echo "command = $$command"; echo "exit = $$code"; echo "wall_s = $$wall"; \
	  echo "cpu_s = $$(echo "$$user $$system" | awk '{print $$1 + $$2}')"; \
	  echo "commit = $$commit"; } > $@; \
	echo "$* exit $$code, $$wall s"
endef

define sweep_check
	@failed=0; for status in $(1); do \
	  if ! grep -qx 'exit = 0' $$status; then \
	    failed=1; echo "FAILED $$(basename $$status .status):"; log=$${status%.status}.log; \
	    grep -m 3 -E 'missed|ERROR|rror' $$log || grep -v '^ *$$' $$log | tail -1; \
	  fi; done; exit $$failed
endef

.PHONY: crossings mismatch sweep-table crossing-runs mismatch-runs FORCE
crossings: deps all
	$(MAKE) -j 2 --no-print-directory crossing-runs
	$(SWEEP_TABLE) --output doc/crossings.rst
	$(call sweep_check,$(CROSSING_RUNS))

mismatch: deps all
	$(MAKE) -j 2 --no-print-directory mismatch-runs
	$(SWEEP_TABLE) --output doc/crossings.rst
	@grep -H '^gain_' $(SWEEP_DIR)/mismatch/integrator.typical/spec/integrator/*/command.log 2>/dev/null || true
	$(call sweep_check,$(MISMATCH_RUNS))

sweep-table:
	$(SWEEP_TABLE) --output doc/crossings.rst

crossing-runs: $(CROSSING_RUNS)
mismatch-runs: $(MISMATCH_RUNS)

$(SWEEP_DIR)/crossings/%.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(SWEEPS) $(call bench_of,$*) --corner $(call corner_of,$*) $(CROSSING_SAMPLES_$(call bench_of,$*)) --out $(SWEEP_DIR)/crossings/$*)

$(SWEEP_DIR)/mismatch/%.status: FORCE
	$(call sweep_run,signoff sim -j $(MISMATCH_JOBS) $(SWEEPS) $(call bench_of,$*) --corner $(call corner_of,$*) $(if $(MISMATCH_SAMPLES),--samples $(MISMATCH_SAMPLES)) --out $(SWEEP_DIR)/mismatch/$*)

# accuracy over 30 mismatch samples at each corner, kept out of CI because a run takes about three
# CPU-minutes; the corners run one after another, ACCURACY_JOBS samples at a time
ACCURACY := sweeps/accuracy.toml
ACCURACY_CORNERS := typical slow_cold fast_hot
ACCURACY_JOBS := 4
ACCURACY_RUNS := $(ACCURACY_CORNERS:%=$(SWEEP_DIR)/accuracy/accuracy.%.status)

.PHONY: accuracy accuracy-runs readout
accuracy: deps all
	$(MAKE) --no-print-directory accuracy-runs
	$(call sweep_check,$(ACCURACY_RUNS))

accuracy-runs: $(ACCURACY_RUNS)

$(SWEEP_DIR)/accuracy/%.status: FORCE
	$(call sweep_run,signoff sim -j $(ACCURACY_JOBS) $(ACCURACY) $(call bench_of,$*) --corner $(call corner_of,$*) --out $(SWEEP_DIR)/accuracy/$*)

# the fixed read-out polynomial, from the nominal part at the typical corner
NOMINAL_PART := $(SWEEP_DIR)/nominal/spec/accuracy/typical/part.json
readout: deps all
	signoff sim -j 1 $(ACCURACY) accuracy --corner typical --samples 0 --out $(SWEEP_DIR)/nominal
	python3 tools/readout_line.py --part $(NOMINAL_PART)

# error budget of the inaccuracy row, in the model, from the parts that make accuracy stored
.PHONY: error-budget
error-budget:
	python3 tools/error_budget.py $(ACCURACY_CORNERS:%=$(SWEEP_DIR)/accuracy/accuracy.%) -j 3 \
	  --spread-scale 0.5 0.7 $(if $(wildcard $(NOMINAL_PART)),--nominal $(NOMINAL_PART))

# behavioural model of the macro in Icarus, first counts against the Python model
BEHAVIOURAL_SOURCES := model/verilog/mastif.sv rtl/mastif_ctrl.sv tests/logic/tb_mastif.sv

.PHONY: behavioural behavioural-table
$(BUILD)/behavioural/tb.vvp: $(BEHAVIOURAL_SOURCES) model/verilog/mastif_figures.svh
	@mkdir -p $(BUILD)/behavioural
	$(IVERILOG) -I model/verilog -o $@ -s tb_mastif $(BEHAVIOURAL_SOURCES) $(HD_VERILOG)

behavioural: deps $(BUILD)/behavioural/tb.vvp
	cd $(BUILD)/behavioural && vvp -n tb.vvp > tb.log
	python3 tools/behavioural_check.py --log $(BUILD)/behavioural/tb.log

# the model's VBE, dVBE and integrator figures, from the nominal part at typical
behavioural-table: deps all
	signoff sim -j 1 $(ACCURACY) accuracy --corner typical --samples 0 --out $(SWEEP_DIR)/nominal
	python3 tools/behavioural_table.py --part $(NOMINAL_PART)

# power and wakeup at typical with the step bound of CI and one ten times smaller
REFINE := sweeps/refine.toml
REFINE_RUNS := $(foreach bench,power wakeup,$(foreach step,5n 0.5n,$(SWEEP_DIR)/refine/$(bench).$(step).status))

.PHONY: refine refine-runs
refine: deps all
	$(MAKE) -j 4 --no-print-directory refine-runs
	@grep -h -E '^(power|wakeup) typical' $(REFINE_RUNS:.status=.log)
	$(call sweep_check,$(REFINE_RUNS))

refine-runs: $(REFINE_RUNS)

$(SWEEP_DIR)/refine/%.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(REFINE) $(firstword $(subst ., ,$*)) --corner typical --at tmax=$(patsubst $(firstword $(subst ., ,$*)).%,%,$*) --out $(SWEEP_DIR)/refine/$*)

# supply run with the integrator fitted at 1.7 and 1.9 V too, at the three corners side by side
SUPPLY := sweeps/supply.toml
SUPPLY_RUNS := $(ACCURACY_CORNERS:%=$(SWEEP_DIR)/supply/supply_integrator.%.status)

.PHONY: supply-integrator supply-integrator-runs
supply-integrator: deps all
	$(MAKE) -j 3 --no-print-directory supply-integrator-runs
	@grep -h -E '^supply_integrator ' $(SUPPLY_RUNS:.status=.log)
	$(call sweep_check,$(SUPPLY_RUNS))

supply-integrator-runs: $(SUPPLY_RUNS)

$(SWEEP_DIR)/supply/%.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(SUPPLY) $(call bench_of,$*) --corner $(call corner_of,$*) --out $(SWEEP_DIR)/supply/$*)

# supply current converting (power bench) and in standby at the three corners, two runs side by side
CURRENT := sweeps/current.toml
CURRENT_BENCHES := power standby
CURRENT_RUNS := $(foreach bench,$(CURRENT_BENCHES),$(ACCURACY_CORNERS:%=$(SWEEP_DIR)/current/$(bench).%.status))
CURRENT_TABLE := python3 tools/current_table.py --config $(CURRENT) --runs $(SWEEP_DIR)/current \
	--benches "$(CURRENT_BENCHES)" --corners "$(ACCURACY_CORNERS)" --output doc/current_table.rst

.PHONY: current current-runs current-table
current: deps all
	$(MAKE) -j 2 --no-print-directory current-runs
	$(CURRENT_TABLE)
	$(call sweep_check,$(CURRENT_RUNS))

current-table:
	$(CURRENT_TABLE)

current-runs: $(CURRENT_RUNS)

$(SWEEP_DIR)/current/%.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(CURRENT) $(call bench_of,$*) --corner $(call corner_of,$*) --out $(SWEEP_DIR)/current/$*)


# clock range and stopped clock at the three corners, two runs at a time
CLOCK := sweeps/clock.toml
# the coarse runs at typical and slow_cold only, the closer ones and the stops at every corner
CLOCK_FINE := $(foreach bench,clock_duty_fine clock_frequency_fine,$(ACCURACY_CORNERS:%=$(bench).%))
CLOCK_RUNS := $(patsubst %,$(SWEEP_DIR)/clock/%.status,clock_duty.typical clock_duty.slow_cold \
	clock_frequency.typical $(CLOCK_FINE) $(ACCURACY_CORNERS:%=clock_stop.%))

.PHONY: clock clock-runs
clock: deps all
	$(MAKE) -j 2 --no-print-directory clock-runs
	python3 tools/clock_table.py $(patsubst %.status,%/spec/*/*/command.log,$(filter-out $(SWEEP_DIR)/clock/clock_stop%,$(CLOCK_RUNS)))
	@grep -h -E '^(drift|longest)_' $(SWEEP_DIR)/clock/clock_stop.*/spec/*/*/command.log
	$(call sweep_check,$(CLOCK_RUNS))

clock-runs: $(CLOCK_RUNS)

$(SWEEP_DIR)/clock/%.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(CLOCK) $(call bench_of,$*) --corner $(call corner_of,$*) --out $(SWEEP_DIR)/clock/$*)

# production trim in the model, from each corner's front end and cycle noise
TRIM := sweeps/trim.toml
TRIM_RUNS := $(ACCURACY_CORNERS:%=$(SWEEP_DIR)/trim/trim.%.status)

.PHONY: trim trim-runs
trim: deps all
	$(MAKE) -j 2 --no-print-directory trim-runs
	@grep -h -E '^(conversions_for_99_pct|right_code_n|tester_p0p1)' $(TRIM_RUNS:%.status=%/spec/trim/*/command.log)
	$(call sweep_check,$(TRIM_RUNS))

trim-runs: $(TRIM_RUNS)

$(SWEEP_DIR)/trim/%.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(TRIM) $(call bench_of,$*) --corner $(call corner_of,$*) --out $(SWEEP_DIR)/trim/$*)

# trim codes of the mismatch samples at the three corners and the crossed resistor corners, front end alone
TRIM_RANGE := sweeps/trim_range.toml
TRIM_RANGE_CORNERS := $(ACCURACY_CORNERS) slow_mos_fast_rc fast_mos_slow_rc
TRIM_RANGE_JOBS := 4
TRIM_RANGE_RUNS := $(TRIM_RANGE_CORNERS:%=$(SWEEP_DIR)/trim_range/trim_range.%.status) \
	$(SWEEP_DIR)/trim_range/nominal.typical.status

.PHONY: trim-range trim-range-runs
trim-range: deps all
	$(MAKE) --no-print-directory trim-range-runs
	$(call sweep_check,$(TRIM_RANGE_RUNS))
	python3 tools/trim_range_table.py --nominal $(SWEEP_DIR)/trim_range/nominal.typical/spec/trim_range/typical/command.log \
	  $(TRIM_RANGE_CORNERS:%=$(SWEEP_DIR)/trim_range/trim_range.%)

trim-range-runs: $(TRIM_RANGE_RUNS)

$(SWEEP_DIR)/trim_range/trim_range.%.status: FORCE
	$(call sweep_run,signoff sim -j $(TRIM_RANGE_JOBS) $(TRIM_RANGE) trim_range --corner $* --samples 30 --out $(SWEEP_DIR)/trim_range/trim_range.$*)

$(SWEEP_DIR)/trim_range/nominal.typical.status: FORCE
	$(call sweep_run,signoff sim -j 1 $(TRIM_RANGE) trim_range --corner typical --samples 0 --out $(SWEEP_DIR)/trim_range/nominal.typical)

# the table of rows in the datasheet and in the README, from a signoff run of signoff/mastif.toml and make accuracy
SIGNOFF_VALUES := $(BUILD)/signoff/mastif/spec/values.csv
SIGNOFF_RUN := signoff run signoff/mastif.toml
.PHONY: datasheet-table
datasheet-table:
	python3 tools/datasheet_table.py --config $(ACCURACY) --output doc/datasheet_table.rst --readme README.md \
	  --run "$(SIGNOFF_RUN)=$(SIGNOFF_VALUES)" \
	  $(foreach corner,$(ACCURACY_CORNERS),--run "make accuracy=$(SWEEP_DIR)/accuracy/accuracy.$(corner)/spec/values.csv")

FORCE:

clean:
	rm -rf $(BUILD)

# breakpoints through the p1 edges (42 to 84 ns after gck rises and 520 to 532 ns from fast_hot
# to slow_cold in a run of the phase generator, with margin for the crossing corners); the file is
# committed with its generator
benches/edge_steps.spice: tools/edge_steps.py
	python3 tools/edge_steps.py $@ --spacing 0.5n 35:100 512:545

# breakpoints through the comparator bench's strobe (5 to 12 ns after the clock edge at the
# sign-off corners) and its regeneration; committed with its generator
benches/strobe_steps.spice: tools/edge_steps.py
	python3 tools/edge_steps.py $@ --spacing 0.02n 3:30
