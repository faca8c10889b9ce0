export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

include $(PLATFORM_DIR)/template.mk

# TECHNOLOGY AND CELLS
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/qu_hv.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/qu_hv_typ_3p30V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# Yosys maps an inferred register with asynchronous reset onto any cell with the
# pins of qu_hv_dfrbp_1, so the canaries and the synchroniser are kept from it
# here as well as in Liberty.
export DONT_USE_CELLS = qu_hv_rstsync_1 qu_hv_canary_*

# SYNTHESIS
# The library has no tie cells yet (qu_hv_tiehi, qu_hv_tielo). A constant in the
# netlist therefore names a master that floorplan cannot find, and the run stops.
export TIEHI_CELL_AND_PORT = qu_hv_tiehi HI
export TIELO_CELL_AND_PORT = qu_hv_tielo LO
export SKIP_REPAIR_TIE_FANOUT = 1
export SYNTH_INSBUF = 0
export ABC_DRIVER_CELL = qu_hv_inv_1
export ABC_LOAD_IN_FF = 12
# ABC refuses a library with one combinational cell class, and qu_hv_inv_1 is the
# only one until qu_hv_nand2_1 and qu_hv_nor2_1 are drawn. The generic inverter is
# therefore mapped by the one cell map that the flow applies before ABC, which it
# names for latches, and ABC is left with nothing to map.
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_map.v
export CLKGATE_MAP_FILE =

# FLOORPLAN
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl

# REPAIR
# The resizer finds no buffer in the library, so the flow's timing repair is
# replaced by buffer removal, ports are not buffered and placement is not
# driven by timing.
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1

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
