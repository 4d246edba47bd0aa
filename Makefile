CELLS := fostr__schmitt_inv_1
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

.PHONY: all layout thresholds extract test unit integration signoff clean

all: layout signoff

$(BUILD)/cmake/Makefile: CMakeLists.txt tests/unit/CMakeLists.txt
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release

layout: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS) fostr-layout
	$(BUILD)/cmake/fostr-layout --out $(BUILD) $(CELLS)

thresholds: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS) fostr-thresholds

extract: layout
	signoff extract signoff/fostr.toml $(CELLS)

signoff:
	signoff run signoff/fostr.toml

test: unit integration

unit: $(BUILD)/cmake/Makefile
	$(MAKE) -C $(BUILD)/cmake -j$(JOBS)
	ctest --test-dir $(BUILD)/cmake --output-on-failure -LE known_miss

integration: extract thresholds $(TEST_SETUP)
	$(TEST_PYTHON) -m pytest -q tests/python

$(VENV)/ready: tests/requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r tests/requirements.txt
	touch $@

clean:
	rm -rf $(BUILD)
