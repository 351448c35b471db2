# ----------------------------------------------------------------------------
# Makefile : Albiq benches, tests and sign-off
# ----------------------------------------------------------------------------
CORNER   ?= tt
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/albiq.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
BLOCKS   := osc drift divider comparator sensor pump standby pfd fbdiv bias

.PHONY: all test pytest signoff loop lock swap blocks plots model logic layout layout-plot datasheet \
        sweep-mismatch sweep-temp sweep-divq pending wired

all: test

# ---------------------------------------------------------------- tests
test: pytest layout wired signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. signoff exits 1 on FAIL and 2 on ERROR,
# and the pending list is printed either way.
signoff: wired
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; done; \
	  echo "---------------------------------------------------------------- signoff/pending"; \
	  cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# ---------------------------------------------------------------- wired divq view
# The albiq benches simulate divq with its planned layout's wire loads
# (signoff/albiq.toml, [[cell]] divq). Always rebuilt, so that a patch to the
# schematic (a planted fault among them) reaches the view.
wired:
	$(PYTHON) -m albiq.wired netlist/divq.spice build/netlist/divq_wired.spice

# ---------------------------------------------------------------- loop
# loop: model, settling run and ten transistor cycles at one corner
# lock: the whole transistor loop with the logic co-simulated
loop: wired
	signoff sim $(CONFIG) loop --corner $(CORNER)

lock: wired
	signoff sim $(CONFIG) lock --corner $(CORNER)

# behavioural loop with transistor blocks swapped in, stages a to c
swap: wired
	signoff sim $(CONFIG) swap --corner tt

# ---------------------------------------------------------------- blocks and model
# blocks ends with the model bench, which writes the model's parameters to
# build/signoff/albiq.sim.model/spec/model/CORNER/model_parameters.json.
blocks: wired
	@for bench in $(BLOCKS) model; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

model: wired
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) doc/phase_noise.py build/signoff/albiq.sim.model/spec/model/$(CORNER)/model_parameters.json

# ---------------------------------------------------------------- logic
# The logic bench now; the OpenROAD flow is not built yet.
logic: wired
	signoff sim $(CONFIG) logic --corner tt

# ---------------------------------------------------------------- plots
# doc/tuning.png and doc/lock.png, from the tt runs of the osc and lock benches
plots: wired
	signoff sim $(CONFIG) osc --corner tt
	signoff sim $(CONFIG) lock --corner tt
	$(PYTHON) doc/plots.py

# ---------------------------------------------------------------- layout
# Magic prints a script error and carries on, so its log is checked too.
layout:
	mkdir -p build/layout
	rm -f build/layout/divq.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/divq.tcl </dev/null >build/layout/divq.log 2>&1
	@if grep -q "^Error" build/layout/divq.log || [ ! -s build/layout/divq.gds ]; then \
	  cat build/layout/divq.log >&2; exit 1; fi

# doc/layout.png from the built layout
layout-plot: layout
	$${PYTHON_EXE:-python3} doc/layout_plot.py build/layout/divq.gds doc/layout.png

# ---------------------------------------------------------------- divq mismatch
# 40 mismatch seeds of divq's wired view with trimdac and the output buffers
# at tt, recorded under LABEL into doc/divq_mismatch.csv and .rst. Not in CI:
# the bench prints no row, so signoff run leaves it out.
LABEL ?= $(shell git rev-parse --short HEAD)
SIZES ?=
sweep-divq: wired
	signoff sim $(CONFIG) divq_mismatch --corner tt --samples 40 -j 4
	$(PYTHON) doc/divq_mismatch.py record "$(LABEL)" "$(SIZES)"

# ---------------------------------------------------------------- not built yet
datasheet:
	@echo "make datasheet: not built yet, see 'datasheet' in signoff/pending" >&2; exit 1
sweep-mismatch:
	@echo "make sweep-mismatch: not built yet, see 'sweep-mismatch' in signoff/pending" >&2; exit 1
sweep-temp:
	@echo "make sweep-temp: not built yet, see 'sweep-temp' in signoff/pending" >&2; exit 1
