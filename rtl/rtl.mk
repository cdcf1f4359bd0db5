IVERILOG ?= iverilog
VVP ?= vvp
SIGNOFF ?= signoff
SEEDS ?= 10
CAL_CORNERS ?= tt ss ff
CAL_JOBS ?= 2

CTRL_RTL := rtl/gemsig_ctrl.sv
COSIM_RTL := rtl/gemsig_ctrl_cosim.sv $(CTRL_RTL)
CAL_BENCH_SV := benches/cal_probe.sv $(COSIM_RTL)

.PHONY: cosim logic cal-run

# ngspice lowers the case of d_cosim's sim_args, so these paths stay in lower case
cosim: build/cosim/gemsig_ctrl.vvp build/cosim/cal_bench.vvp

build/cosim/gemsig_ctrl.vvp: $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gemsig_ctrl_cosim -o $@ $(COSIM_RTL)

build/cosim/cal_bench.vvp: $(CAL_BENCH_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_bench_cosim -o $@ $(CAL_BENCH_SV)

build/logic/bench.vvp: $(CTRL_RTL) tests/logic/gemsig_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gemsig_ctrl_tb -o $@ $^

build/logic/reset.vvp: $(CTRL_RTL) tests/logic/gemsig_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gemsig_ctrl_reset_tb -o $@ $^

logic: build/logic/bench.vvp build/logic/reset.vvp
	$(VVP) -n build/logic/bench.vvp
	$(VVP) -n build/logic/reset.vvp

# offsets before and after trim, one line per corner and seed
cal-run: cosim
	@mkdir -p build/cal
	@for corner in $(CAL_CORNERS); do \
	  $(SIGNOFF) sim signoff/gemsig.toml cal --corner $$corner --samples $(SEEDS) -j $(CAL_JOBS) \
	    --out build/cal/$$corner >build/cal/$$corner.log 2>&1; \
	  for run in build/cal/$$corner/spec/cal/*/; do \
	    line=$$(grep -E '^offset(_untrimmed)?_mv = ' $$run/command.log 2>/dev/null | tr '\n' ' '); \
	    [ -n "$$line" ] || line=$$(tail -n 1 $$run/command.log 2>/dev/null); \
	    echo "$$(basename $$run): $$line"; \
	  done; \
	  grep -E '^row offset' build/cal/$$corner.log; \
	done
