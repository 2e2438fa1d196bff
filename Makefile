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
# a working cargo and rustc (setup/rust.sh), first on PATH for every recipe
RUST_BIN := $(CURDIR)/$(BUILD)/rust/bin
export PATH := $(RUST_BIN):$(PATH)

.PHONY: library test venv rust bin cells pex char golden readme-table clean

library: char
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

# layout of every cell (CP-SAT through the venv's driver), merged LEF and GDS
cells: $(BIN) $(VENV)/.stamp
	MINIRAIL_PYTHON=$(VENV)/bin/python $(BIN) --out $(BUILD)/cells --lib $(BUILD)/lib $(addprefix cells/,$(CELLS))

# Magic extraction with capacitance, the netlist Liberty is made from
pex: cells
	@set -e; for c in $(LOGIC); do \
	  signoff/pex.sh $(BUILD)/cells/$$c/minirail__$$c.gds minirail__$$c $(BUILD)/pex/$$c cells/$$c/$$c.cdl; done

# Liberty, Verilog and datasheet from our own ngspice runs on the extracted cells
char: pex
	JOBS=2 char/run_char.sh $(BUILD)/char '$(CURDIR)/$(BUILD)/pex/{cell}/minirail__{cell}.pex.spice' $(BUILD)/lib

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
