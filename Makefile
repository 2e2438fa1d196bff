# minirail: `make library` builds the library into build/; `make test` runs every check.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
BUILD   ?= build
BIN     := target/release/minirail
VENV    := $(BUILD)/venv
CELLS   := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.cdl))))
# cells with devices (transistors, or the antenna cell's diode): the ones extraction and characterization serve
LOGIC   := $(sort $(foreach c,$(CELLS),$(if $(shell grep -il '^[xmd]' cells/$(c)/$(c).cdl),$(c))))
LIB     := minirail_tt_025C_1v80.lib
# what the generator reads besides a cell's own folder: a change here regenerates every cell
GEN_INPUTS := $(BIN) $(VENV)/.stamp solver/cpsat_driver.py $(wildcard tech/sky130/*.csv tech/sky130/*.txt)
gds_of = $(BUILD)/cells/$(1)/minirail__$(1).gds
pex_of = $(BUILD)/pex/$(1)/minirail__$(1).pex.spice

# every target but these needs the kit: without it, stop before anything is built
NO_KIT_GOALS := clean rust venv bin
ifneq ($(filter-out $(NO_KIT_GOALS),$(or $(MAKECMDGOALS),library)),)
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error nokit: no process kit at $$PDK_ROOT/$$PDK ($(PDK_ROOT)/$(PDK)); nothing was built)
endif
endif
# a working cargo and rustc (setup/rust.sh), first on PATH for every recipe
RUST_BIN := $(CURDIR)/$(BUILD)/rust/bin
export PATH := $(RUST_BIN):$(PATH)

.PHONY: library test venv rust bin cells pex char netlist golden readme-table clean

library: char netlist
	@echo "library in $(BUILD)/lib:"; ls $(BUILD)/lib

venv: $(VENV)/.stamp
$(VENV)/.stamp: solver/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r solver/requirements.txt
	touch $@

rust:
	@setup/rust.sh $(RUST_BIN)

bin: $(BIN)
$(BIN): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs) | rust
	cargo build --release --locked

# layout of every cell (CP-SAT through the venv's driver), one run per cell: only a cell whose CDL or
# spec.md, the rule table or the binary changed is generated again
define CELL_RULE
$(call gds_of,$(1)): cells/$(1)/$(1).cdl $(wildcard cells/$(1)/spec.md) $(GEN_INPUTS)
	MINIRAIL_PYTHON=$(VENV)/bin/python $(BIN) --out $(BUILD)/cells cells/$(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULE,$(c))))

# the merged LEF and GDS of all cells
$(BUILD)/lib/minirail.lef $(BUILD)/lib/minirail.gds &: $(foreach c,$(CELLS),$(call gds_of,$(c))) $(BIN)
	$(BIN) --merge --lib $(BUILD)/lib $(addprefix $(BUILD)/cells/,$(CELLS))
cells: $(BUILD)/lib/minirail.lef

# Magic extraction with capacitance, the netlist Liberty is made from
define PEX_RULE
$(call pex_of,$(1)): $(call gds_of,$(1)) cells/$(1)/$(1).cdl signoff/pex.sh signoff/extract_pex.tcl
	signoff/pex.sh $(call gds_of,$(1)) minirail__$(1) $(BUILD)/pex/$(1) cells/$(1)/$(1).cdl
endef
$(foreach c,$(LOGIC),$(eval $(call PEX_RULE,$(c))))
pex: $(foreach c,$(LOGIC),$(call pex_of,$(c)))

# Liberty, Verilog and datasheet from our own ngspice runs on the extracted cells (run_char.sh runs
# again only the cells whose netlist or characterizer changed)
$(BUILD)/lib/$(LIB): $(foreach c,$(LOGIC),$(call pex_of,$(c))) $(BUILD)/lib/minirail.lef $(wildcard char/*.py char/*.sh char/cells.json)
	JOBS=2 char/run_char.sh $(BUILD)/char '$(CURDIR)/$(BUILD)/pex/{cell}/minirail__{cell}.pex.spice' $(BUILD)/lib
char: $(BUILD)/lib/$(LIB)

# the library netlist for block LVS: every cell's subckt in build/lib/minirail.cdl, and a SPICE copy
netlist: $(BUILD)/lib/minirail.cdl
$(BUILD)/lib/minirail.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) flow/library_netlist.py signoff/diode_cards.py
	python3 flow/library_netlist.py --cdl $@ --spice $(BUILD)/lib/minirail.spice $(filter %.cdl,$^)

# refresh the committed views from a fresh build (the only way golden files change)
golden: library
	cp $(BUILD)/lib/minirail.lef lef/minirail.lef
	cp $(BUILD)/lib/$(LIB) $(BUILD)/lib/minirail.v $(BUILD)/lib/datasheet.md char/

# the README's table of every logic cell against the kit's same-named cell (signoff/kit_compare.py)
readme-table: pex
	python3 signoff/kit_compare.py --build $(BUILD)

test: venv bin
	python3 tests/run_tests.py

clean:
	rm -rf $(BUILD)

# a picture of the routed alu8 block: its 6_final.gds (flow/run_block.sh runs first if there is
# none; it needs the views of `make library`) drawn by KLayout in batch mode into build/alu8.png
.PHONY: block-picture
block-picture:
	@[ -f $(BUILD)/flow/alu8/results/minirail/alu8/base/6_final.gds ] || flow/run_block.sh $(BUILD)/flow/alu8
	python3 flow/block_picture.py $(BUILD)/flow/alu8/results/minirail/alu8/base/6_final.gds $(BUILD)/alu8.png

# the two-supply block lv_island the same way, its n-wells shown (the island's rows, the empty row
# under them, the level shifters' own wells): build/lv_island.png (not committed)
.PHONY: island-picture
island-picture:
	@[ -f $(BUILD)/flow/lv_island/results/minirail/lv_island/base/6_final.gds ] || BLOCK=lv_island flow/run_block.sh $(BUILD)/flow/lv_island
	python3 flow/block_picture.py $(BUILD)/flow/lv_island/results/minirail/lv_island/base/6_final.gds $(BUILD)/lv_island.png 1000 --wells
