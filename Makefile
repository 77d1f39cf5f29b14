PYTHON ?= .venv/bin/python
CELLS := $(shell sed -n 's/^\[\(elv_[a-z0-9_]*\)\]$$/\1/p' cells/cells.toml)
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard elvane/*.py)
SIGNOFF := signoff run signoff/slices.toml

.PHONY: all cells lef views docs pictures signoff test unit clean

all: cells signoff

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'

# SLICES
cells: $(GDS)

build/gds/%.gds: cells/%.spice cells/cells.toml $(SOURCES) | .venv/bin/python
	$(PYTHON) -m elvane cells $*

# COMMITTED VIEWS
lef: cells
	cp $(CELLS:%=build/lef/%.lef) lef/

views: | .venv/bin/python
	$(PYTHON) -m elvane views

docs: cells | .venv/bin/python
	$(PYTHON) -m elvane report > doc/cells.md

pictures: cells | .venv/bin/python
	$(PYTHON) -m elvane pictures $(CELLS)

# CHECKS
signoff: cells
	@cat signoff/pending
	$(SIGNOFF)

unit: cells | .venv/bin/python
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
