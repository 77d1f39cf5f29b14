PYTHON ?= .venv/bin/python
CORES ?= $(shell nproc)
SOLVER := elvane/rules.py elvane/template.py elvane/schematic.py elvane/constraints.py elvane/place.py \
          elvane/devices.py $(wildcard elvane/route/*.py) elvane/geometry.py elvane/build.py
DRAWING := elvane/layout.py elvane/lef.py
CHARACTERISER := elvane/characterise.py elvane/liberty.py elvane/views.py elvane/functions.py elvane/results.py
SIGNOFF := signoff run -j $(CORES) signoff/slices.toml
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block/results/ihp-sg13g2/chain/base

RINGS := $(shell sed -n 's/^    Ring."\(elv_ring_[a-z0-9_]*\)".*/\1/p' rings/ring.py)
RING_FLOW := build/rings/flow/results/ihp-sg13g2
RING_SOURCES := rings/config.mk rings/ring.sdc rings/pdn.tcl rings/hold.tcl rings/release.tcl

.PHONY: all venv cells lef lib views block rings ring-page benches study compare docs budget pictures signoff \
        signoff-rings test unit unit-rings clean
.SECONDARY:
.DELETE_ON_ERROR:

all: cells signoff signoff-rings

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# SLICES
# CELLS comes from elvane's own reading of cells/cells.toml, which refuses a cell that it cannot build.
# The folder is a prerequisite because deleting a schematic changes its time and no file's.
ifneq ($(if $(MAKECMDGOALS),$(filter-out clean venv,$(MAKECMDGOALS)),all),)
include build/cells.mk
endif

build/cells.mk: cells/. cells/cells.toml elvane/build.py | .venv/installed
	$(PYTHON) -m elvane cell-list $@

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

# RING OSCILLATORS
# One flow run for each ring, from the Verilog that rings/ring.py writes beside its schematic.
rings: $(RINGS:%=build/rings/gds/%.gds) $(RINGS:%=build/rings/lef/%.lef) $(RINGS:%=build/rings/%.spice) \
       $(RINGS:%=build/ring_models/%.v) build/benches/rings.stamp

build/rings/%.v: rings/ring.py
	python3 rings/ring.py verilog $* $@

# the black-box models live outside build/rings, where the flow's netlist rule would match them too
build/ring_models/%.v: rings/ring.py
	python3 rings/ring.py model $* $@

build/rings/%.spice: rings/ring.py $(CELLS:%=cells/%.spice)
	python3 rings/ring.py spice $* $@

# the flow's log goes to a file, and its tail to the terminal when it fails
$(RING_FLOW)/%/base/6_final.odb: build/rings/%.v $(RING_SOURCES) $(CELLS:%=build/gds/%.gds) $(CELLS:%=lef/%.lef) \
                                  $(wildcard lib/*.lib)
	rm -rf build/rings/flow/*/ihp-sg13g2/$*
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/rings/config.mk RING=$* generate_abstract \
	    > build/rings/$*.flow.log 2>&1 || { tail -40 build/rings/$*.flow.log; exit 1; }

build/rings/gds/%.gds: $(RING_FLOW)/%/base/6_final.odb rings/ring_nodes.py rings/ring.py | .venv/installed
	openroad -python -exit rings/ring_nodes.py $< build/rings/$*.nodes > build/rings/$*.nodes.log 2>&1 \
	    || { grep -m1 '^elvane: ' build/rings/$*.nodes.log >&2 \
	         || echo "elvane: rings/ring_nodes.py failed on $<, see build/rings/$*.nodes.log" >&2; exit 1; }
	$(PYTHON) rings/ring.py label $* $(RING_FLOW)/$*/base/6_final.gds build/rings/$*.nodes $@

build/rings/lef/%.lef: $(RING_FLOW)/%/base/6_final.odb
	mkdir -p $(@D)
	cp $(RING_FLOW)/$*/base/$*.lef $@

# the ring for the energy test, as the sign-off extracts it
build/extracted/elv_ring_%.spice: build/rings/gds/elv_ring_%.gds build/rings/elv_ring_%.spice signoff/rings.toml
	signoff extract signoff/rings.toml elv_ring_$*

# doc/rings.md from the sign-off of the rings in the checkout RUN, such as a clean clone that ran CI
RUN ?= .
ring-page:
	python3 rings/page.py --run $(RUN) --output doc/rings.md

build/benches/rings.stamp: rings/ring.py
	python3 rings/ring.py benches build/benches
	touch $@

# QUANTIZER STUDY
benches: | .venv/installed
	$(PYTHON) -m elvane benches
	python3 rings/ring.py benches benches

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

signoff-rings: rings
	signoff run -j $(CORES) signoff/rings.toml

unit: cells lib build/extracted/sg13g2_inv_1.spice | .venv/installed
	$(PYTHON) -m pytest -q --ignore=tests/test_ring_build.py

# The tests of the rings' flow results run on their own, so that the flows share the cores with the
# other tests instead of holding them up.
unit-rings: rings build/extracted/elv_ring_inv.spice | .venv/installed
	$(PYTHON) -m pytest -q tests/test_ring_build.py

# The slices and their Liberty come first on every core. The tests, the rings' flows and the block's
# then share the cores, ahead of the two sign-offs.
test: lib .WAIT unit unit-rings block
	$(MAKE) signoff
	$(MAKE) signoff-rings

clean:
	rm -rf build
