# ---------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the anistage MDAC stage
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
# one thread for BLAS, so that sizing gives the same result on every machine
RUN    := PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(VENV)/bin/python
CONFIG := signoff/mdac15.toml

.PHONY: all build test tables sizing layouts netlists views check-layout signoff clean

all: $(VENV)/installed
	$(MAKE) build
	$(MAKE) signoff

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# ---------------------------------------------------------------------------
# Build: everything up to views
# ---------------------------------------------------------------------------

build: tables sizing netlists layouts views

tables: build/gmid/complete

# The switch length and strip width of the sweep come from the cell parameters and the layout rules.
build/gmid/complete: anistage/gmid/sweep.py anistage/gmid/sweep.sp.j2 anistage/cells.py anistage/layout/mos.py \
                     anistage/layout/tech.py | $(VENV)/installed
	rm -f $@
	$(RUN) -m anistage.gmid.sweep --out build/gmid
	touch $@

sizing: build/gmid/complete
	$(RUN) -m anistage.budget.sizing --out build/design/mdac15.json

netlists: | $(VENV)/installed
	$(RUN) -m anistage.schematic.spice --out build/netlist

layouts: | $(VENV)/installed
	$(RUN) -m anistage.layout.build --gds build/gds

views: layouts
	$(RUN) -m anistage.layout.lef --out build/lef build/gds/*.gds

# ---------------------------------------------------------------------------
# Checks and sign-off
# ---------------------------------------------------------------------------

check-layout: layouts
	$(RUN) -m anistage.checks.guard_ring --all build/gds

# The budget's tests read the gm/ID tables, so they are built first.
test: $(VENV)/installed build/gmid/complete
	$(RUN) -m pytest -q
	$(MAKE) check-layout

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
