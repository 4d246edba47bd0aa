PYTHON ?= python3
BUILD ?= ../../build
FLOP := sky130_fd_sc_hd__dfrtp_1

.PHONY: all time

all:
	$(PYTHON) run.py

# the kit's flop at every corner on cores 0 and 1, from the netlist that `make kit-reference` extracts
time:
	taskset -c 0,1 $(BUILD)/cmake/fostr-characterise --build $(BUILD)/studies/characterisation_budget/dfrtp \
		--extracted $(BUILD)/kit_reference/extracted --library kit_reference --no-verilog --jobs 2 $(FLOP)
