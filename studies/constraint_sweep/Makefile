PYTHON ?= python3
NETLIST ?= ../../build/kit_reference/extracted/sky130_fd_sc_hd__dfrtp_1.spice
LIBERTY ?= ../../build/kit_reference/lib/kit_reference__tt_025C_1v80.lib

.PHONY: all compare

all:
	$(PYTHON) run.py --netlist $(NETLIST)

# the characteriser's setup and hold at the middle point against the sweeps
compare:
	$(PYTHON) run.py --netlist $(NETLIST) --liberty $(LIBERTY)
