# ----------------------------------------------------------------------------
# Makefile   build, test and sign off kobfgsizer blocks
# ----------------------------------------------------------------------------

SPEC   ?= specs/fg_bias_cell.yaml
CELL   := $(basename $(notdir $(SPEC)))
BLOCKS := fg_bias_cell fg_mirror_p
VIEWS  := specs/$(CELL).views.yaml
VENV   := .venv
PYTHON := $(VENV)/bin/python
MODULE := PYTHONPATH=src $(PYTHON) -m
RUN    := $(MODULE) kobfgsizer

.PHONY: all setup netlist layout lef symbol model views datasheet check checks test pytest signoff model-check area size \
	size-grid size-report size-smoke crossings hand mc veriloga programming clean

all: netlist layout lef symbol model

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

LAYOUT_CHECKS ?= fg_net guard_ring

check: layout
	$(MODULE) kobfgsizer.layoutcheck build/gds/$(CELL).gds --cell $(CELL) \
		$$($(RUN) fg $(SPEC)) --only $(LAYOUT_CHECKS)

checks: setup
	for cell in $(BLOCKS); do $(MAKE) --no-print-directory check SPEC=specs/$$cell.yaml || exit 1; done

# ---------------------------------------------------------------- views
# The abstract is read back with Magic once written, and the target fails
# unless every pin lies on its label and met1 to met5 are covered.
lef: layout netlist
	$(MODULE) kobfgsizer.lef build/gds/$(CELL).gds --netlist build/cells/$(CELL).spice --views $(VIEWS) \
		--work build/lef/work -o build/lef/$(CELL).lef

symbol: netlist
	$(MODULE) kobfgsizer.symbol --netlist build/cells/$(CELL).spice --views $(VIEWS) -o build/cells/$(CELL).sym

# Verilog-A current map, compiled into build/ only, for a block that has one
VA := $(MODULE) kobfgsizer.veriloga

model: setup
	$(if $(wildcard cells/$(CELL).va),$(VA) compile cells/$(CELL).va -o build/cells/$(CELL).osdi,@echo "$(CELL): no Verilog-A model")

# refresh the committed views from this build
views: netlist lef symbol
	cp build/cells/$(CELL).spice cells/$(CELL).spice
	cp build/lef/$(CELL).lef cells/$(CELL).lef
	cp build/cells/$(CELL).sym cells/$(CELL).sym

# One whole sign-off run in a folder of its own, which no other run empties,
# and the datasheet from its figures and bench data. A failing run still
# gets a datasheet, which states its verdict and every missed row.
DATASHEET_RUN := signoff run signoff/$(CELL).toml --out build/datasheet/$(CELL)

datasheet: all
	mkdir -p build/datasheet
	-$(DATASHEET_RUN) > build/datasheet/$(CELL).out 2>&1
	tail -n 1 build/datasheet/$(CELL).out
	$(MODULE) kobfgsizer.datasheet build/datasheet/$(CELL) --config signoff/$(CELL).toml --spec $(SPEC) \
		--views $(VIEWS) --netlist cells/$(CELL).spice --gds build/gds/$(CELL).gds \
		--command "$(DATASHEET_RUN)" -o doc/$(CELL).rst

# ---------------------------------------------------------------- tests
test: pytest checks size-smoke signoff model-check

# One worker a core. A module's tests stay on one worker, so that its
# simulated fixtures run once.
pytest: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q -n auto --dist loadscope

# every block is built and signed off, and the target fails if any block does
signoff: setup
	for cell in $(BLOCKS); do $(MAKE) --no-print-directory all SPEC=specs/$$cell.yaml || exit 1; done
	status=0; for cell in $(BLOCKS); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

# Each block's committed current map against its extracted cell of the
# sign-off run above, and its planted wrong map, which must fail.
VA_BLOCKS  := $(patsubst cells/%.va,%,$(wildcard $(BLOCKS:%=cells/%.va)))
VA_COMPARE = $(VA) compare build/signoff/$(1) --cell $(1) --limits signoff/$(1).limits.toml \
	--osdi build/cells/$(1).osdi

model-check: signoff
	for cell in $(VA_BLOCKS); do \
		$(call VA_COMPARE,$$cell) --lib cells/$${cell}_map.lib --work build/model-check/$$cell/committed || exit 1; \
		$(call VA_COMPARE,$$cell) --planted --work build/model-check/$$cell/planted || exit 1; \
	done

# ---------------------------------------------------------------- sizing
# make size runs the whole study, re-simulates its winner and writes the
# winner into $(SPEC) once a 500-sample Monte Carlo of its layout passes.
# STORAGE may name an Optuna RDB URL that several machines share.
SEARCH  := specs/$(CELL).search.yaml
SIZE    := $(MODULE) kobfgsizer.search
RESIM   := $(MODULE) kobfgsizer.resim
STORAGE ?=

