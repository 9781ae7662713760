# Mastif build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := bias units pnp_pair scnet ota comparator phases
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

# xschem netlists of the leaf cells
$(BUILD)/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
