# ----------------------------------------------------------------------------
# Makefile   build, test and sign off kobfgsizer cells
# ----------------------------------------------------------------------------

SPEC   ?= specs/fg_bias_cell.yaml
CELL   := $(basename $(notdir $(SPEC)))
VENV   := .venv
PYTHON := $(VENV)/bin/python
MODULE := PYTHONPATH=src $(PYTHON) -m
RUN    := $(MODULE) kobfgsizer

.PHONY: all setup netlist layout views check test pytest signoff crossings hand mc clean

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

# FG labels of each cell for the layout checks
FG_NETS_fg_bias_cell := fg
LAYOUT_CHECKS        ?= fg_net guard_ring

check: layout
	$(MODULE) kobfgsizer.layoutcheck build/gds/$(CELL).gds --cell $(CELL) \
		--fg $(FG_NETS_$(CELL)) --only $(LAYOUT_CHECKS)

# refresh the committed views from the last build
views: netlist
	cp build/cells/$(CELL).spice cells/$(CELL).spice

# ---------------------------------------------------------------- tests
test: pytest check signoff

pytest: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(CELL).toml

# ---------------------------------------------------------------- studies (outside CI)
CROSSINGS := ss_cold_3v0 ss_cold_3v6 ff_hot_3v0 ff_hot_3v6 ff_cold_3v0 ss_hot_3v0 sf_27 fs_27 \
	cap_high_ss_hot cap_low_ff_cold
CROSSING_BENCHES := transfer_p transfer_n output_p output_n coupling mode
CROSSING_SIM := signoff sim signoff/$(CELL)_crossings.toml $(CROSSING_BENCHES) --samples 0
MC_SIM := signoff sim signoff/$(CELL).toml mismatch --samples 500 --out build/mc

crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	for case in $(CROSSINGS); do \
		$(CROSSING_SIM) --corner $$case --out build/crossings/$$case > build/crossings/$$case.out 2>&1 \
			|| { cat build/crossings/$$case.out; exit 1; }; \
	done
	$(MODULE) kobfgsizer.crossings build/crossings --config signoff/$(CELL)_crossings.toml \
		--cell $(CELL) --cases "$(shell echo $(CROSSINGS) | tr ' ' ,)" \
		--benches "$(shell echo $(CROSSING_BENCHES) | tr ' ' ,)" \
		--command "$(CROSSING_SIM) --corner CASE --out build/crossings/CASE" -o doc/crossings.rst

HAND := $(MODULE) kobfgsizer.hand $(SPEC) --work build/hand --compare --corners signoff/$(CELL).limits.toml

hand: setup
	rm -rf build/hand
	$(HAND) --command "$(HAND)" -o doc/$(CELL)_hand.rst

mc: all
	$(MC_SIM) > build/mc.out 2>&1 || { cat build/mc.out; exit 1; }
	$(MODULE) kobfgsizer.montecarlo build/mc --samples 500 --command "$(MC_SIM)" --verdicts build/mc.out \
		--limits signoff/$(CELL).limits.toml -o doc/$(CELL)_mc.rst --plot doc/$(CELL)_mc.png

clean:
	rm -rf build
