PYTHON ?= python3
EXTRACTED ?= ../../build/extracted/fostr__schmitt_inv_1.spice

.PHONY: all search check slope

all: search

search:
	$(PYTHON) run.py

check:
	$(PYTHON) run.py --cell $(EXTRACTED)

slope:
	$(PYTHON) run.py --cell $(EXTRACTED) --slope-check
