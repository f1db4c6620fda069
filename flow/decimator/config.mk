export DESIGN_NAME = decimator
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/decimator.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/decimator/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# CORNERS
# The supply is 1.4 to 1.6 V, so the kit's 1.40 V and 1.65 V libraries are used. Of the cold and
# hot library at each voltage, the one with less slack was taken.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
