# ==============================================================================
# config.mk   ORFS settings of addleak_digital on sky130hd
# ==============================================================================

ADDLEAK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = addleak_digital
export DESIGN_NICKNAME = addleak_digital
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(ADDLEAK_ROOT)/rtl/addleak_sampler.sv \
                            $(ADDLEAK_ROOT)/rtl/addleak_decimator.sv \
                            $(ADDLEAK_ROOT)/rtl/addleak_digital.sv
export SDC_FILE           = $(ADDLEAK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock rule reads the period from the SDC's text and would find the
# Tcl variable, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 2000000
export ABC_AREA               = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.70

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES = 2
