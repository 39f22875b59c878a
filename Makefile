# ---------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the anistage MDAC stage
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
# one thread for BLAS, so that the sizing does not depend on the thread count
RUN    := PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(VENV)/bin/python
CONFIG := signoff/mdac15.toml
STAGE_CONFIG := signoff/stage.toml
# Every view is built from the committed design file. The sizing writes its own, which check-design holds to it.
DESIGN := design/mdac15.json
SIZED  := build/design/mdac15.json

.PHONY: all build test unit drawn tables sizing design design-file check-design predictions schematics layouts \
        netlists views check-layout signoff clean check-centroid residue-check ctrl-skew merged check-balance nodes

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

build: tables sizing schematics netlists layouts views merged

tables: build/gmid/complete

# The switch length of the sweep comes from the shared parameters, and its strip width from the layout rules.
build/gmid/complete: anistage/gmid/sweep.py anistage/gmid/sweep.sp.j2 anistage/parameters.py anistage/layout/mos.py \
                     anistage/layout/tech.py | $(VENV)/installed
	rm -f $@
	$(RUN) -m anistage.gmid.sweep --out build/gmid
	touch $@

sizing: build/gmid/complete
	$(RUN) -m anistage.budget.sizing --out $(SIZED)

# a fresh sizing for check-design, sized only where there is none or the tables are newer
$(SIZED): build/gmid/complete
	$(RUN) -m anistage.budget.sizing --out $@

# The committed design file replaced by a fresh sizing
design-file: sizing
	cp $(SIZED) $(DESIGN)

# The committed design file written again from its own design, sized nothing: the narrowest build of a change to
# the writer
design: build/gmid/complete
	$(RUN) -m anistage.budget.sizing --rewrite $(DESIGN) --out $(DESIGN)

# Each planted sizing fault is applied to a copy under build/predict, built there and evaluated here.
predictions: build/gmid/complete
	$(RUN) -m anistage.budget.predict --out build/design/predictions.json

# xschem schematics and symbols of the stage and its benches, their netlists and the bench decks
schematics: | $(VENV)/installed
	$(RUN) -m anistage.schematic.generate --design $(DESIGN) --out build/xschem \
		--netlist build/netlist --benches build/bench

netlists: schematics
	$(RUN) -m anistage.schematic.spice --out build/netlist

layouts: | $(VENV)/installed
	$(RUN) -m anistage.layout.build --gds build/gds --design $(DESIGN)

views: layouts
	$(RUN) -m anistage.layout.lef --out build/lef build/gds/*.gds

# Magic's extraction of the switch and logic cells, the OTA and the stage, each set of parallel fingers made one device,
# which the benches simulate in place of one device a finger
MERGED := tgplate tgtop tgcm platesw ctrl inv nand2 nand3 nor2

# The configuration names these files as the cells' extraction, so Magic's own is taken with a copy that does not.
merged: layouts netlists
	sed '/^extracted /d' $(CONFIG) > build/extract.toml
	sed '/^extracted /d' $(STAGE_CONFIG) > build/extract_stage.toml
	signoff extract build/extract.toml $(MERGED) fdota
	signoff extract build/extract_stage.toml mdac15
	$(RUN) -m anistage.layout.merge --out build/merged --schematics build/netlist \
		$(MERGED:%=build/extracted/%.spice) build/extracted/fdota.spice build/extracted/mdac15.spice

# ---------------------------------------------------------------------------
# Checks and sign-off
# ---------------------------------------------------------------------------

# The array holds no transistor, which the guard-ring check refuses.
NO_MOS := build/gds/caparray.gds

check-layout: layouts
	$(RUN) -m anistage.checks.guard_ring $(filter-out $(NO_MOS),$(wildcard build/gds/*.gds))

check-centroid: layouts
	$(RUN) -m anistage.checks.centroid build/gds/caparray.gds

# The budget's tests read the gm/ID tables, so they are built first. check-design reads a fresh sizing, so CI
# runs the unit tests beside the sizing and the rest of the tests after it.
test: unit check-design drawn

unit: $(VENV)/installed build/gmid/complete
	$(RUN) -m pytest -q -m "not drawn"

# A fresh sizing against the committed design file, within the tolerances of anistage/budget/reproduce.py
check-design: $(SIZED)
	$(RUN) -m anistage.budget.reproduce $(SIZED) $(DESIGN)

drawn: $(VENV)/installed layouts netlists
	$(RUN) -m pytest -q -m drawn
	$(MAKE) check-layout check-centroid ctrl-skew check-balance

# The stage's drawn checks first, as the stage's configuration keeps its benches on the schematic
signoff:
	signoff run $(STAGE_CONFIG) --only drc,lvs,pex,lef
	signoff run $(CONFIG)

# The wiring of the OTA's and the stage's paired nets, within 2 % between the halves
check-balance: merged
	$(RUN) -m anistage.measure.balance build/merged/fdota.spice
	$(RUN) -m anistage.measure.balance build/merged/mdac15.spice --cell mdac15

# The half circuit's wiring of the OTA's signal nodes beside the budget's node capacitances
nodes: merged
	$(RUN) -m anistage.measure.nodes build/merged/fdota.spice --design $(DESIGN)

# Delays of ctrl's extracted plate enables from phi2, under their tgplate loads, at tt and ss_cold
ctrl-skew: merged
	$(RUN) -m anistage.measure.skew --netlist build/merged/ctrl.spice --load build/netlist/tgplate.spice \
		--corner tt --corner ss_cold --out build/skew

# The residue fit on a copy of the stage whose Cs has one more unit than its Cf, so that dC is 1/units to first order
CHECK := build/check
residue-check: schematics
	rm -rf $(CHECK) && mkdir -p $(CHECK)
	git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C $(CHECK)
	ln -s $(CURDIR)/$(VENV) $(CHECK)/$(VENV)
	patch -p1 -d $(CHECK) < tests/cases/cs_unit_extra.patch
	$(MAKE) -C $(CHECK) schematics
	@# the swing row misses at this mismatch, which stops signoff sim with an error after it prints the fit
	-cd $(CHECK) && signoff sim $(CONFIG) residue --corner tt --schematic --samples 0
	@# first order 1/units; the equation fitted over both swap states to exact ratios gives their mean
	@$(RUN) -c 'import json; units = json.load(open("$(DESIGN)"))["capacitors"]["units"]; \
	    print(f"hand value: dc_pct = {100 / units:.3f} to first order, {50 / units + 50 / (units + 1):.3f} fitted")'

clean:
	rm -rf build
