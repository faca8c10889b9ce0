# Central block

The central block, qu_hv_central, is the first block placed and routed in our rows. It is a small always-on circuit that uses every row cell of the library. qu_hv_rstsync_1 releases its reset, an eight-bit Johnson counter of inferred registers runs from the clock, the three canaries are loaded from counter bits, and three more inferred registers read the canaries back. Four gates, one of each drawn combinational cell, take their inputs from the counter, and one inferred register holds the parity of their outputs. qu_hv_tiehi and qu_hv_tielo drive the second inputs of the NAND and the NOR, so each gate acts as an inverter or a buffer on its counter bit and a fault in any one of them changes the parity. The RTL is block/central.v and its constraints are block/central.sdc.

| port | direction | meaning |
|---|---|---|
| clk | input | always-on clock, 10 ns period |
| rst_n | input | asynchronous reset, released through qu_hv_rstsync_1 |
| phase | output, 8 bits | Johnson counter |
| canary | output, 3 bits | canaries g01, g05 and g10 as read back one clock after their load |
| parity | output | parity of the four gate outputs, one clock later |

| instance | master | inputs | read by |
|---|---|---|---|
| u_rstsync | qu_hv_rstsync_1 | rst_n | every RESET_N |
| u_canary_g01 | qu_hv_canary_h1_g01 | phase[1] | held[0] |
| u_canary_g05 | qu_hv_canary_h1_g05 | phase[4] | held[1] |
| u_canary_g10 | qu_hv_canary_h1_g10 | phase[7] | held[2] |
| u_tiehi | qu_hv_tiehi | none | u_nand2 B |
| u_tielo | qu_hv_tielo | none | u_nor2 B |
| u_nand2 | qu_hv_nand2_1 | phase[2], tie high | gate_parity |
| u_nor2 | qu_hv_nor2_1 | phase[3], tie low | gate_parity |
| u_inv4 | qu_hv_inv_4 | phase[5] | gate_parity |
| u_buf2 | qu_hv_buf_2 | phase[6] | gate_parity |

These ten cells are instantiated by name. Synthesis infers the twelve registers, which must all be qu_hv_dfrbp_1, the counter's inversion and the four-input XOR. ABC maps the XOR and the inversion onto 9 qu_hv_nand2_1, 6 qu_hv_nor2_1 and 5 qu_hv_inv_1. qu_hv_inv_1 and qu_hv_dfrbp_1 are therefore used without being named.

## Platform

`make block` assembles build/platform with `python -m quiet_canary.block.platform` and runs OpenROAD-flow-scripts from $FLOW_HOME on it, with the design configuration in block/config.mk. The platform is made of:

- our sources in platform/: config.mk, pdn.tcl, tapcell.tcl, and the two files that the template generator writes, make_tracks.tcl and template.mk;
- the three Liberty files of lib/;
- the layouts in build/gds and one library LEF merged from build/lef (the site qu_hv_site first), both as the last `make drawn` left them;
- the kit's technology LEF and its KLayout technology, whose layer map is named by its full path, because the flow writes its own copy of the .lyt elsewhere;
- setRC.tcl of the flow's ihp-sg13g2 platform, copied at run time, and its rcx_patterns.rules, read where they lie. Both describe the kit's metal stack and not its cells.

The LEF is taken from the same `make drawn` run as the layouts, and the platform fails when a cell has one and not the other. A run on the committed lef/, written before the last change to the synthesiser, placed qu_hv_canary_h1_g05 at its old width of 20.16 um against the 19.2 um drawn. The 0.96 um gap left an open row end, where the kit's DRC found TGO.a and NW.c1, and the shifted pins shorted the clock to canary[1] in LVS. signoff's lef check still compares lef/ with the drawn layouts.

