# fendram

PYTHON ?= python3
SIGNOFF ?= signoff
# runs at once: one for each core, but no more than one for each 3 GB of available memory
ifndef JOBS
JOBS := $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / 3145728); \
  if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)
endif
CONFIG = signoff/fendram.toml

.PHONY: all stimulus layout sizing march test pytest signoff pending clean

all: stimulus layout

stimulus:
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/retention_stimulus.py

# array GDS under build/gds and its picture in doc/
layout:
	$(PYTHON) layout/fendram_array.py

sizing:
	$(PYTHON) sizing/sweep.py

# checkerboard and its inverse over the whole macro at the typical corner
march: stimulus layout
	$(SIGNOFF) sim $(CONFIG) march --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout
	@test -n "$(JOBS)" || { echo "JOBS is empty: no MemAvailable in /proc/meminfo, so give JOBS=N"; exit 1; }
	@echo "signoff with $(JOBS) runs at once"
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build spec
