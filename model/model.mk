IVERILOG ?= iverilog
PYTHON ?= python3

POINTS ?= 65536
DRAWS ?= 10
MODEL_JOBS ?= 2
MODEL_SEED ?= 1
MODEL_ARGUMENTS = --points '$(POINTS)' --draws '$(DRAWS)' --jobs '$(MODEL_JOBS)' --seed '$(MODEL_SEED)'

.PHONY: model

# model/loop.py compiles the same image itself when it is missing or older
# than its sources, so model needs no prerequisite and checks its arguments first
build/model/gemsig_model.vvp: model/gemsig_model.sv rtl/gemsig_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gemsig_model -o $@ $^

model:
	@$(PYTHON) model/sweep.py --check $(MODEL_ARGUMENTS)
	$(PYTHON) model/sweep.py $(MODEL_ARGUMENTS)
	$(PYTHON) model/plots.py
