# sugi-weave build. `make`: every view and every sign-off. `make test`: what CI runs.
SHELL  := bash
PYTHON ?= python3
VENV   := .venv
VPY    := $(VENV)/bin/python
# the kit's PCells load through KLAYOUT_PATH; the path comes from the one module naming the kit
KLAYOUT_PATH := $(shell $(PYTHON) -m sugiweave.kit klayout-path)
export KLAYOUT_PATH
CELLS  := $(shell $(PYTHON) -m sugiweave.catalog names)
SRC    := $(shell find sugiweave -name '*.py')

SPICE  := $(CELLS:%=build/spice/%.spice) build/spice/lna.spice
GDS    := $(CELLS:%=build/gds/%.gds)

.PHONY: all test setup views unit check check-structure check-lef check-design-point \
	check-device design-point signoff update-lef bias-study c3-open-study preview clean
all: setup views check signoff
test: setup views unit check signoff

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VPY) -m pip install -q --no-cache-dir --disable-pip-version-check -e ".[test,analysis]"
	touch $@

views: $(SPICE) $(GDS)

build/spice/lna.spice: $(SRC) design/lna.toml
	@mkdir -p $(@D)
	$(PYTHON) -m sugiweave.cells.lna spice design/lna.toml > $@.tmp && mv $@.tmp $@

build/spice/%.spice: $(SRC)
	@mkdir -p $(@D)
	$(PYTHON) -m sugiweave.catalog spice $* > $@.tmp && mv $@.tmp $@

# One klayout run a cell writes its GDS and LEF. Each run gets its own TMPDIR: the kit's
# PCell library writes preprocessed modules as $$TMPDIR/NAME_pre.py and deletes them, so runs
# that start together in one /tmp lose each other's files and load no PCells (seen here
# with 8 runs at once: 6 of 24 failed; none with a folder each).
build/gds/%.gds: $(SRC)
	@mkdir -p $(@D) build/lef build/tmp/$*
	TMPDIR=build/tmp/$* klayout -zz -r sugiweave/draw.py -rd cell=$* -rd out=build

unit: setup views
	$(VPY) -m pytest -q tests

# own checks that signoff does not make (architecture section 6) and the hand analysis's
check: check-structure check-lef check-design-point check-device
check-structure: views
	$(PYTHON) -m sugiweave.checks.structure build/gds
check-lef: views
	$(PYTHON) -m sugiweave.checks.lef_size build/gds build/lef

# the LNA's design point and its analysis report (committed; check-design-point holds them
# equal to a fresh run)
design-point: setup
	$(VPY) -m sugiweave.analysis.design_point
check-design-point: setup
	rm -rf build/design-point
	$(VPY) -m sugiweave.analysis.design_point build/design-point
	cmp build/design-point/design/lna.toml design/lna.toml
	cmp build/design-point/reports/lna-analysis.md reports/lna-analysis.md
# M1 and M3 at the design point: the analysis's g_m, g_ds, gamma against ngspice
check-device:
	$(PYTHON) -m sugiweave.analysis.check

signoff: views
	signoff run signoff/prims.toml
	signoff run signoff/lna.toml

# bias study, outside CI (reports/lna.md): the replicas at twice their size, and the spread
# of M1's current taken apart by device group
# signoff sim exits 1 while a row misses (S11 does), and the figures are wanted either way
bias-study: views
	$(PYTHON) -m sugiweave.cells.lna spice design/lna.toml 2 > build/spice/lna-replica2.spice
	-signoff sim signoff/lna.toml op ac sp -D netlist=lna-replica2 --schematic \
		--out build/signoff/study-replica2
	-signoff sim signoff/lna.toml op -D netlist=lna-replica2 --schematic --samples 40 \
		--corner tt --out build/signoff/study-replica2-mc
	$(PYTHON) -m sugiweave.analysis.mismatch_parts 100

# C3 left open on the schematic, outside CI (reports/lna-analysis.md holds the prediction):
# the netlist copy loses C3's line, so M1's gate hangs on R1 and its own capacitances
c3-open-study: views
	sed '/^XC3 g1 inn /d' build/spice/lna.spice > build/spice/lna-c3open.spice
	! cmp -s build/spice/lna.spice build/spice/lna-c3open.spice
	-signoff sim signoff/lna.toml ac sp -D netlist=lna-c3open --schematic \
		--out build/signoff/study-c3open

# the committed LEF views are these generated files ([[rebuilt]] holds them equal)
update-lef: views
	mkdir -p lef && cp build/lef/*.lef lef/

# a picture of one cell for its datasheet: make preview CELL=name
preview:
	@test -n "$(CELL)" || { echo "preview: give CELL=name" >&2; exit 1; }
	$(MAKE) build/gds/$(CELL).gds
	klayout -zz -r sugiweave/preview.py -rd cell=$(CELL) -rd gds=build/gds/$(CELL).gds \
		-rd png=doc/cells/img/$(CELL).png

clean:
	rm -rf build
