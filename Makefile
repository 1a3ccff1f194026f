SHELL  := bash
PYTHON ?= python3
VENV   := .venv
VPY    := $(VENV)/bin/python
# kit PCells
KLAYOUT_PATH := $(shell $(PYTHON) -m sugiweave.kit klayout-path)
export KLAYOUT_PATH
CELLS  := $(shell $(PYTHON) -m sugiweave.catalog names)
SRC    := $(shell find sugiweave -name '*.py')

SPICE  := $(CELLS:%=build/spice/%.spice) build/spice/lna.spice
GDS    := $(CELLS:%=build/gds/%.gds)

.PHONY: all test setup views unit check check-structure check-lef check-wide-space check-symmetry check-design-point \
	check-device design-point signoff update-lef bus-table bias-study c3-open-study crossings \
	mc-table preview clean
all: setup views check signoff
test: setup views unit check signoff

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml nodeps.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VPY) -m pip install -q --no-cache-dir --disable-pip-version-check -e ".[test,analysis]"
	$(VPY) -m pip install -q --no-cache-dir --disable-pip-version-check --no-deps -r nodeps.txt
	touch $@

views: $(SPICE) $(GDS)

build/spice/lna.spice: $(SRC) design/lna.toml
	@mkdir -p $(@D)
	$(PYTHON) -m sugiweave.cells.lna spice design/lna.toml > $@.tmp && mv $@.tmp $@

$(CELLS:%=build/spice/%.spice) &: $(SRC) design/lna.toml
	$(PYTHON) -m sugiweave.catalog spice-all build/spice

# One klayout run draws every cell, because its start and the kit's PCell library cost 2.5 s
# a run and every cell together draws in under 1 s, which counts once for each planted fault.
# The run gets its own TMPDIR. The kit's PCell library writes its preprocessed modules to
# $$TMPDIR/NAME_pre.py and deletes them again, so runs sharing one /tmp lose each other's
# files and load no PCells (6 of 24 cells failed with 8 runs at once).
$(GDS) &: $(SRC) design/lna.toml
	@mkdir -p build/gds build/lef build/tmp/draw
	TMPDIR=build/tmp/draw klayout -zz -r sugiweave/draw.py -rd cell="$(CELLS)" -rd out=build

unit: setup views
	$(VPY) -m pytest -q tests

# own checks
check: check-structure check-lef check-wide-space check-symmetry check-design-point check-device
check-structure: views
	$(PYTHON) -m sugiweave.checks.structure build/gds
bus-table: views
	$(PYTHON) -m sugiweave.checks.structure --buses build/gds
check-lef: views
	$(PYTHON) -m sugiweave.checks.lef_size build/gds build/lef
check-wide-space: views
	$(PYTHON) -m sugiweave.checks.wide_space build/gds
check-symmetry: build/spice/lna.spice
	$(PYTHON) -m sugiweave.checks.symmetry build/spice/lna.spice lna

# design point and its report
design-point: setup
	$(VPY) -m sugiweave.analysis.design_point
check-design-point: setup
	rm -rf build/design-point
	$(VPY) -m sugiweave.analysis.design_point build/design-point
	cmp build/design-point/design/lna.toml design/lna.toml
	cmp build/design-point/reports/lna-analysis.md reports/lna-analysis.md
# M1 and M3 against ngspice
check-device: setup
	$(VPY) -m sugiweave.analysis.check

signoff: views
	signoff run signoff/prims.toml
	signoff run signoff/lna.toml

# STUDIES OUTSIDE CI

# bias replicas at twice their size
# signoff sim exits 1 while a row misses, and the figures are wanted either way.
bias-study: setup views
	$(PYTHON) -m sugiweave.cells.lna spice design/lna.toml 2 > build/spice/lna-replica2.spice
	-signoff sim signoff/lna.toml op ac sp -D netlist=lna-replica2 --schematic \
		--out build/signoff/study-replica2
	-signoff sim signoff/lna.toml op -D netlist=lna-replica2 --schematic --samples 40 \
		--corner tt --out build/signoff/study-replica2-mc
	$(VPY) -m sugiweave.analysis.mismatch_parts 100

# C3 left open on the schematic
c3-open-study: views
	sed '/^XC3 g1 inn /d' build/spice/lna.spice > build/spice/lna-c3open.spice
	! cmp -s build/spice/lna.spice build/spice/lna-c3open.spice
	-signoff sim signoff/lna.toml ac sp -D netlist=lna-c3open --schematic \
		--out build/signoff/study-c3open

# Crossings of the corner ranges outside the locked corners, three of which are kept as
# corners of signoff/lna.toml. signoff sim exits 1 while a row misses, and the figures are
# wanted either way; the table fails on a missing figure.
CROSSINGS := ss_cold_lo,ff_hot_lo,ss_bcs_lo,ss_bcs_hi,ff_wcs_lo,ff_wcs_hi
LNA_BENCHES   := op,startup,ac,sp,noise
PRIMS_BENCHES := pair,mirror,res,mim
comma     := ,
RUN        = commit $(shell git describe --always --dirty)
crossings: setup views
	rm -rf build/crossings
	-signoff sim benches/crossings/lna.toml $(subst $(comma), ,$(LNA_BENCHES)) \
		--corner $(CROSSINGS) --schematic --samples 0 --out build/crossings/lna
	-signoff sim benches/crossings/prims.toml $(subst $(comma), ,$(PRIMS_BENCHES)) \
		--corner $(CROSSINGS) --samples 0 --out build/crossings/prims
	$(VPY) -m sugiweave.analysis.tables crossings reports/crossings.md "$(RUN)" $(CROSSINGS) \
		benches/crossings/lna.toml build/crossings/lna/spec/values.csv $(LNA_BENCHES) \
		benches/crossings/prims.toml build/crossings/prims/spec/values.csv $(PRIMS_BENCHES)

# mean, sigma and worst sample of every LNA row over mismatch samples
mc-table: setup views
	rm -rf build/mc-table
	-signoff sim signoff/lna.toml op ac sp noise cmrr --schematic --out build/mc-table
	{ echo "# LNA over mismatch"; echo; \
	  echo "Written by \`make mc-table\` (sugiweave/analysis/tables.py) from the run of $(RUN)."; \
	  echo; $(VPY) -m sugiweave.analysis.tables spread signoff/lna.toml \
	  build/mc-table/spec/values.csv; } > build/mc-table/lna-mc.md
	mv build/mc-table/lna-mc.md reports/lna-mc.md

# committed LEF views
update-lef: views
	mkdir -p lef && cp build/lef/*.lef lef/

# cell picture, make preview CELL=name
preview:
	@test -n "$(CELL)" || { echo "preview: give CELL=name" >&2; exit 1; }
	$(MAKE) build/gds/$(CELL).gds
	klayout -zz -r sugiweave/preview.py -rd cell=$(CELL) -rd gds=build/gds/$(CELL).gds \
		-rd png=doc/cells/img/$(CELL).png

clean:
	rm -rf build
