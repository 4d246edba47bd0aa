PYTHON ?= python3
JOBS ?= 3

.PHONY: all

all:
	$(PYTHON) run.py --jobs $(JOBS)
