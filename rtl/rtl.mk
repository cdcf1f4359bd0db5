IVERILOG ?= iverilog
VVP ?= vvp

CTRL_RTL := rtl/gemsig_ctrl.sv
COSIM_RTL := rtl/gemsig_ctrl_cosim.sv $(CTRL_RTL)
CAL_BENCH_SV := benches/cal_probe.sv $(COSIM_RTL)

.PHONY: cosim logic

# ngspice lowers the case of d_cosim's sim_args, so these paths stay in lower case
cosim: build/cosim/gemsig_ctrl.vvp build/cosim/cal_bench.vvp

build/cosim/gemsig_ctrl.vvp: $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gemsig_ctrl_cosim -o $@ $(COSIM_RTL)

build/cosim/cal_bench.vvp: $(CAL_BENCH_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_bench_cosim -o $@ $(CAL_BENCH_SV)

# the bench wraps gemsig_ctrl around the quantizer of the real-number model
build/logic/bench.vvp: $(CTRL_RTL) model/gemsig_model.sv tests/logic/gemsig_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gemsig_ctrl_tb -o $@ $^

build/logic/reset.vvp: $(CTRL_RTL) tests/logic/gemsig_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gemsig_ctrl_reset_tb -o $@ $^

build/logic/probe.vvp: benches/cal_probe.sv tests/logic/cal_probe_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cal_probe_tb -o $@ $^

logic: build/logic/bench.vvp build/logic/reset.vvp build/logic/probe.vvp
	$(VVP) -n build/logic/bench.vvp
	$(VVP) -n build/logic/reset.vvp
	$(VVP) -n build/logic/probe.vvp

