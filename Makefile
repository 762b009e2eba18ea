# fendram

PYTHON ?= python3
SIGNOFF ?= signoff
# runs at once: one for each core, but no more than one for each 3 GB of available memory
ifndef JOBS
JOBS := $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / 3145728); \
  if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)
endif
CONFIG = signoff/fendram.toml

.PHONY: all install stimulus layout sizing march trim flow crossings test pytest signoff pending clean

all: stimulus layout

stimulus:
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/retention_stimulus.py

# array GDS under build/gds and its picture in doc/
layout:
	$(PYTHON) layout/fendram_array.py

sizing:
	$(PYTHON) sizing/sweep.py

# Python packages of the scripts
install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# checkerboard and its inverse over the whole macro at the typical corner
march: install
	@$(MAKE) --no-print-directory stimulus layout
	$(SIGNOFF) sim $(CONFIG) march --corner tt

# trim controller's Icarus testbench
trim:
	$(SIGNOFF) sim $(CONFIG) trim_bench

# trim logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py build/flow

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS = crossings/fendram_crossings.toml
CROSSING_CORNERS = ss_hot,ff_low_supply,fs,ff_cap_high,ss_cap_low
CROSSING_JOBS ?= 2

crossings: stimulus layout
	$(PYTHON) crossings/decks.py build/crossings
	@$(PYTHON) .ci/cputime.py watch $$$$ build/crossings/cputime.jsonl & sampler=$$!; status=0; \
	echo "signoff sim offset at $(CROSSING_CORNERS)"; \
	$(SIGNOFF) sim $(CROSSINGS) offset --corner $(CROSSING_CORNERS) --samples 5 -j $(CROSSING_JOBS) \
	  --out build/signoff/crossings_offset || status=1; \
	echo "signoff sim retention, clear and wake at $(CROSSING_CORNERS)"; \
	$(SIGNOFF) sim $(CROSSINGS) crossing_retention crossing_clear crossing_wake --corner $(CROSSING_CORNERS) \
	  -j $(CROSSING_JOBS) --out build/signoff/crossings_blocks || status=1; \
	kill -TERM $$sampler; wait $$sampler || status=1; \
	$(PYTHON) .ci/cputime.py report build/crossings/cputime.jsonl || status=1; \
	$(PYTHON) crossings/table.py $(CROSSINGS) $(CROSSING_CORNERS) build/signoff/crossings_offset build/signoff/crossings_blocks || status=1; \
	exit $$status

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
