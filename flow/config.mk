# ==============================================================================
# config.mk   Stock OpenROAD flow settings for bba_sequencer
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = bba_sequencer
export DESIGN_NICKNAME    = bba_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/bba_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The platform's own copy of the cell GDS has two licon.8a errors in every
# clkdlybuf4s15_1, so the layout is streamed from the kit's GDS. override keeps
# the platform configuration, read later, from setting it back.
override GDS_FILES        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
export GDS_FILES

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair sees both libraries, so hold is fixed at the fast one and setup at the slow one
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
