# config.mk: quadsine_seq, the wake-up sequencer, through the OpenROAD flow
# (ORFS, $FLOW_HOME) on platform ihp-sg13g2. Run by flow/run.sh:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# Paths count from this file's folder, so the make may run anywhere.

QS_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
QS_ROOT := $(patsubst %/,%,$(dir $(QS_FLOW)))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = quadsine_seq
export DESIGN_NICKNAME = quadsine_seq

export VERILOG_FILES      = $(QS_ROOT)/rtl/quadsine_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(QS_FLOW)/constraint.sdc

# Slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty: placement, tree
# and hold repair see both corners, not the typical one alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Die: 19 flops and their counter logic, 1630 um2 of cells after
# synthesis. The core is 15 rows of 3.78 um by 126 sites of 0.48 um, on the
# row and site grid from the die's origin (about 48% filled before the
# clock tree); the margins of 20 um and more hold the TopMetal1/2 supply
# ring (4.5 + 5 + 2 + 5 = 16.5 um from the core).
export DIE_AREA  = 0 0 100.8 102.06
export CORE_AREA = 20.16 22.68 80.64 79.38
export PLACE_DENSITY = 0.65

# Routing tracks on the cells' own grid (0.48 um across, 0.42 um up), and
# the router's layer adjustment: the platform's tracks miss that grid.
export MAKE_TRACKS   = $(QS_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(QS_FLOW)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so at most
# 8 sinks a leaf, and root buffers every 100 um at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired to 0.1 ns beyond zero at both corners, a margin for the
# difference between the flow's last estimate and flow/sta.tcl.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# Filler only: the power-down row forbids decap fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fixed seed for the detailed router.
export OR_SEED = 1
