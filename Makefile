SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/sch/%.spice)

.PHONY: all netlists tools

all: netlists

tools:
	@for tool in xschem ngspice iverilog signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(XSCHEMRC)" || { echo "missing xschemrc under PDK_ROOT ($(XSCHEMRC))" >&2; exit 1; }

netlists: $(NETLISTS)

# several xschem runs at once need their own undo store
build/sch/%.spice: cells/%.sch | tools
	@mkdir -p build/sch $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*, see build/sch/$*.log" >&2; rm -f $@; exit 1; }
