# ----------------------------------------------------------------------------------------------------------
# config.mk: ORFS design settings of numir_ctrl
# ----------------------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = numir_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/numir_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty, from the kit
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION   = 20
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Clock tree
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Fillers, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
