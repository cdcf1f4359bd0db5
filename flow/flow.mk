PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) flow/flow.py build/flow
