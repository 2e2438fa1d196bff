# antenna_long: a planted case, not a block of the library's (tests/checks/antenna_block.py runs it with
# flow/run_block.sh, BLOCK naming this folder). One nand2 in a core 276 um wide and 33 um high, its
# input a from the left edge: a met wire about a core's width long ends on 0.17 um2 of gate, which the
# kit tech LEF's side-area ratio (400 for a net without diffusion) does not allow.
MINIRAIL_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME = antenna_long
export DESIGN_NICKNAME = antenna_long
export PLATFORM = minirail
export PLATFORM_DIR ?= $(abspath $(MINIRAIL_BLOCK_DIR)/../../../flow/platform/minirail)
export VERILOG_FILES = $(MINIRAIL_BLOCK_DIR)/antenna_long.v
export SDC_FILE = $(MINIRAIL_BLOCK_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(MINIRAIL_BLOCK_DIR)/io.tcl
# core 600 sites x 14 rows on the site (0.46) and row (2.38) grid (the met5 straps need 12 rows)
export DIE_AREA  = 0 0 296.24 52.36
export CORE_AREA = 10.12 9.52 286.12 42.84
export PLACE_DENSITY = 0.30
# no input buffer: the port's wire reaches the gate itself
export DONT_BUFFER_PORTS = 1
# routed on met1-met3 only: a's wire stays on met3 with no higher layer to hop onto, so the repair cannot
# break it with a jumper and must put a diode on it
export MAX_ROUTING_LAYER = met3
export MIN_CLK_ROUTING_LAYER = met2
