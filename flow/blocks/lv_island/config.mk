# lv_island: a VDDL island beside 1.8 V logic (spec.md; BLOCK=lv_island flow/run_block.sh <build-dir>).
# The island is the platform's "two supplies" setup (flow/platform/minirail/config.mk, island.tcl).
MINIRAIL_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME = lv_island
export DESIGN_NICKNAME = lv_island
export PLATFORM = minirail
export PLATFORM_DIR ?= $(abspath $(MINIRAIL_BLOCK_DIR)/../../platform/minirail)
export VERILOG_FILES = $(MINIRAIL_BLOCK_DIR)/lv_island.v
export SDC_FILE = $(MINIRAIL_BLOCK_DIR)/constraint.sdc

# Die/core on the site (0.46) and row (2.38) grid: core 100 sites x 15 rows, of which the top 4
# are the island, the row under them the gap, and the 10 below the 1.8 V top.
export DIE_AREA  = 0 0 64.4 54.74
export CORE_AREA = 9.2 9.52 55.2 45.22
export PLACE_DENSITY = 0.50

# The island: u_island's cells on VDDL. Yosys keeps its module so that its cells keep the
# u_island/ prefix the platform finds them by (and no logic moves across the domain boundary).
export SYNTH_KEEP_MODULES = lv_island_core
export MINIRAIL_ISLAND = u_island
export MINIRAIL_ISLAND_ROWS = 4
export MINIRAIL_ISLAND_NET = VDDL
# island inputs on the top edge, next to the island (the rest wherever the placer likes)
export IO_CONSTRAINTS = $(MINIRAIL_BLOCK_DIR)/io.tcl
