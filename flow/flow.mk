PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) flow/run.py
