# ----------------------------------------------------------------------------
# Makefile : Albiq benches, tests and sign-off
# ----------------------------------------------------------------------------
CORNER   ?= tt
CONFIG   := signoff/albiq.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
BLOCKS   := osc divider pump pfd fbdiv drift

.PHONY: all test pytest signoff loop lock swap blocks plots model logic layout datasheet \
        sweep-mismatch sweep-temp pending

all: test

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. signoff exits 1 on FAIL and 2 on ERROR,
# and the pending list is printed either way.
signoff:
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; done; \
	  echo "---------------------------------------------------------------- signoff/pending"; \
	  cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# ---------------------------------------------------------------- loop
# The whole transistor loop runs at tt. The loop bench of the other corners
# (settling run and ten transistor cycles) is not built yet.
loop lock:
	@if [ "$(CORNER)" != "tt" ]; then \
	  echo "make loop CORNER=$(CORNER): not built yet, see albiq:spec:lock_settled in signoff/pending" >&2; \
	  exit 1; fi
	signoff sim $(CONFIG) lock --corner tt

# behavioural loop with transistor blocks swapped in, stages a to c
swap:
	signoff sim $(CONFIG) swap --corner tt

# ---------------------------------------------------------------- blocks
blocks:
	@for bench in $(BLOCKS); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	@echo "model parameters are not written yet: see 'model' in signoff/pending" >&2

# ---------------------------------------------------------------- plots
# doc/tuning.png and doc/lock.png, from the tt runs of the osc and lock benches
plots:
	signoff sim $(CONFIG) osc --corner tt
	signoff sim $(CONFIG) lock --corner tt
	$(PYTHON) doc/plots.py

# ---------------------------------------------------------------- not built yet
model:
	@echo "make model: not built yet, see 'model' and albiq:spec:bandwidth_low in signoff/pending" >&2; exit 1
logic:
	@echo "make logic: not built yet, see 'logic' and albiq:spec:logic_failures in signoff/pending" >&2; exit 1
layout:
	@echo "make layout: not built yet, see 'layout' in signoff/pending" >&2; exit 1
datasheet:
	@echo "make datasheet: not built yet, see 'datasheet' in signoff/pending" >&2; exit 1
sweep-mismatch:
	@echo "make sweep-mismatch: not built yet, see 'sweep-mismatch' in signoff/pending" >&2; exit 1
sweep-temp:
	@echo "make sweep-temp: not built yet, see 'sweep-temp' in signoff/pending" >&2; exit 1
