# ---------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the anistage MDAC stage
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
RUN    := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CONFIG := signoff/mdac15.toml

.PHONY: all build test tables layouts netlists views check-layout signoff clean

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

build: tables netlists layouts views

tables: | $(VENV)/installed
	$(RUN) -m anistage.gmid.sweep --out build/gmid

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

test: $(VENV)/installed
	$(RUN) -m pytest -q
	$(MAKE) check-layout

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
