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

.PHONY: all deps netlist ctrl layout logic test conversion signoff clean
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

clean:
	rm -rf $(BUILD)
