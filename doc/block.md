# Central block

The central block, qu_hv_central, is the first block placed and routed in our rows. It is a small always-on circuit that holds every central cell: qu_hv_rstsync_1 releases its reset, an eight-bit Johnson counter of inferred registers runs from the clock, the three canaries are loaded from counter bits, and three more inferred registers read the canaries back. The counter's feedback is its one inversion, which Yosys maps onto qu_hv_inv_1. The RTL is block/central.v and its constraints are block/central.sdc.

| port | direction | meaning |
|---|---|---|
| clk | input | always-on clock, 10 ns period |
| rst_n | input | asynchronous reset, released through qu_hv_rstsync_1 |
| phase | output, 8 bits | Johnson counter |
| canary | output, 3 bits | canaries g01, g05 and g10 as read back one clock after their load |

| instance | master | loaded from | read by |
|---|---|---|---|
| u_rstsync | qu_hv_rstsync_1 | rst_n | every RESET_N |
| u_canary_g01 | qu_hv_canary_h1_g01 | phase[1] | held[0] |
| u_canary_g05 | qu_hv_canary_h1_g05 | phase[4] | held[1] |
| u_canary_g10 | qu_hv_canary_h1_g10 | phase[7] | held[2] |

The synchroniser and the canaries are instantiated by name. The block has no constant, so it needs no tie cell.

## Platform

`make block` assembles build/platform with `python -m quiet_canary.block.platform` and runs OpenROAD-flow-scripts from $FLOW_HOME on it, with the design configuration in block/config.mk. The platform is made of:

- our sources in platform/: config.mk, pdn.tcl, tapcell.tcl, cells_map.v, and the two files that the template generator writes, make_tracks.tcl and template.mk;
- one library LEF merged from lef/ (the site qu_hv_site first), the three Liberty files of lib/ and the layouts in build/gds as `make drawn` left them;
- the kit's technology LEF and its KLayout technology, whose layer map is named by its full path, because the flow writes its own copy of the .lyt elsewhere;
- setRC.tcl of the flow's ihp-sg13g2 platform, copied at run time, and its rcx_patterns.rules, read where they lie. Both describe the kit's metal stack and not its cells.

template.mk carries the site name, the rail width, the tap cell and its pitch, and the fillers, all from the row template (doc/template.md). make_tracks.tcl puts the Metal1 tracks on our 0.42 um row grid and the Metal2 tracks on the 0.48 um site centres. Signals route on Metal2 to Metal5 and the pins lie on Metal2 and Metal3.

Taps are placed by `tapcell` with qu_hv_tap both as the tap and as the end cap. Each row therefore begins and ends with a tap, and inside the row the checkerboard puts a tap every 40.32 um, the template's pitch, with the next row offset by half of it. A first run without end caps failed the kit's DRC at an open row end, where a cell's P diffusion met TGO.a, pSD.c, NW.c1 and LU.a. The power grid has Metal1 followpins at the 0.44 um rail width, TopMetal1 stripes at the tap pitch and a ring on TopMetal1 and TopMetal2. qu_hv_fill_1, _2 and _4 fill every gap, so the NWell, pSD and ThickGateOx of a row stay whole.

The canaries and qu_hv_rstsync_1 carry dont_use in Liberty and are listed in DONT_USE_CELLS. Without both, Yosys maps the counter's registers onto qu_hv_canary_h1_g01, which has the pins of qu_hv_dfrbp_1 and a smaller area. The planted fault dont_use_dropped removes both and shows that mapping (design review R7).

## What the library lacks

The library has no buffer until qu_hv_buf_2 is drawn, and the flow calls the resizer in several places. We pass over or switch off each of them and name them here:

| stage | flow as installed | central block |
|---|---|---|
| floorplan | timing repair of the synthesised netlist | buffer removal only (REMOVE_ABC_BUFFERS) |
| global placement | timing-driven, ports buffered | not timing-driven, ports not buffered |
| resizing (3_4) | repair_design | passed over; the global placement database stands for its output |
| clock tree (4_1) | clock_tree_synthesis and repair | passed over; the placed database stands for its output |
| global routing | incremental repair | switched off (SKIP_INCREMENTAL_REPAIR) |

The clock net is routed as an ordinary net from the clk port to its 15 sinks, and timing propagates the routed net. ABC refuses a library with one combinational cell class, so platform/cells_map.v maps the generic inverter onto qu_hv_inv_1 before ABC runs, through the one cell map that the flow applies at that point (LATCH_MAP_FILE). ABC is then left with nothing to map. Both workarounds go once qu_hv_buf_2, qu_hv_nand2_1 and qu_hv_nor2_1 are drawn, and the clock tree and the electrical limits stay open in signoff/pending until then.

