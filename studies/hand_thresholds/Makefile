PYTHON ?= python3

.PHONY: all drift

all:
	$(PYTHON) run.py

drift:
	$(PYTHON) drift.py
