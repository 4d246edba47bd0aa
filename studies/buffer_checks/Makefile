PYTHON ?= python3

.PHONY: all

all:
	$(PYTHON) run.py
