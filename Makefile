PYTHON_SYSTEM ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all cells checks signoff test pytest studies study-mim-plate clean

all: cells checks signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

cells: $(VENV)/installed
	$(PYTHON) -m nemo_tiles.build --out build

checks: cells
	$(PYTHON) -m nemo_tiles.checks.symmetry build/gds/pair_*.gds
	$(PYTHON) -m nemo_tiles.checks.symmetry --halves VP VN build/gds/varactor_u8.gds build/gds/varactor_u16.gds \
		build/gds/varactor_u2048.gds
	$(PYTHON) -m nemo_tiles.checks.ring signoff/primitives.toml

signoff: cells
	$(SIGNOFF) run signoff/primitives.toml

pytest: cells
	$(PYTHON) -m pytest -q

test: pytest checks signoff

# STUDIES, OUTSIDE CI
studies: study-mim-plate

study-mim-plate: cells
	$(PYTHON) -m nemo_tiles.studies.mim_plate --out build/studies/mim_plate --report doc/studies/mim_plate.md

clean:
	rm -rf build
