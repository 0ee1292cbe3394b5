export DESIGN_NAME = articl_logic
export PLATFORM    = sky130hd

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ARTICL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(ARTICL_ROOT)/flow/articl_logic.sdc
export ARTICL_SDC         = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The platform's adder map extracts full adders after the Kogge-Stone mapping and chains them
# into fa_1 cells, which made a 20-bit word sum ripple for 9.5 ns at ss_100C_1v60.
export ADDER_MAP_FILE =

# CORNERS
# The flow repairs both corners, so the slow setup and fast hold paths are each seen.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION ?= 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY    ?= 0.55

# TIMING REPAIR
# Repair after the tree runs from POST_CTS_TCL, with the SDC read again once the tree exists.
export HOLD_SLACK_MARGIN     ?= 0.1
export SETUP_SLACK_MARGIN    ?= 0.0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ARTICL_ROOT)/flow/post_cts.tcl

# ROUTING
export SKIP_REPORT_METRICS ?= 0