template.mk carries the site name, the rail width, the tap cell and its pitch, and the fillers, all from the row template (doc/template.md). make_tracks.tcl puts the Metal1 tracks on our 0.42 um row grid and the Metal2 tracks on the 0.48 um site centres. Signals route on Metal2 to Metal5 and the pins lie on Metal2 and Metal3.

Taps are placed by `tapcell` with qu_hv_tap both as the tap and as the end cap. Each row therefore begins and ends with a tap, and inside the row the checkerboard puts a tap every 40.32 um, the template's pitch, with the next row offset by half of it. A first run without end caps failed the kit's DRC at an open row end, where a cell's P diffusion met TGO.a, pSD.c, NW.c1 and LU.a. The power grid has Metal1 followpins at the 0.44 um rail width, TopMetal1 stripes at the tap pitch and a ring on TopMetal1 and TopMetal2. qu_hv_fill_1, _2 and _4 fill every gap, so the NWell, pSD and ThickGateOx of a row stay whole.

The canaries and qu_hv_rstsync_1 carry dont_use in Liberty and are listed in DONT_USE_CELLS. Without both, Yosys maps the registers onto qu_hv_canary_h1_g01, which has the pins of qu_hv_dfrbp_1 and a smaller area. The planted fault dont_use_dropped removes both and shows that mapping (design review R7).

## Flow

Every stage of the flow runs as installed, including timing repair after floorplan, resizing (3_4), the clock tree (4_1) with its timing repair, and incremental repair after global routing. ABC maps the combinational logic with the flow's own script and may choose any of qu_hv_inv_1, qu_hv_inv_4, qu_hv_buf_2, qu_hv_nand2_1 and qu_hv_nor2_1. While qu_hv_inv_1 was the only combinational cell, ABC refused the library, and a cell map applied through LATCH_MAP_FILE put the inverter in place ahead of it. That map is gone. The platform sets these values apart from the flow's defaults:

| setting | value | reason |
|---|---|---|
| TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT | qu_hv_tiehi Y, qu_hv_tielo Y | constants in synthesis |
| MIN_BUF_CELL_AND_PORTS | qu_hv_buf_2 A Y | pass-through buffers in synthesis |
| CTS_BUF_LIST | qu_hv_buf_2 | the only buffer (the flow as installed has no CTS_BUF_CELL) |
| HOLD_SLACK_MARGIN | 0.2 ns | hold is repaired at typ_3p30V_25C alone |
| SKIP_REPAIR_TIE_FANOUT | 1 | keeps u_tiehi and u_tielo |
| GPL_TIMING_DRIVEN | 0 | keeps u_buf2 |
| DONT_BUFFER_PORTS | 1 | keeps 13 port buffers out of the block |

The flow has no setting that protects a named instance. In a trial run with the flow's defaults, before the new cells were characterised, repair_tie_fanout replaced u_tiehi and u_tielo with new tie cells named after their loads (RSZ-0042), and the remove_buffers that begins timing-driven placement took out u_buf2 (RSZ-0026). The master check failed on all three, so both steps are switched off. The timing repair after floorplan, resizing and the repairs after the clock tree and global routing kept every named instance in our runs, and the master check after routing would catch one that changed.

The flow times the typical corner alone. Without a margin it found no hold violation, and OpenSTA then gave the canary read-back -0.005 ns of hold slack at fast_3p60V_m40C. On the short paths between registers, which are the ones near the margin, the fast corner's hold slack lies 0.11 to 0.13 ns below the typical one, so the margin is 0.2 ns. Longer paths lose more, up to 0.45 ns on the reset net, but their typical slack is larger still.

Resizing finds one slew and one capacitance violation, on the reset net that u_rstsync drives to 15 pins, and inserts four qu_hv_buf_2 there (RSZ-0038). The clock tree has 16 sinks. TritonCTS builds it from three qu_hv_buf_2 in two levels and adds one qu_hv_buf_2 as a dummy load (CTS-0207). Hold repair then inserts three qu_hv_buf_2 between the canaries and their read-back registers (RSZ-0032).