size: setup
	rm -rf build/size
	$(SIZE) run $(SEARCH) --work build/size $(if $(STORAGE),--storage $(STORAGE))
	$(RESIM) build/size/winner.json --work build/size/resim -o build/size/resim.rst
	$(SIZE) adopt $(SEARCH) --work build/size

# the grid stops at twice the search's 30 batches if no point is feasible
size-grid: setup
	rm -rf build/grid
	$(SIZE) grid $(SEARCH) --work build/grid --max-batches 60

size-report: setup
	spec="$(if $(filter-out file,$(origin SPEC)), SPEC=$(SPEC))"; \
	$(SIZE) report $(SEARCH) --work build/size $(if $(wildcard build/grid),--grid-work build/grid) \
		--command "make size$$spec; $(if $(wildcard build/grid),make size-grid$$spec; )make size-report$$spec" \
		-o doc/$(CELL)_search.rst

size-smoke: setup
	rm -rf build/size-smoke
	$(SIZE) run $(SEARCH) --work build/size-smoke --trials 8 --batch 4
	$(RESIM) build/size-smoke/winner.json --work build/size-smoke/resim

# ---------------------------------------------------------------- studies (outside CI)
CROSSINGS := ss_cold_3v0 ss_cold_3v6 ff_hot_3v0 ff_hot_3v6 ff_cold_3v0 ss_hot_3v0 sf_27 fs_27 \
	cap_high_ss_hot cap_low_ff_cold
CROSSING_CONFIG  := signoff/$(CELL)_crossings.toml
CROSSING_DOC     := $(if $(filter fg_bias_cell,$(CELL)),doc/crossings.rst,doc/$(CELL)_crossings.rst)
CROSSING_BENCHES := $(MODULE) kobfgsizer.crossings --list-benches --config $(CROSSING_CONFIG)
CROSSING_SIM      = signoff sim $(CROSSING_CONFIG) $$benches --samples 0
MC_SIM := signoff sim signoff/$(CELL).toml mismatch --samples 500 --out build/mc

# Every bench whose rows take no samples runs at each crossing. A case whose
# rows miss (exit 1) does not stop the study, so that its table shows the
# misses. kobfgsizer.crossings then fails if a binding row was not met.
crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	benches="$$($(CROSSING_BENCHES))" || exit 1; \
	for case in $(CROSSINGS); do \
		$(CROSSING_SIM) --corner $$case --out build/crossings/$$case > build/crossings/$$case.out 2>&1; \
		[ $$? -le 1 ] || { cat build/crossings/$$case.out; exit 1; }; \
	done; \
	$(MODULE) kobfgsizer.crossings build/crossings --config $(CROSSING_CONFIG) --cell $(CELL) \
		--cases "$(shell echo $(CROSSINGS) | tr ' ' ,)" \
		--command "$(CROSSING_SIM) --corner CASE --out build/crossings/CASE" -o $(CROSSING_DOC)

HAND := $(MODULE) kobfgsizer.handcalc $(SPEC) --work build/hand --compare --corners signoff/$(CELL).limits.toml

hand: setup
	rm -rf build/hand
	$(HAND) --command "$(HAND)" -o doc/$(CELL)_hand.rst

# area model and FG parasitic allowance of the search, from drawn layouts
area: setup
	$(MODULE) kobfgsizer.area specs/$(CELL).search.yaml --work build/area -o specs/$(CELL).area.yaml

mc: all
	$(MC_SIM) > build/mc.out 2>&1 || { cat build/mc.out; exit 1; }
	$(MODULE) kobfgsizer.montecarlo build/mc --samples 500 --command "$(MC_SIM)" --verdicts build/mc.out \
		--limits signoff/$(CELL).limits.toml -o doc/$(CELL)_mc.rst --plot doc/$(CELL)_mc.png

# refit the current map's cards to the extracted cell's benches of the
# sign-off run, which model-check then holds them against
veriloga: signoff
	$(VA) fit build/signoff/$(CELL) --cell $(CELL) --limits signoff/$(CELL).limits.toml \
		--command "signoff run signoff/$(CELL).toml" -o cells/$(CELL)_map.lib
	$(call VA_COMPARE,$(CELL)) --lib cells/$(CELL)_map.lib --work build/veriloga/$(CELL) \
		--command "signoff run signoff/$(CELL).toml" -o doc/$(CELL)_veriloga.rst

# erase and injection loop of the stated behavioural model, at tt
programming: setup
	rm -rf build/programming
	$(MODULE) kobfgsizer.programming $(SPEC) --work build/programming --va cells/fg_inject_erase.va \
		--command "make programming" -o doc/$(CELL)_programming.rst

clean:
	rm -rf build
