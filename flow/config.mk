# OpenROAD-flow-scripts configuration of kat_decode on ihp-sg13g2 (run by flow/run.tcl).
# FLOW_ROOT is the project's root, passed by flow/run.tcl.
export DESIGN_NAME     = kat_decode
export DESIGN_NICKNAME = kat_decode
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_ROOT)/rtl/kat_decode.sv
export SDC_FILE        = $(FLOW_ROOT)/flow/constraint.sdc

# Repair at both sign-off corners, not the typical one alone.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 26 cells: a small fixed core, large enough for the kit's power ring (CORE_MARGIN 17.5 um).
export DIE_AREA        = 0 0 100 100
export CORE_AREA       = 20 20 80 80
export PLACE_DENSITY   = 0.65

# Filler cells only: decap cells break rule M1.b.
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL        = 1
