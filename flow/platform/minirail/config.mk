# ORFS platform for the minirail SKY130 7-track library (row 2.38 um, SITE minirail_site 0.46 x 2.38).
# Used with PLATFORM=minirail and PLATFORM_DIR pointing here (flow/run_block.sh sets both).
# Kit and ORFS files are read in place; nothing from them is copied here.
#
# Library views (override on the command line / environment to drop in other files):
#   MINIRAIL_LEF  cell LEF; declares SITE minirail_site and minirail_dbl_site (default build/lib/minirail.lef)
#   MINIRAIL_LIB  Liberty   (default char/minirail_tt_025C_1v80.lib)
#   MINIRAIL_GDS  cell GDS  (default build/lib/minirail.gds)
#   MINIRAIL_ROOT repository root (default: three levels up from PLATFORM_DIR; run_block.sh sets it)

export PROCESS = 130

MINIRAIL_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)
export MINIRAIL_LEF ?= $(MINIRAIL_ROOT)/build/lib/minirail.lef
export MINIRAIL_LIB ?= $(MINIRAIL_ROOT)/char/minirail_tt_025C_1v80.lib
export MINIRAIL_GDS ?= $(MINIRAIL_ROOT)/build/lib/minirail.gds

#-----------------------------------------------------
# Two supplies: a block that names MINIRAIL_ISLAND (the hierarchical instance on the second
# supply) and MINIRAIL_ISLAND_ROWS (the core's top rows it takes) gets a VDDL island: its own rows
# in a voltage area, the level shifters fixed under it, a VDDL/VGND grid over it on met1-met3, and
# supply nets VPWR, VGND and VDDL (island.tcl). Set before the defaults below, which then keep them.
#-----------------------------------------------------
ifneq ($(MINIRAIL_ISLAND),)
export MINIRAIL_ISLAND_NET ?= VDDL
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/island_domain.tcl
export FOOTPRINT_TCL ?= $(PLATFORM_DIR)/island_rows.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/island_taps.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/island_pdn.tcl
export POST_PDN_TCL ?= $(PLATFORM_DIR)/island_straps.tcl
export PRE_FINAL_REPORT_TCL ?= $(PLATFORM_DIR)/island_supplies.tcl
export PWR_NETS_VOLTAGES ?= VPWR 1.8 $(MINIRAIL_ISLAND_NET) 1.2
export GND_NETS_VOLTAGES ?= VGND 0.0
# improve_placement left two island cells 1 DBU off the site grid (DPL-0006 at check_placement)
export ENABLE_DPO ?= 0
endif

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# Kit tech LEF, read in place. Its SITEs (unithd, unithddbl) are unused; ours come from MINIRAIL_LEF.
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(MINIRAIL_LEF)
export LIB_FILES = $(MINIRAIL_LIB) $(ADDITIONAL_LIBS)
export GDS_FILES = $(MINIRAIL_GDS) $(ADDITIONAL_GDS)

# Physical-only cells: the tools must never use them as logic (Yosys/ABC, the resizer, CTS).
# Every logic cell (inv_1/2/4, buf_1/2/4, nand2_1, nor2_1) is usable.
export DONT_USE_CELLS += minirail__tap_1 minirail__fill_1
export DONT_USE_CELLS += minirail__iso0_1 minirail__iso1_1  # isolation cells: only the power-intent flow (UPF, flow/signoff/upf_iso.sh) inserts them; ABC would take them as and2 / or2b
export DONT_USE_CELLS += minirail__lsbuf_lh_1  # level shifters: only the power-intent flow inserts them; ABC or the resizer would take one as a buffer (X = A)
export DONT_USE_CELLS += minirail__diode_2  # the antenna diode: only the router's antenna repair places it; it is no logic

export FILL_CELLS ?= minirail__fill_1

#-----------------------------------------------------
# Synthesis (Yosys)
#-----------------------------------------------------
# ABC's area script: 0.46-0.91 of the speed script's energy on alu8 and lv_island, faster there too (flow/abc_script_energy.py)
export ABC_AREA ?= 1
# Smallest buffer: Yosys insbuf (pass-through port-to-port wires, SYNTH_INSBUF defaults to 1).
export MIN_BUF_CELL_AND_PORTS ?= minirail__buf_1 A X
# ABC's driver cell for its input-drive model.
export ABC_DRIVER_CELL ?= minirail__buf_1
export ABC_LOAD_IN_FF ?= 5
# Tie cells: minirail__tie_1 has a tie-high output HI and a tie-low output LO. Yosys hilomap
# (synth.tcl, -singleton) maps every constant that survives synthesis onto one HI and one LO
# driver, and repair_tie_fanout (floorplan, SKIP_REPAIR_TIE_FANOUT unset) gives each load its
# own tie cell next to it. A block whose constants all fold into logic gets no tie cell.
export TIEHI_CELL_AND_PORT ?= minirail__tie_1 HI
export TIELO_CELL_AND_PORT ?= minirail__tie_1 LO
export POST_SYNTH_TCL ?= $(PLATFORM_DIR)/post_synth.tcl
# No latch/clock-gate/adder/flop cells: LATCH_MAP_FILE, CLKGATE_MAP_FILE, ADDER_MAP_FILE
# unset; dfflibmap finds nothing to map, which is fine for flop-less netlists.

#-----------------------------------------------------
# Sizing / buffering
#-----------------------------------------------------
# The ORFS defaults run: repair_timing at floorplan, buffer_ports and timing-driven global
# placement (3_3), repair_design (3_4), repair_timing after CTS (4_1) and after global
# route (5_1). The two variables below are the ORFS defaults, stated here because this
# platform used to switch them off.
export DONT_BUFFER_PORTS ?= 0
export GPL_TIMING_DRIVEN ?= 1
# Resize only within a Liberty cell_footprint (minirail__inv, minirail__buf, ...).
export MATCH_CELL_FOOTPRINT ?= 1
# Clock tree buffers for designs with registers. A flop-less block (virtual clock) has no
# clock net: clock_tree_synthesis then only reports that and inserts nothing.
export CTS_BUF_LIST ?= minirail__buf_1 minirail__buf_2 minirail__buf_4

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = minirail_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = minirail__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place / route
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# Antenna repair: check_antennas weighs each net's wires against the gate area it reaches and the
# diffusion that drains it (the cells' ANTENNAGATEAREA / ANTENNADIFFAREA, the kit tech LEF's ratios);
# repair_antennas, after global routing (global_route.tcl) and again after detailed routing
# (detail_route.tcl), puts the LEF's one CORE ANTENNACELL, minirail__diode_2, on a net that fails.
# The ORFS defaults, stated so that no block turns the repair off unseen.
export SKIP_ANTENNA_REPAIR ?= 0
export SKIP_ANTENNA_REPAIR_POST_DRT ?= 0
export MAX_REPAIR_ANTENNAS_ITER_GRT ?= 5
export MAX_REPAIR_ANTENNAS_ITER_DRT ?= 5

#-----------------------------------------------------
# Back end: kit/ORFS files read in place
#-----------------------------------------------------
# KLayout tech (layer map for DEF->GDS merge; pins go to xx/16, labels xx/5)
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
export FILL_CONFIG = $(FLOW_HOME)/platforms/sky130hd/fill.json
# OpenRCX rules for the sky130 metal stack (sky130hd links to this same file)
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hs/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1

export REMOVE_CELLS_FOR_LEC = minirail__tap_1 minirail__fill_1
# tapcell -distance (see tapcell.tcl): 6.9 puts every cell within 13.8 um of a tap in its row.
export MINIRAIL_TAP_DISTANCE ?= 6.9
