PYTHON ?= python3
EXTRACTED ?= ../../build/extracted/fostr__schmitt_inv_1.spice
JOBS ?= 3

.PHONY: all

all:
	$(PYTHON) run.py --cell $(EXTRACTED) --jobs $(JOBS)
