SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/sch/%.spice)
JOBS ?= $(shell nproc)

CORNER ?= tt
VDD ?= 1.8
T ?= 27
VIN ?= 0
SEEDS ?= 10
CYCLES ?= 20
CORNERS := tt ss ff

.PHONY: all netlists tools sch profile cal test unit signoff

all: netlists cosim

tools:
	@for tool in xschem ngspice iverilog vvp signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(XSCHEMRC)" || { echo "missing xschemrc under PDK_ROOT ($(XSCHEMRC))" >&2; exit 1; }

netlists: $(NETLISTS)

# several xschem runs at once need their own undo store
build/sch/%.spice: cells/%.sch | tools
	@mkdir -p build/sch $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*, see build/sch/$*.log" >&2; rm -f $@; exit 1; }

include rtl/rtl.mk

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER '$(CORNER)', use one of: $(CORNERS)" >&2; exit 1;; esac

sch: check-corner all
	signoff sim signoff/gemsig.toml modulator --corner $(CORNER) --at vdd=$(VDD) --at temp=$(T) --at vin_fs=$(VIN) --out build/sch-run

# cost of the first CYCLES clock cycles of the modulator run
profile: check-corner all
	signoff sim signoff/gemsig.toml modulator --corner $(CORNER) --at vin_fs=$(VIN) --at cycles=$(CYCLES) --out build/profile-run

cal: all
	@for corner in $(CORNERS); do \
	  signoff sim signoff/gemsig.toml cal --corner $$corner --samples $(SEEDS) -j $(JOBS) --out build/cal-run/$$corner || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/gemsig.toml -j $(JOBS)

test: all unit logic signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
