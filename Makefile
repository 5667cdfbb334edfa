# ----------------------------------------------------------------------------
# Makefile   build, test and sign off kobfgsizer cells
# ----------------------------------------------------------------------------

SPEC   ?= specs/fg_bias_cell.yaml
CELL   := $(basename $(notdir $(SPEC)))
VENV   := .venv
PYTHON := $(VENV)/bin/python
RUN    := PYTHONPATH=src $(PYTHON) -m kobfgsizer

.PHONY: all setup netlist layout views test pytest signoff clean

all: netlist layout

# ---------------------------------------------------------------- set-up
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------- cell
netlist: setup
	$(RUN) netlist $(SPEC) -o build/cells/$(CELL).spice

layout: setup
	$(RUN) layout $(SPEC) --gds build/gds/$(CELL).gds --work build/layout/$(CELL)

# refresh the committed views from the last build
views: netlist
	cp build/cells/$(CELL).spice cells/$(CELL).spice

# ---------------------------------------------------------------- tests
test: pytest signoff

pytest: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf build
