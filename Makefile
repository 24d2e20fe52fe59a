# drape-solve build

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

KIT := $(PDK_ROOT)/$(PDK)
CMAKE_TREE := build/cmake
DRAPE := $(CMAKE_TREE)/bin/drape
DRAPE_TESTS := $(CMAKE_TREE)/drape_tests
TEMPLATE := template/drape.toml

# Run a step and print its wall time
STEP := tools/step.sh

# Read the cell list that signoff/drape.toml includes
LIBRARY := cells/library.toml
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("$(LIBRARY)", "rb"))["library"]["cells"])')
ifeq ($(strip $(CELLS)),)
  $(error no cell read from $(LIBRARY))
endif
PACKAGES := nlohmann-json3-dev libtomlplusplus-dev catch2 cmake g++ ccache make rsync patch python3 python3-numpy tcl

# Compile through ccache, with each tree's root as its base, so that a copy of the tree, such as those that
# signoff makes for its faults, finds the objects of this build in the one cache and compiles only what its
# patch changes
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_DIR ?= $(HOME)/.cache/ccache

SUDO := $(shell [ "$$(id -u)" -ne 0 ] && command -v sudo >/dev/null && echo sudo -n)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt
TEST_SOURCES := $(wildcard tests/unit/*.cpp tests/unit/*.h)

.PHONY: all deps drape cells cell block pictures lib verilog benchmark views check test review bench bench-extracted bench-gates-extracted sizing hold domino domino-model budget signoff signoff-dense faultcell clean
.DELETE_ON_ERROR:
.SECONDARY:

all: deps drape cells block pictures lib verilog

# Install missing packages
deps:
	@missing=""; for package in $(PACKAGES); do \
	  dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q "install ok installed" || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q --no-install-recommends $$missing; \
	else echo "packages present"; fi

# Build drape, and its Catch2 cases for make test
# A copied tree keeps the cache of its origin, which CMake refuses, so start that cache afresh.
drape: $(DRAPE)

$(DRAPE): $(SOURCES) | deps
	@if [ -f $(CMAKE_TREE)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_TREE)/CMakeCache.txt; then \
	  echo "cmake cache from another tree, starting afresh"; rm -rf $(CMAKE_TREE); fi
	cmake -S . -B $(CMAKE_TREE) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
	cmake --build $(CMAKE_TREE) --target drape -j$$(nproc)
	@touch $@

$(DRAPE_TESTS): $(DRAPE) $(TEST_SOURCES)
	$(STEP) build-tests cmake --build $(CMAKE_TREE) --target drape_tests -j$$(nproc)
	@touch $@

# Draw every cell
cells: $(foreach cell,$(CELLS),build/gds/$(cell).gds build/cells/$(cell).spice) build/lef/drape_site.lef

# Draw one cell
cell: deps drape
	@test -n "$(CELL)" || { echo "cell needs CELL=name"; exit 2; }
	$(MAKE) build/gds/$(CELL).gds

# Write both phases of a power-clocked schematic by renaming PC, never from the layout
build/cells/%_vpc.spice: cells/%.spice
	@mkdir -p $(@D)
	sed -e 's/\bPC\b/VPC/g' -e 's/^\.subckt $* /.subckt $*_vpc /' $< > $@

build/cells/%_vpcb.spice: cells/%.spice
	@mkdir -p $(@D)
	sed -e 's/\bPC\b/VPCB/g' -e 's/^\.subckt $* /.subckt $*_vpcb /' $< > $@

build/cells/%.spice: cells/%.spice
	@mkdir -p $(@D)
	cp $< $@

# Draw a cell, with the drape options of its schematic's "* drape:" line
build/gds/%.gds: build/cells/%.spice $(DRAPE) $(TEMPLATE)
	@mkdir -p build/gds build/lef build/drape
	$(DRAPE) --rules $(KIT) --template $(TEMPLATE) --netlist $< --cell $* \
	  --gds $@ --lef build/lef/$*.lef --report build/drape/$*.json $$(sed -n 's/^\* drape: //p' $<)

build/lef/drape_site.lef: lef/drape_site.lef
	@mkdir -p $(@D)
	cp $< $@

# Place and route every block
# Give each block its netlist, and its rows and utilisation where the flow's 4 rows at 50 % do not serve
BLOCKS := allcells dense
BLOCK_NETLIST_allcells := block/allcells.v
BLOCK_EVERY_CELL_allcells := 1
BLOCK_NETLIST_dense := tests/cases/dense/dense.v
BLOCK_ROWS_dense := 15
BLOCK_UTILISATION_dense := 0.8
BLOCK_CELLS := $(CELLS)
BLOCK_LEFS ?= $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/drape_site.lef \
  $(foreach cell,$(BLOCK_CELLS),build/lef/$(cell).lef)
BLOCK_GDS ?= $(foreach cell,$(BLOCK_CELLS),build/gds/$(cell).gds)
BLOCK_THREADS ?= 3
RULE_VALUES := $(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
LAYER_MAP := $(KIT)/libs.tech/klayout/tech/sg13g2.map

BLOCK_ODB := $(foreach block,$(BLOCKS),build/block/$(block)/final.odb)
BLOCK_LAYOUTS := $(BLOCK_ODB:.odb=.gds)

block: $(BLOCK_LAYOUTS)

# Static pattern rules make a missing cell view an error rather than a reason to
# keep an old result. A cell's LEF is written with its GDS, so the GDS stands for both.
.SECONDEXPANSION:
$(BLOCK_ODB): build/block/%/final.odb: $$(BLOCK_NETLIST_$$*) $(wildcard block/*.tcl) $(BLOCK_GDS) \
  $(filter-out build/lef/%,$(BLOCK_LEFS))
	@mkdir -p $(@D)
	rm -f $(@D)/final.* $(@D)/failed.odb $(@D)/report.txt
	DESIGN=$* VERILOG=$< OUT=$(@D) LEFS="$(BLOCK_LEFS)" RULES=$(RULE_VALUES) \
	  ROWS=$(BLOCK_ROWS_$*) UTILISATION=$(BLOCK_UTILISATION_$*) EVERY_CELL=$(BLOCK_EVERY_CELL_$*) \
	  openroad -exit -no_init -threads $(BLOCK_THREADS) -log $(@D)/flow.log block/flow.tcl

$(BLOCK_LAYOUTS): build/block/%/final.gds: build/block/%/final.odb block/gds.py
	klayout -zz -r block/gds.py -rd design=$* -rd def=$(@D)/final.def -rd lefs="$(BLOCK_LEFS)" \
	  -rd cells="$(BLOCK_GDS)" -rd map=$(LAYER_MAP) -rd out=$@

# Draw every cell and block for the user guide, with the PDK's layer colours
LAYER_COLOURS := $(KIT)/libs.tech/klayout/tech/sg13g2.lyp
CELL_PICTURES := $(foreach cell,$(CELLS),build/pictures/$(cell).png)
BLOCK_PICTURES := $(foreach block,$(BLOCKS),build/pictures/$(block).png)

pictures: $(CELL_PICTURES) $(BLOCK_PICTURES)

$(CELL_PICTURES): build/pictures/%.png: build/gds/%.gds tools/png.py
	@mkdir -p $(@D)
	klayout -zz -r tools/png.py -rd gds=$< -rd lyp=$(LAYER_COLOURS) -rd out=$@

$(BLOCK_PICTURES): build/pictures/%.png: build/block/%/final.gds tools/png.py
	@mkdir -p $(@D)
	klayout -zz -r tools/png.py -rd gds=$< -rd lyp=$(LAYER_COLOURS) -rd out=$@

# Draw every cell one at a time and tabulate the reports
benchmark: drape $(foreach cell,$(CELLS),build/cells/$(cell).spice)
	rm -rf build/benchmark
	mkdir -p build/benchmark
	$(foreach cell,$(CELLS),$(DRAPE) --rules $(KIT) --template $(TEMPLATE) --netlist build/cells/$(cell).spice \
	  --cell $(cell) --gds build/benchmark/$(cell).gds --lef build/benchmark/$(cell).lef \
	  --report build/benchmark/$(cell).json $$(sed -n 's/^\* drape: //p' build/cells/$(cell).spice) &&) true
	python3 tools/drawing_table.py $(foreach cell,$(CELLS),build/benchmark/$(cell).json) > build/benchmark/table.txt
	cat build/benchmark/table.txt

# Draw the reach set, netlists beyond the library, judge what was drawn and tabulate it
# A drape failure is a result of the set, so each run keeps drape's exit status beside its report and make
# goes on. signoff/drape_reach.toml includes build/reach/drawn.toml, written here with only the netlists whose GDS
# exists, so that a netlist that drape could not draw is a failed row and never a missing layout in signoff.
# The target never names $(DRAPE) as a prerequisite, because it must draw with the binary at hand.
REACH := $(sort $(basename $(notdir $(wildcard tests/cases/reach/*.spice))))
REACH_LAYERS := $(KIT)/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc

.PHONY: reach
reach:
	@test -x $(DRAPE) || { echo "reach needs $(DRAPE), which make drape builds"; exit 2; }
	rm -rf build/reach build/signoff/drape_reach
	$(MAKE) --no-print-directory $(foreach name,$(REACH),build/reach/$(name)/drape.exit) build/reach/drape_tap/drape_tap.gds
	{ echo "[library]"; echo "cells = ["; for name in $(REACH); do \
	  if [ -f build/reach/$$name/$$name.gds ]; then echo "  \"$$name\","; fi; done; echo "]"; } > build/reach/drawn.toml
	signoff run signoff/drape_reach.toml --only drc,lvs || echo "signoff ended with exit status $$?, see the table"
	python3 tools/reach_table.py --netlists tests/cases/reach --runs build/reach --signoff build/signoff/drape_reach/report.json \
	  --layers $(REACH_LAYERS) --tap drape_tap $(REACH) > build/reach/table.txt; status=$$?; \
	  cat build/reach/table.txt; exit $$status

# Draw one reach netlist, keeping drape's exit status
build/reach/%/drape.exit: tests/cases/reach/%.spice
	@mkdir -p $(@D)
	$(DRAPE) --rules $(KIT) --template $(TEMPLATE) --netlist $< --cell $* --gds $(@D)/$*.gds --lef $(@D)/$*.lef \
	  --report $(@D)/$*.json $$(sed -n 's/^\* drape: //p' $<) > $(@D)/drape.log 2>&1; echo $$? > $@
	@summary=$$(grep "^drape: $* " $(@D)/drape.log | tail -n 1); echo "$${summary:-drape: $* exited $$(cat $@) with no summary}"

# Draw the tap that the reach cells' DRC places them between
build/reach/drape_tap/drape_tap.gds: cells/drape_tap.spice
	@mkdir -p $(@D)
	$(DRAPE) --rules $(KIT) --template $(TEMPLATE) --netlist $< --cell drape_tap --gds $@ --lef $(@D)/drape_tap.lef \
	  --report $(@D)/drape_tap.json $$(sed -n 's/^\* drape: //p' $<)

# Refresh the committed LEF
views: cells lib verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

# Redraw one cell, as a fault build does
faultcell: deps drape
	@test -n "$(CELL)" || { echo "faultcell needs CELL=name"; exit 2; }
	rm -f build/gds/$(CELL).gds
	$(MAKE) build/gds/$(CELL).gds

# Check everything, each step printing its wall time
check: test review bench budget signoff signoff-dense

test: $(DRAPE_TESTS)
	$(STEP) ctest ctest --test-dir $(CMAKE_TREE) --output-on-failure -j$$(nproc)
	$(STEP) unittest python3 -m unittest discover -v -s tests/unit -p 'test_*.py'

review:
	$(STEP) review bash bench/review/check.sh

# Run the circuit benches, reduced for CI (make sizing runs the whole sweep). A schematic case that an
# extracted bench runs at the same corner, load and phase is left to that bench (the Cells page lists them).
bench: build/cells/drape_lpal_inv_vpc.spice build/cells/drape_lpal_inv_vpcb.spice bench-extracted bench-gates-extracted \
  domino-model
	$(STEP) sizing-ci python3 bench/sizing.py --list ci
	$(STEP) gates python3 bench/gates.py --list ci --jobs $$(nproc)

# Run the hold bench on the schematics, whose six cases signoff's hold bench runs on the extracted cells in CI
hold: build/cells/drape_lpal_inv_vpc.spice build/cells/drape_lpal_inv_vpcb.spice
	$(STEP) hold python3 bench/hold.py

# Check the drawing budget of the architecture on the reports of the cells just drawn
# Compare the domino buffer's keepers on the schematics, whose chosen cell signoff's domino bench runs extracted
domino: build/cells/drape_domino_buf.spice
	$(STEP) domino python3 bench/domino.py --study

# Compare the shipped domino model with the extracted cell in the domino bench's adiabatic case
domino-model: build/extracted/drape_domino_buf.spice
	$(STEP) domino-model python3 bench/domino_model.py --jobs $$(nproc)

budget: cells
	$(STEP) budget python3 tools/budget.py --limit 250 $(foreach cell,$(CELLS),build/drape/$(cell).json)

sizing:
	python3 bench/sizing.py --list cases --json build/bench/cases.json
	python3 bench/sizing.py --list sweep --json build/bench/sweep.json
	python3 bench/sizing.py --list explored --json build/bench/explored.json
	python3 bench/sizing_table.py build/bench/cases.json build/bench/sweep.json build/bench/explored.json \
	  > build/bench/sizing_table.rst
	cp build/bench/sizing_table.rst doc/sizing_table.rst

# Run the PAL chain on the extracted cells, at the cases that the landed core and the three-device stack failed,
# and the LPAL chain in the energy-saving scheme at the light loads of the hot fast corner
EXTRACTED_PAL := build/extracted/drape_pal_inv_vpc.spice build/extracted/drape_pal_inv_vpcb.spice
EXTRACTED_LPAL := build/extracted/drape_lpal_inv_vpc.spice build/extracted/drape_lpal_inv_vpcb.spice
EXTRACTED_AND2 := build/extracted/drape_lpal_and2_vpc.spice build/extracted/drape_lpal_and2_vpcb.spice
EXTRACTED_XOR2 := build/extracted/drape_lpal_xor2_vpc.spice build/extracted/drape_lpal_xor2_vpcb.spice

$(EXTRACTED_PAL) &: build/gds/drape_pal_inv_vpc.gds build/gds/drape_pal_inv_vpcb.gds build/cells/drape_pal_inv_vpc.spice build/cells/drape_pal_inv_vpcb.spice
	$(STEP) extract-pal_inv signoff extract signoff/drape.toml drape_pal_inv_vpc drape_pal_inv_vpcb

$(EXTRACTED_LPAL) &: build/gds/drape_lpal_inv_vpc.gds build/gds/drape_lpal_inv_vpcb.gds build/cells/drape_lpal_inv_vpc.spice build/cells/drape_lpal_inv_vpcb.spice
	$(STEP) extract-lpal_inv signoff extract signoff/drape.toml drape_lpal_inv_vpc drape_lpal_inv_vpcb

$(EXTRACTED_AND2) &: build/gds/drape_lpal_and2_vpc.gds build/gds/drape_lpal_and2_vpcb.gds build/cells/drape_lpal_and2_vpc.spice build/cells/drape_lpal_and2_vpcb.spice
	$(STEP) extract-lpal_and2 signoff extract signoff/drape.toml drape_lpal_and2_vpc drape_lpal_and2_vpcb

$(EXTRACTED_XOR2) &: build/gds/drape_lpal_xor2_vpc.gds build/gds/drape_lpal_xor2_vpcb.gds build/cells/drape_lpal_xor2_vpc.spice build/cells/drape_lpal_xor2_vpcb.spice
	$(STEP) extract-lpal_xor2 signoff extract signoff/drape.toml drape_lpal_xor2_vpc drape_lpal_xor2_vpcb

# Extract the other cells in one run
EXTRACTED_REST := $(foreach cell,$(filter-out drape_pal_inv_% drape_lpal_%,$(CELLS)),build/extracted/$(cell).spice)

$(EXTRACTED_REST) &: $(EXTRACTED_REST:build/extracted/%.spice=build/gds/%.gds) $(EXTRACTED_REST:build/extracted/%.spice=build/cells/%.spice)
	$(STEP) extract-rest signoff extract signoff/drape.toml $(EXTRACTED_REST:build/extracted/%.spice=%)

# Characterise the cells of char/cells.toml at the three locked corners, and write every Verilog model with
# the typical Liberty's delays; a cell that the characteriser does not hold yet gets a model without delays
CHAR_CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("char/cells.toml", "rb")))')
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBERTY := $(foreach corner,$(CORNERS),build/lib/drape_$(corner).lib)
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
UNTIMED := $(filter-out $(CHAR_CELLS),$(CELLS))

lib: $(LIBERTY)

verilog: $(VERILOG)

$(LIBERTY) &: char/characterise.py char/liberty.py char/waveform.py char/cells.toml signoff/drape.limits.toml \
  $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice build/gds/$(cell).gds)
	$(STEP) char python3 char/characterise.py

$(VERILOG) &: char/specify.py build/lib/drape_typ_1p20V_25C.lib $(wildcard cells/*.v)
	python3 char/specify.py $(if $(UNTIMED),--untimed $(UNTIMED) --) $(CELLS)

# Run the chains on their extracted cells side by side, one ngspice thread each, a case being
# kind_corner_temperature_load
EXTRACTED_CHAINS := $(shell python3 bench/sizing.py --extracted-names)
ifeq ($(strip $(EXTRACTED_CHAINS)),)
  $(error no extracted chain read from bench/sizing.py)
endif
case_word = $(word $(2),$(subst _, ,$(1)))

bench-extracted: $(EXTRACTED_PAL) $(EXTRACTED_LPAL)
	@mkdir -p build/bench/extracted
	$(STEP) chains-extracted $(MAKE) --no-print-directory -j$$(nproc) \
	  $(foreach case,$(EXTRACTED_CHAINS),build/bench/extracted/$(case).json)

build/bench/extracted/%.json: FORCE
	$(STEP) chain-$* python3 bench/chain.py --chain $(call case_word,$*,1) \
	  $(foreach netlist,$(if $(filter pal,$(call case_word,$*,1)),$(EXTRACTED_PAL),$(EXTRACTED_LPAL)),--netlist $(netlist)) \
	  --cell-vpc drape_$(call case_word,$*,1)_inv_vpc --cell-vpcb drape_$(call case_word,$*,1)_inv_vpcb \
	  --corner $(call case_word,$*,2) --temp $(call case_word,$*,3) --load $(call case_word,$*,4) \
	  --run build/bench/extracted/$* --json $@ --require-pass > build/bench/extracted/$*.txt 2>&1 \
	  || { cat build/bench/extracted/$*.txt; exit 1; }
	@cat build/bench/extracted/$*.txt

.PHONY: FORCE
FORCE:

# Run the gate bench on the extracted AND2 and XOR2 between extracted LPAL inverters
bench-gates-extracted: $(EXTRACTED_LPAL) $(EXTRACTED_AND2) $(EXTRACTED_XOR2)
	@mkdir -p build/bench
	$(STEP) gates-extracted python3 bench/gates.py --extracted build/extracted --gate and2 --gate xor2 --jobs $$(nproc) \
	  --json build/bench/gates_extracted.json

signoff: cells lib verilog
	$(STEP) signoff signoff run signoff/drape.toml

# Judge the dense block with its own configuration
signoff-dense: build/block/dense/final.gds
	$(STEP) signoff-dense signoff run signoff/dense.toml --only routed

clean:
	rm -rf build
