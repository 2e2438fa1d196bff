# inv_chain: 24 x minirail__inv_1 between ports (flow/run_block.sh inv_chain <build-dir>)
MINIRAIL_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME = inv_chain
export DESIGN_NICKNAME = inv_chain
export PLATFORM = minirail
export PLATFORM_DIR ?= $(abspath $(MINIRAIL_BLOCK_DIR)/../../platform/minirail)
export VERILOG_FILES = $(MINIRAIL_BLOCK_DIR)/inv_chain.v
export SDC_FILE = $(MINIRAIL_BLOCK_DIR)/constraint.sdc

# Die/core on the site (0.46) and row (2.38) grid: core 86 sites x 17 rows.
export DIE_AREA  = 0 0 59.80 59.50
export CORE_AREA = 10.12 9.52 49.68 49.98
export PLACE_DENSITY = 0.30
