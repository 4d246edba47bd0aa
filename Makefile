CELLS := fostr__schmitt_inv_1 fostr__schmitt_buf_1 fostr__schmitt_sync2_1
# the synchroniser's RC-extracted netlist takes hours of ngspice to characterise (doc/build.rst), so a plain
# make liberty, as CI runs it, leaves it out and make views characterises every cell
LIBERTY_CELLS ?= fostr__schmitt_inv_1 fostr__schmitt_buf_1
BUILD := build
JOBS ?= $(shell nproc)
PYTHON ?= python3
VENV := $(BUILD)/venv

# the tests take their packages from a venv under build/ when PYTHON lacks them
TEST_PACKAGES := import gdstk, pytest, klayout.db
ifeq ($(shell $(PYTHON) -c '$(TEST_PACKAGES)' >/dev/null 2>&1 && echo found),found)
TEST_PYTHON := $(PYTHON)
TEST_SETUP :=
else
TEST_PYTHON := $(VENV)/bin/python
TEST_SETUP := $(VENV)/ready
endif

# a cache made for another checkout, such as a copy of this tree, would build that checkout's sources
CACHED_SOURCE := $(shell sed -n 's/^CMAKE_HOME_DIRECTORY:INTERNAL=//p' $(BUILD)/cmake/CMakeCache.txt 2>/dev/null)
ifneq ($(CACHED_SOURCE),)
ifneq ($(CACHED_SOURCE),$(realpath $(CURDIR)))
$(shell rm -rf $(BUILD)/cmake)
endif
endif

LIBERTY_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CHARACTERISED := $(BUILD)/lib/characterised
KIT_REFERENCE := $(BUILD)/kit_reference
KIT_FLOP := sky130_fd_sc_hd__dfrtp_1
KIT_LIBERTY := $(KIT_REFERENCE)/lib/kit_reference__tt_025C_1v80.lib
BLOCK_DIR := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_DIR)/results/sky130hd/frontend/base

.PHONY: all layout thresholds extract liberty kit-reference views block block-clean test unit integration signoff \
	signoff-library signoff-kit clean

all: layout liberty kit-reference block signoff

$(BUILD)/cmake/Makefile: CMakeLists.txt tests/unit/CMakeLists.txt
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release

layout: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS) fostr-layout
	$(BUILD)/cmake/fostr-layout --out $(BUILD) $(CELLS)

thresholds: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS) fostr-thresholds

extract: layout
	signoff extract signoff/fostr.toml $(CELLS)

liberty: extract
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS) fostr-characterise
	$(BUILD)/cmake/fostr-characterise --build $(BUILD) --jobs $(JOBS) $(LIBERTY_CELLS)
	touch $(CHARACTERISED)

# the kit's flop, characterised from its own layout at tt into build/ only, to check the characteriser
kit-reference: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS) fostr-characterise
	signoff extract signoff/kit_reference.toml $(KIT_FLOP) --to $(KIT_REFERENCE)/extracted --out $(KIT_REFERENCE)/extract
	$(BUILD)/cmake/fostr-characterise --build $(KIT_REFERENCE) --extracted $(KIT_REFERENCE)/extracted \
		--corner tt_025C_1v80 --library kit_reference --no-verilog --jobs $(JOBS) $(KIT_FLOP)

# the tests read the characterised views and the routed block, and build them only when there are none
$(CHARACTERISED):
	$(MAKE) liberty

$(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.def &:
	$(MAKE) block

$(KIT_LIBERTY):
	$(MAKE) kit-reference

# committed copies of views rebuilt just now, which signoff compares
views:
	$(MAKE) liberty LIBERTY_CELLS="$(CELLS)"
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/fostr_sites.lef lef/
	cp $(LIBERTY_CORNERS:%=$(BUILD)/lib/fostr__%.lib) lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) verilog/

# the routed block starts from an empty folder each time, because the flow's
# rules do not depend on the block's hook scripts (review DR4)
block: layout
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	$(MAKE) -C $(BLOCK_DIR) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(JOBS)

block-clean:
	rm -rf $(BLOCK_DIR)

signoff: signoff-library signoff-kit

signoff-library:
	signoff run signoff/fostr.toml

signoff-kit:
	signoff run signoff/kit_reference.toml

test: unit integration

unit: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS)
	ctest --test-dir $(BUILD)/cmake --output-on-failure -LE known_miss

integration: extract thresholds $(CHARACTERISED) $(KIT_LIBERTY) $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.def \
		$(TEST_SETUP)
	$(TEST_PYTHON) -m pytest -q tests/python

$(VENV)/ready: tests/requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r tests/requirements.txt
	touch $@

clean:
	rm -rf $(BUILD)
