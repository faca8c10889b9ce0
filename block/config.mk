export PLATFORM = qu_hv
export DESIGN_NAME = qu_hv_central
export DESIGN_NICKNAME = central

export VERILOG_FILES = $(BLOCK_HOME)/central.v
export SDC_FILE = $(BLOCK_HOME)/central.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 12
export PLACE_DENSITY = 0.55
export GPL_ROUTABILITY_DRIVEN = 0

export OR_SEED = 1
export USE_FILL = 0
