# OpenROAD-flow-scripts configuration of the areastrobe logic on the kit's asap7 platform.
# AREASTROBE_ROOT is the project's root, set by flow/run.sh.
export PLATFORM          = asap7
export DESIGN_NAME       = areastrobe_logic
export DESIGN_NICKNAME   = areastrobe
export VERILOG_FILES     = $(sort $(wildcard $(AREASTROBE_ROOT)/rtl/*.sv))
# the RTL is SystemVerilog with packages and typed ports, which Yosys reads through slang
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(AREASTROBE_ROOT)/flow/constraint.sdc

# Synthesis maps at the slow corner, and the flow repairs setup and hold at the slow and the fast corner
# alike, as the specification judges both.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# A few hundred cells: a loose core keeps placement and routing short.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
