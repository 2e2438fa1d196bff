# alu8: small combinational 8-bit ALU whose routed netlist uses every minirail logic cell
# (BLOCK=alu8 flow/run_block.sh <build-dir>)
MINIRAIL_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME = alu8
export DESIGN_NICKNAME = alu8
export PLATFORM = minirail
export PLATFORM_DIR ?= $(abspath $(MINIRAIL_BLOCK_DIR)/../../platform/minirail)
export VERILOG_FILES = $(MINIRAIL_BLOCK_DIR)/alu8.v
export SDC_FILE = $(MINIRAIL_BLOCK_DIR)/constraint.sdc

# Die/core on the site (0.46) and row (2.38) grid: core 108 sites x 21 rows.
export DIE_AREA  = 0 0 69.92 69.02
export CORE_AREA = 10.12 9.52 59.80 59.50
export PLACE_DENSITY = 0.50

# The constant output id[3:0] (alu8.v) needs the tie cell (minirail__tie_1 HI/LO, the
# platform's TIEHI/TIELO_CELL_AND_PORT); without it Yosys would stop at `check -assert` on
# hilomap's undriven wires, so say why first.
ifneq ($(wildcard $(MINIRAIL_LIB)),)
ifeq ($(shell grep -c 'cell *( *"\{0,1\}minirail__tie_1"\{0,1\} *)' $(MINIRAIL_LIB)),0)
$(error alu8 needs the tie cell minirail__tie_1, which $(MINIRAIL_LIB) does not have)
endif
endif
