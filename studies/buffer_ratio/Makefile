PYTHON ?= python3
EXTRACTED ?= ../../build/extracted/fostr__schmitt_buf_1.spice

.PHONY: all sweep check

all: sweep

sweep:
	$(PYTHON) run.py

# the chosen width confirmed on the netlist that signoff extract writes for the drawn cell
check:
	$(PYTHON) run.py --netlist $(EXTRACTED)
