PYTHON ?= .venv/bin/python
CORES ?= $(shell nproc)
CELLS := $(shell sed -n 's/^\[\(elv_[a-z0-9_]*\)\]$$/\1/p' cells/cells.toml)
SOLVER := elvane/rules.py elvane/template.py elvane/schematic.py elvane/constraints.py elvane/place.py \
          elvane/devices.py $(wildcard elvane/route/*.py) elvane/geometry.py elvane/build.py
DRAWING := elvane/layout.py elvane/lef.py
CHARACTERISER := elvane/characterise.py elvane/liberty.py elvane/views.py
SIGNOFF := signoff run -j $(CORES) signoff/slices.toml
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block/results/ihp-sg13g2/chain/base

.PHONY: all venv cells lef lib views block benches study compare docs budget pictures signoff test unit clean
.SECONDARY:
.DELETE_ON_ERROR:

all: cells signoff

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# SLICES
cells: $(CELLS:%=build/gds/%.gds)

build/solution/%.json: cells/%.spice $(SOLVER) | .venv/installed
	$(PYTHON) -m elvane solve $*

build/gds/%.gds: build/solution/%.json $(DRAWING) | .venv/installed
	$(PYTHON) -m elvane draw $*

# COMMITTED VIEWS
lef: cells
	cp $(CELLS:%=build/lef/%.lef) lef/

views: lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# LIBERTY AND VERILOG FROM THE EXTRACTED SLICES
lib: build/lib/stamp

build/extracted/stamp: $(CELLS:%=build/gds/%.gds) $(CELLS:%=cells/%.spice) signoff/slices.toml
	signoff extract signoff/slices.toml $(CELLS)
	touch $@

# a kit cell for the tests that set a slice beside its neighbour
build/extracted/sg13g2_%.spice: signoff/slices.toml
	signoff extract signoff/slices.toml sg13g2_$*

build/char/stamp: build/extracted/stamp cells/cells.toml $(CHARACTERISER) | .venv/installed
	$(PYTHON) -m elvane characterise -j $(CORES)
	touch $@

build/lib/stamp: build/char/stamp $(CELLS:%=lef/%.lef)
	$(PYTHON) -m elvane liberty
	touch $@

# ROUTED BLOCK
# The flow keeps its own stamps, so a change to any slice or to the block starts it from scratch.
# Its steps run one after the other: with jobs from the make above, it asks for an SDC that no rule makes.
block: $(BLOCK)/6_final.odb build/chain.v

$(BLOCK)/6_final.odb: block/chain.v block/config.mk block/chain.sdc $(wildcard block/*.tcl) \
                      $(CELLS:%=build/gds/%.gds) $(CELLS:%=lef/%.lef) $(wildcard lib/*.lib)
	rm -rf build/block
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(CORES)

build/chain.v: block/chain.py elvane/files.py
	mkdir -p build
	python3 block/chain.py $@

# QUANTIZER STUDY
benches: | .venv/installed
	$(PYTHON) -m elvane benches

build/benches/stamp: elvane/quantizer.py | .venv/installed
	$(PYTHON) -m elvane benches build/benches
	touch $@

# the kit neighbours through the same benches, then the page and its pictures from the last sign-off
study: | .venv/installed
	$(PYTHON) -m elvane quantizer -j $(CORES)
	$(PYTHON) -m elvane study --output doc/quantizer.md
	.venv/bin/pip install --quiet -e '.[study]'
	$(PYTHON) -m elvane plots

# KIT COMPARISON
# the kit neighbours through our own characteriser, outside CI, then the page
compare: lib | .venv/installed
	$(PYTHON) -m elvane kit -j $(CORES)
	$(PYTHON) -m elvane compare --output doc/kit_comparison.md

docs: cells | .venv/installed
	$(PYTHON) -m elvane report --output doc/cells.md

# each slice's CPU time on one core, from the reports of the run that built it
budget: cells | .venv/installed
	$(PYTHON) -m elvane budget

pictures: cells | .venv/installed
	$(PYTHON) -m elvane pictures $(CELLS)

# CHECKS
signoff: cells lib block build/benches/stamp
	@cat signoff/pending
	$(SIGNOFF)

unit: cells lib build/extracted/sg13g2_inv_1.spice | .venv/installed
	$(PYTHON) -m pytest -q

test: unit
	$(MAKE) signoff

clean:
	rm -rf build
