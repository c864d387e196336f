# tree4 on the Afkeep cells, from the netlist that afkeep.block.netlist writes
AFKEEP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_BUILD := $(AFKEEP_ROOT)/build/block

export DESIGN_NAME = tree4
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BLOCK_BUILD)/platform
export WORK_HOME = $(BLOCK_BUILD)/flow

export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/tree4.v
export SDC_FILE = $(AFKEEP_ROOT)/flow/tree4/constraint.sdc

# five rows of 60 sites, which leave room for a larger pulse generator; the floorplan
# puts rows on whole row heights from the die origin, so the core starts one row up
export DIE_AREA = 0 0 34.56 38.22
export CORE_AREA = 2.88 5.46 31.68 32.76

# the netlist is final: no port buffers, resizing, pin swaps, timing or antenna repair, or clock tree
export DONT_USE_CELLS = afkeep_inv_1 afkeep_and2dr_1 afkeep_pulse_1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1
export SKIP_LAST_GASP = 1
export SKIP_VT_SWAP = 1
export SKIP_CRIT_VT_SWAP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_FLOORPLAN_TCL = $(AFKEEP_ROOT)/flow/tree4/keep_netlist.tcl
export PRE_RESIZE_TCL = $(AFKEEP_ROOT)/flow/tree4/keep_netlist.tcl
export PRE_CTS_TCL = $(AFKEEP_ROOT)/flow/tree4/keep_netlist.tcl
export POST_FINAL_REPORT_TCL = $(AFKEEP_ROOT)/flow/tree4/all_cells.tcl

export OR_SEED = 1
