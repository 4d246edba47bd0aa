PYTHON ?= python3

.PHONY: all compare

all:
	$(PYTHON) run.py

# the Schmitt inverter's skew from the sizing study's thresholds, beside the buffer's
compare:
	$(PYTHON) run.py --thresholds ../../build/studies/sizing/results-leg200us.json