## Checks

signoff's routed check reads build/block/results/qu_hv/central/base/6_final.odb and 6_final.gds. It finds every row cell in the block as now drawn, the kit's DRC deck finds no violation and LVS matches 593 devices. It does not check the block's timing, antennas or density.

`make block` then runs two checks of our own:

- `python -m quiet_canary.block.masters` reads the named instances from block/central.v and the routed netlist 6_final.v. Every named instance must keep its master, and every other instance of a sequential cell must be qu_hv_dfrbp_1. It fails on a missing file, a netlist without the whole module, an unknown master or a netlist with no inferred register. `make block-synth` runs the same check on the synthesised netlist alone, which is where the dont_use_dropped fault is caught.
- `python -m quiet_canary.block.report` times the routed netlist with OpenSTA (quiet_canary/block/slack.tcl) on our Liberty of each corner and the flow's extracted SPEF, and writes build/reports/block.md, whose copy is reports/block.md. It fails when OpenSTA reports an error, leaves a slack unbounded or prints a line in its slew and capacitance report that the reader does not know, when its counts of taps and fillers in the DEF differ from the flow's, and when its own cell area, from the instance counts and the sizes in the platform's LEF, differs from the flow's by more than 0.5%.

A unit test checks that block/central.v names every drawn row cell other than the tap, the fillers, qu_hv_inv_1 and qu_hv_dfrbp_1, and another that the cells and pins named in platform/config.mk are in the LEF.

## Results

From reports/block.md, written by the block stage of the clean-clone CI run of 5b31472, on 8 cores:

| figure | value |
|---|---|
| die area | 9854.5 um2 (99.27 um square) |
| core area | 4843.2 um2, 11 rows |
| cell area, fillers left out | 2830.9 um2 |
| utilisation | 58.4 % |

| master | instances |
|---|---|
| qu_hv_dfrbp_1 | 12 |
| qu_hv_rstsync_1 | 1 |
| qu_hv_canary_h1_g01, _g05, _g10 | 1 each |
| qu_hv_inv_1 | 5 |
| qu_hv_inv_4 | 1 |
| qu_hv_buf_2 | 12 |
| qu_hv_nand2_1 | 10 |
| qu_hv_nor2_1 | 7 |
| qu_hv_tiehi, qu_hv_tielo | 1 each |
| qu_hv_tap | 41 |
| qu_hv_fill_1, _2, _4 | 33, 24, 158 |

The twelve qu_hv_buf_2 are u_buf2, three clock buffers and a dummy load, four on the reset net and three for hold.

| corner | worst setup slack | worst hold slack |
|---|---|---|
| typ_3p30V_25C | 6.284 ns | 0.188 ns |
| slow_3p00V_125C | 5.439 ns | 0.412 ns |
| fast_3p60V_m40C | 6.720 ns | 0.079 ns |

The SPEF comes from one extraction with the flow's typical rules, and every corner reads it. The worst setup path at typ and fast runs from ring[1] to the phase[1] port, whose clock has no latency while the register's arrives 0.53 ns late through the tree. At slow it runs from u_canary_g10 through its hold buffer to held[2], because grade 10's Q rises slowly through its weak pull-down (3.97 ns from the clock). The worst hold path at every corner runs from ring[0] to ring[1]. It was above the 0.2 ns margin when the clock tree was repaired on placement parasitics, and is 0.188 ns at typ after routing.

No pin is over its slew or capacitance limit at any corner. The reset reaches its registers through up to three of the inserted buffers, and the clk port drives one qu_hv_buf_2 in place of the 16 sinks.

In the CI run of 5b31472 the flow's steps took 1.3 minutes in all, and the block stage 1.9 minutes with the platform, the master check and the report. Global routing with its pin access (22 s) and detailed routing (34 s) are the longest steps. CI prints the block stage's minutes on every run.
