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

SPICE  := $(CELLS:%=build/spice/%.spice)
GDS    := $(CELLS:%=build/gds/%.gds)

.PHONY: all test setup views unit signoff update-lef clean
all: setup views signoff
test: setup views unit signoff

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VPY) -m pip install -q --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

views: $(SPICE) $(GDS)

build/spice/%.spice: $(SRC)
	@mkdir -p $(@D)
	$(PYTHON) -m sugiweave.catalog spice $* > $@.tmp && mv $@.tmp $@

# one klayout run a cell writes its GDS and LEF
build/gds/%.gds: $(SRC)
	@mkdir -p $(@D) build/lef
	klayout -zz -r sugiweave/draw.py -rd cell=$* -rd out=build

unit: setup views
	$(VPY) -m pytest -q tests

signoff: views
	signoff run signoff/prims.toml

# the committed LEF views are these generated files ([[rebuilt]] holds them equal)
update-lef: views
	mkdir -p lef && cp build/lef/*.lef lef/

clean:
	rm -rf build
