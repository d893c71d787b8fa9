PYTHON_SYSTEM ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all cells signoff test pytest clean

all: cells signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

cells: $(VENV)/installed
	$(PYTHON) -m nemo_tiles.build --out build

signoff: cells
	$(SIGNOFF) run signoff/primitives.toml

pytest: cells
	$(PYTHON) -m pytest -q

test: pytest signoff

clean:
	rm -rf build