The platform names qu_hv_tiehi and qu_hv_tielo for constants, which are not drawn yet. A netlist with a constant would name a master that floorplan cannot find, and the run would stop there.

## Checks

signoff's routed check reads build/block/results/qu_hv/central/base/6_final.odb and 6_final.gds. It finds every row cell in the block as now drawn, the kit's DRC deck finds no violation and LVS matches 435 devices. It does not check the block's timing, antennas or density.

`make block` then runs two checks of our own:

- `python -m quiet_canary.block.masters` reads the named instances from block/central.v and the routed netlist 6_final.v. Every named instance must keep its master, and every other instance of a sequential cell must be qu_hv_dfrbp_1. It fails on a missing file, a netlist without the whole module, an unknown master or a netlist with no inferred register. `make block-synth` runs the same check on the synthesised netlist alone, which is where the dont_use_dropped fault is caught.
- `python -m quiet_canary.block.report` times the routed netlist with OpenSTA (quiet_canary/block/slack.tcl) on our Liberty of each corner and the flow's extracted SPEF, and writes build/reports/block.md, whose copy is reports/block.md. It fails when OpenSTA reports an error, leaves a slack unbounded or prints a line in its slew and capacitance report that the reader does not know, when its counts of taps and fillers in the DEF differ from the flow's, and when its own cell area, from the instance counts and the LEF sizes, differs from the flow's by more than 0.5%.

## Results

From reports/block.md, written by the block stage of a CI run (.ci/run on a clean clone) of commit ee0e316 on 8 cores:

| figure | value |
|---|---|
| die area | 7738.7 um2 (87.97 um square) |
| core area | 3378.4 um2, 9 rows |
| cell area, fillers left out | 1924.9 um2 |
| utilisation | 57.0 % |

| master | instances |
|---|---|
| qu_hv_dfrbp_1 | 11 |
| qu_hv_rstsync_1 | 1 |
| qu_hv_canary_h1_g01, _g05, _g10 | 1 each |
| qu_hv_inv_1 | 1 |
| qu_hv_tap | 34 |
| qu_hv_fill_1, _2, _4 | 23, 18, 114 |

| corner | worst setup slack | worst hold slack |
|---|---|---|
| typ_3p30V_25C | 6.203 ns | 0.124 ns |
| slow_3p00V_125C | 5.245 ns | 0.310 ns |
| fast_3p60V_m40C | 6.665 ns | 0.038 ns |

The SPEF comes from one extraction with the flow's typical rules, and every corner reads it. The worst setup path at typ ends at an output port. At slow it runs from u_canary_g10 to held[2], because grade 10's Q rises slowly through its weak pull-down.

The slow figure agrees with a calculation from the Liberty tables, interpolated linearly in both indices. Clock to Q of qu_hv_canary_h1_g10 (rise, 3 x 3 table) interpolates to 4.412 ns at the 2.08 ns clock slew and 16 fF that OpenSTA gives, against its 4.409 ns. The setup of qu_hv_dfrbp_1 (D rising at 0.908 ns, clock at 2.08 ns) interpolates to 0.091 ns. With OpenSTA's clock arrivals of 0.871 ns at the canary and 0.865 ns at the register and 0.25 ns of uncertainty, the slack is 10 + 0.865 - 0.25 - 0.091 - (0.871 + 4.412 + 0.001) = 5.240 ns, 5 ps from OpenSTA's 5.245 ns.

Without a buffer, u_rstsync drives all 14 resets alone. Its Q carries 0.18 to 0.19 pF against the 0.07 pF limit, and the reset slew reaches 2.98 ns at typ and 4.58 ns at slow against 2.5 ns, so those recovery and removal figures are read past the end of the tables. The clk port carries 0.08 to 0.09 pF, over the 0.07 pF of the qu_hv_inv_1 that the SDC assumes as its driver. Both stay open in signoff/pending (block:electrical).

In that CI run the flow's steps took 0.9 minutes in all, and the block stage 1.5 minutes with the platform, the master check and the report. Global and detailed routing are the longest steps. `make block` held to two cores (`taskset -c 0,1 make block NUM_CORES=2`, on ee0e316) gave the same figures in 103 s of wall time. CI prints the block stage's minutes on every run.
