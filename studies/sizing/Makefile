PYTHON ?= python3
EXTRACTED ?= ../../build/extracted/fostr__schmitt_inv_1.spice

.PHONY: all search extracted check slope

all: search

search:
	$(PYTHON) run.py

# a compass search on each candidate's RC-extracted netlist, from the schematic search's choice
extracted:
	$(PYTHON) run.py --extracted --start start_extracted.spice --population 4 --generations 0 --refine 3 \
		--build ../../build/studies/sizing-extracted

check:
	$(PYTHON) run.py --cell $(EXTRACTED)

slope:
	$(PYTHON) run.py --cell $(EXTRACTED) --slope-check
