# ORFS configuration of xo_qualifier on sky130hd
export DESIGN_NAME = xo_qualifier
export PLATFORM    = sky130hd

# project paths, from this file's folder
QUALIFIER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
QUALIFIER_ROOT := $(abspath $(QUALIFIER_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(QUALIFIER_ROOT)/rtl/xo_qualifier.sv
export SDC_FILE      = $(QUALIFIER_FLOW)/constraint.sdc

# clock gate onto dlclkp, as in the project's own synthesis
export SYNTH_CANONICALIZE_TCL = $(QUALIFIER_FLOW)/clock_gate.tcl

# repair corners
# The slow view sits just under ss_cold's 1.62 V. Of the kit's ss 1.60 V and ff 1.95 V views, the
# -40 C ones give this block the lower setup and hold slack, so both corners are taken cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
