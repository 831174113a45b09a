export DESIGN_NAME = amaf_enc
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/amaf_enc.sv)
export SDC_FILE = $(abspath $(DESIGN_DIR)/amaf_enc.sdc)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND FILL
# The die is set by hand because the platform's TopMetal straps need a core far wider than the
# encoder's few cells would get from a utilization.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
# Decap cells are left out of the fill to keep the routed block clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(abspath $(DESIGN_DIR)/corner_slack.tcl)
