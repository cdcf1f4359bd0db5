IVERILOG ?= iverilog
PYTHON ?= python3

POINTS ?= 65536
DRAWS ?= 10
MODEL_JOBS ?= 2
MODEL_SEED ?= 1
MODEL_ARGUMENTS = --points '$(POINTS)' --draws '$(DRAWS)' --jobs '$(MODEL_JOBS)' --seed '$(MODEL_SEED)'

.PHONY: model model-check

# model/loop.py compiles the same image itself when it is missing or older
# than its sources, so model needs no prerequisite and checks its arguments first
build/model/gemsig_model.vvp: model/gemsig_model.sv rtl/gemsig_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gemsig_model -o $@ $^

# the corners run signoff's level bench of model/corners.toml, MODEL_JOBS at a time; a failed
# corner is kept in the record and the plots, and model/plots.py then exits with an error
model-check:
	@$(PYTHON) model/sweep.py --check $(MODEL_ARGUMENTS)

# the corners' block runs need the leaves' netlists, which come after the arguments are checked
model: model-check netlists
	$(PYTHON) model/sweep.py $(MODEL_ARGUMENTS)
	$(PYTHON) model/sweep.py --corners $(MODEL_ARGUMENTS)
	$(PYTHON) model/plots.py
