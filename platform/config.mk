export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

include $(PLATFORM_DIR)/template.mk

# TECHNOLOGY AND CELLS
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/qu_hv.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/qu_hv_typ_3p30V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# Yosys maps an inferred register with asynchronous reset onto any cell with the
# pins of qu_hv_dfrbp_1, so the canaries and the synchronisers are kept from it
# here as well as in Liberty.
export DONT_USE_CELLS = qu_hv_rstsync_1 qu_hv_sync2_1 qu_hv_canary_*

# SYNTHESIS
export TIEHI_CELL_AND_PORT = qu_hv_tiehi Y
export TIELO_CELL_AND_PORT = qu_hv_tielo Y
export MIN_BUF_CELL_AND_PORTS = qu_hv_buf_2 A Y
export ABC_DRIVER_CELL = qu_hv_inv_1
export ABC_LOAD_IN_FF = 12

# FLOORPLAN
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl

# PLACEMENT AND CLOCK TREE
# The flow has no dont-touch setting, and two of its steps replace instances that
# the RTL names. repair_tie_fanout puts a new tie cell at each load in place of
# u_tiehi and u_tielo, and timing-driven placement begins with remove_buffers,
# which takes out u_buf2. Both are therefore switched off. Ports are not buffered,
# to keep the block small.
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = qu_hv_buf_2
# The flow times the typical corner alone. On the short paths between registers the
# hold slack at fast_3p60V_m40C is 0.11 to 0.13 ns below the typical one, so hold
# is repaired to a 0.2 ns margin.
export HOLD_SLACK_MARGIN = 0.2

# ROUTING
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export ROUTING_LAYER_ADJUSTMENT = 0.05
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules

# FINISHING
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
