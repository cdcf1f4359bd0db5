SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/sch/%.spice)
DRAWN_LEAVES := dac_unit tgate ota_fc cmfb_sc
NETLISTS += $(DRAWN_LEAVES:%=build/sch/%_drawn.spice)
JOBS ?= $(shell nproc)
# signoff starts the nine modulator runs, the longest, after everything else of gemsig.toml, so one
# job more than the cores lets all nine run together instead of leaving the ninth to run alone
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

CORNER ?= tt
VDD ?= 1.8
T ?= 27
VIN ?= 0
SEEDS ?= 10
CYCLES ?= 20
CORNERS := tt ss ff
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXT_POINTS := tt:27 ss:-40 ff:85

.PHONY: all netlists tools layout ext sch profile cal test unit signoff crossed

all: netlists cosim layout

tools:
	@for tool in xschem ngspice iverilog vvp signoff magic netgen $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(XSCHEMRC)" || { echo "missing xschemrc under PDK_ROOT ($(XSCHEMRC))" >&2; exit 1; }

netlists: $(NETLISTS)

# several xschem runs at once need their own undo store
build/sch/%.spice: cells/%.sch | tools
	@mkdir -p build/sch $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*, see build/sch/$*.log" >&2; rm -f $@; exit 1; }

# integ1 is drawn, so its leaves lose their estimated wire loads (the ideal capacitors);
# the copies keep every device and take the suffix _drawn
build/sch/%_drawn.spice: build/sch/%.spice
	sed -e '/^C[0-9]/d' -e 's/^\.subckt $* /.subckt $*_drawn /' $< >$@
	@grep -q '^\.subckt $*_drawn ' $@ || { echo "no subcircuit $*_drawn in $@" >&2; rm -f $@; exit 1; }

include rtl/rtl.mk

layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/integ1.tcl </dev/null >build/layout/draw.log 2>&1 || { tail -20 build/layout/draw.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see build/layout/draw.log" >&2; exit 1; }

# drc and lvs with magic and netgen, then the ota and settle benches on the extracted integ1
ext: netlists layout
	@mkdir -p build/ext
	$(MAGIC) layout/check.tcl </dev/null >build/ext/check.log 2>&1 || { tail -20 build/ext/check.log >&2; exit 1; }
	@grep '^drc_errors = ' build/ext/check.log
	@grep -q '^drc_errors = 0$$' build/ext/check.log || { echo "integ1 fails drc, see build/ext/check.log" >&2; exit 1; }
	cat $(DRAWN_LEAVES:%=build/sch/%_drawn.spice) spice/integ1.spice >build/ext/schematic.spice
	cd build/ext && netgen -batch lvs "integ1.spice integ1_flat" "schematic.spice integ1" ../../layout/netgen_setup.tcl lvs.out >netgen.log 2>&1
	@grep -q 'Circuits match uniquely' build/ext/lvs.out || { echo "integ1 fails lvs, see build/ext/lvs.out" >&2; exit 1; }
	@echo "lvs = match"
	signoff extract signoff/integ1.toml integ1
	@TIMEFORMAT='cpu time %U s (user) + %S s (system)'; \
	for point in $(EXT_POINTS); do corner=$${point%%:*}; temp=$${point##*:}; \
	  time signoff sim signoff/gemsig.toml ota --corner $$corner --at temp=$$temp --out build/ext/ota-$$corner || exit 1; \
	  time signoff sim signoff/integ1.toml settle --corner $$corner --at temp=$$temp --out build/ext/settle-$$corner || exit 1; \
	done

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

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs whole; integ1's short run goes beside the long one, because the long
# one leaves cores idle at its end, and its report follows; the first failure sets the exit code
signoff: all
	@rm -f build/integ1.signoff.log build/integ1.signoff.status; \
	( signoff run signoff/integ1.toml -j 2 >build/integ1.signoff.log 2>&1; echo $$? >build/integ1.signoff.status ) & \
	echo "signoff run signoff/gemsig.toml"; signoff run signoff/gemsig.toml -j $(SIGNOFF_JOBS); status=$$?; wait; \
	echo "signoff run signoff/integ1.toml"; cat build/integ1.signoff.log; \
	test "$$(cat build/integ1.signoff.status 2>/dev/null)" = 0 || status=1; \
	test "$(sort $(CONFIGS))" = "signoff/gemsig.toml signoff/integ1.toml" || { echo "signoff/ holds a configuration that make signoff does not run" >&2; status=1; }; \
	exit $$status

# crossed corners of the short benches, outside CI
CROSSED := ss_hv:-40 ff_lv:85 ss_lowrc:-40 ss_lowrc:85 ff_highrc:-40 ff_highrc:85
CROSSED_BENCHES ?= ota settle trim

crossed: all
	@for point in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $${point%%:*} --at temp=$${point##*:} \
	    --out build/crossed/$$bench-$${point%%:*}-$${point##*:} | grep -E "^$$bench " || exit 1; done; done

test: all unit logic signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
