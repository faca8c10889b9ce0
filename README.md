# quiet-canary

quiet-canary is qu_hv, a thick-oxide (3.3 V) standard-cell library for IHP SG13G2. Its cells run from the always-on domain of a detector read-out chip while the 1.2 V core sleeps. Every cell uses only sg13_hv_nmos and sg13_hv_pmos. A Python layout synthesiser (package quiet_canary) draws the cells from their Hdl21 netlists against a rule table that is read from the kit. The library's own circuit is the canary flip-flop, whose graded banks tell a standby controller how far the always-on supply may drop.

## Commands

| command | what it does |
|---|---|
| `make library` | builds every view from source into build/: CDL, stick diagrams, GDS, LEF and template files (`make drawn`), extracted netlists (`signoff extract`), Liberty of the three corners (`make characterise`) and Verilog with specify blocks |
| `make test` | runs the unit tests, builds the library, runs the second simulation of the figures that signoff does not simulate (`make crosscheck`), builds the central block (`make block`) and runs `signoff run signoff/qu_hv.toml`, printing each stage's minutes |
| `make schematics` | rebuilds the layouts and copies the rebuilt CDL and stick diagrams over the committed ones, after a change of a cell source; the grade-swap fault builds with it |
| `make views` | copies the views just built over the committed ones in cdl/, sticks/, lef/, lib/, verilog/, template/, platform/ and reports/ |
| `make ratio` | runs the DC and FO4 benches that chose the P to N ratio of qu_hv_inv_1 and writes reports/inverter_ratio.md |
| `make retention` | bisects the DRV of every drawn flip-flop on its extracted netlist at the typical and slow corners and writes reports/retention.md (doc/retention.md) |
| `make tau` | fits the resolution time constant of qu_hv_sync2_1's first stage, and of qu_hv_dfrbp_1 as a first stage, at the three corners, with a study window of 0.1 to 1 fs at the typical corner, and writes reports/tau.md (doc/sequential.md) |
| `make sizing` | scans the ten h1 grades of the canary sizing table on the schematic, beside the core flip-flops, and writes reports/sizing.md |
| `make block` | assembles the ORFS platform in build/platform, places and routes the central block (block/central.v) with OpenROAD-flow-scripts, checks that every inferred register is qu_hv_dfrbp_1 and every named instance keeps its master, and writes reports/block.md with OpenSTA's slack at the three corners (doc/block.md) |
| `make block-synth` | synthesises the central block alone and runs the same master check on its netlist; the dont-use fault runs it |
| `make row-trial TRACKS=6` | builds the library into build/tracks6 on a trial row with another channel-track count, and names each cell that does not route |

Each command installs what it uses: .venv holds klayout, numpy and pytest, and .venv-hdl21 holds hdl21 7.0.0 and ihp-hdl21 7.0.0, pinned in requirements/. CI runs .ci/run, which installs, runs `make test` and prints signoff/pending.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic, Netgen and ngspice, which signoff calls. The characteriser runs ngspice too.
- OpenSTA (`sta`), Yosys and Icarus Verilog, which the unit tests of the Liberty and Verilog writers call.
- OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), which `make block` runs. OpenSTA times the routed block.
- Python 3.11 (hdl21 7 needs pydantic 2.6, which has no wheel for Python 3.13).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | Hdl21 sources of the cells and their CDL export |
| rules/ | the rule table, with a citation for each rule |
| template/ | design inputs of the row template and the generated template |
| quiet_canary/ | what every room uses: the rule table, the row template, the cell list, the specification's corners, and the library run that draws every cell |
| quiet_canary/synth/ | the layout synthesiser: CDL reader, strips, stick diagrams, compaction, layout, drawing, rows, tap and fillers |
| quiet_canary/views/ | the views: LEF, Liberty and Verilog writers, the specify block, the Liberty reader and the area report |
| quiet_canary/char/ | the characteriser, its ngspice driver, the second simulation and the budget report |
| quiet_canary/bench/ | the benches: retention with its cross-check, the inverter ratio, FO4 and the check of the canary sizing table; decks as plain SPICE files |
| quiet_canary/block/ | platform assembly, the master check and the block report with its OpenSTA script |
| cdl/, sticks/, lef/, lib/, verilog/ | generated views, each naming its generator in its first line |
| platform/ | our ORFS platform: config.mk, the PDN and tap scripts and the inverter map, with make_tracks.tcl and template.mk from the template generator |
| block/ | RTL, constraints and ORFS design configuration of the central block |
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | template, synthesiser, sequential cells, characterisation, design review, controller, retention and block notes |
| reports/ | bench reports, each naming its generator in its first line |
| tests/ | unit tests; tests/cases holds inputs we wrote, tests/faults the planted faults |

## Status

qu_hv_tap, the fillers qu_hv_fill_1, _2 and _4, the combinational cells qu_hv_inv_1, qu_hv_inv_4, qu_hv_buf_2, qu_hv_nand2_1, qu_hv_nor2_1, qu_hv_tiehi and qu_hv_tielo, and the sequential cells qu_hv_dfrbp_1, qu_hv_rstsync_1, qu_hv_sync2_1 and the central canaries qu_hv_canary_h1_g01, _g05 and _g10 are drawn. The tap and the thirteen cells with devices pass signoff's drc, abutment, lvs, pex and lef checks, and the thirteen cells with devices also pass original and logic. The fillers pass drc, abutment, lvs and lef, and original leaves them out because they hold no device. The thirteen cells with devices are characterised at the three corners, the canaries on a reduced grid, the two synchronisers with scalar constraints and the wider drives with their loads scaled, and their Liberty and Verilog pass signoff's liberty, arcs and rebuilt checks (doc/characterisation.md). The planted short-space fault is caught by drc, the pin-swap fault by lvs, the grade-swap fault by canary_h1_order and the dont-use fault by the master check of `make block-synth`. The central block (doc/block.md) places and routes every row cell in our rows through OpenROAD-flow-scripts, with a clock tree of qu_hv_buf_2, and passes signoff's routed check, DRC and LVS. The retention bench bisects the data-retention voltage of every drawn flip-flop on its extracted netlist, and the three canaries hold the ladder rows canary_h1_above_core and canary_h1_order at the typical and slow corners. At -40 C the ladder fails, so the canaries guard the core flip-flops only at the typical and slow corners. A DC method and two convergence runs check the bench on qu_hv_dfrbp_1 (doc/retention.md). The tau bench fits the resolution time constant of qu_hv_sync2_1's first stage in two femtosecond windows at every corner, and a second method by the growth of the held latch misses its 10 % at the typical corner (doc/sequential.md). Both benches run as many ngspice processes at once as their CPU affinity allows. The h1 canary sizing table in cells/canary.py is scanned on the schematic at all ten grades (reports/sizing.md). Every other cell, bench and planted fault of the plan is listed in signoff/pending, and so is the characterisation budget, whose projection for the whole library is over the plan's aim of about 130 CPU minutes (reports/characterisation.md).

The inverter against the kit's 1.2 V sg13g2_inv_1, both at their typical corner, from `python -m quiet_canary.bench.fo4` on lib/qu_hv_typ_3p30V_25C.lib, as the `make library` run on the tree of commit cff893c wrote it, and the kit's sg13g2_stdcell_typ_1p20V_25C.lib (FO4: four copies of the cell as load, input slew equal to the output slew):

| cell | FO4 delay | input capacitance |
|---|---|---|
| qu_hv_inv_1 (3.3 V) | 161.6 ps | 4.38 fF |
| sg13g2_inv_1 (1.2 V) | 61.3 ps | 2.87 fF |
| ratio | 2.64 | 1.53 |

The two-input gates are sized so that their worst rise and worst fall over both inputs lie within 25% of qu_hv_inv_1's at the inverter's FO4 point (263.0 ps input slew, 17.52 fF load), from `python -m quiet_canary.bench.fo4 gates lib/qu_hv_typ_3p30V_25C.lib` on the same Liberty. tests/bench/test_fo4.py holds both gates to that bound on the committed Liberty, and `make crosscheck` simulates the NAND's two figures again.

| cell | W of P, N (um) | worst rise | worst fall | rise / inverter | fall / inverter |
|---|---|---|---|---|---|
| qu_hv_inv_1 | 1.19, 0.74 | 193.7 ps | 129.5 ps | 1.000 | 1.000 |
| qu_hv_nand2_1 | 1.23 each, 1.2 each in series | 228.2 ps (B) | 128.9 ps (B) | 1.178 | 0.995 |
| qu_hv_nor2_1 | 2.1 each in series, 0.8 each | 217.2 ps (B) | 152.5 ps (B) | 1.121 | 1.178 |

| cell | width | area | kit cell | area / kit cell | clock to Q, rise / fall | synthesis time |
|---|---|---|---|---|---|---|
| qu_hv_tap | 3 sites, 1.44 um | 8.47 um2 | | | | 0.004 to 0.005 s |
| qu_hv_fill_1 | 1 site, 0.48 um | 2.82 um2 | | | | 0.002 to 0.003 s |
| qu_hv_fill_2 | 2 sites, 0.96 um | 5.64 um2 | | | | 0.002 to 0.003 s |
| qu_hv_fill_4 | 4 sites, 1.92 um | 11.29 um2 | | | | 0.003 s |
| qu_hv_inv_1 | 3 sites, 1.44 um | 8.47 um2 | sg13g2_inv_1 | 1.556 | | 0.004 to 0.008 s |
| qu_hv_inv_4 | 9 sites, 4.32 um | 25.40 um2 | sg13g2_inv_4 | 2.333 | | 0.010 to 0.020 s |
| qu_hv_buf_2 | 7 sites, 3.36 um | 19.76 um2 | sg13g2_buf_2 | 2.178 | | 0.008 to 0.016 s |
| qu_hv_nand2_1 | 9 sites, 4.32 um | 25.40 um2 | sg13g2_nand2_1 | 3.500 | | 0.011 to 0.020 s |
| qu_hv_nor2_1 | 9 sites, 4.32 um | 25.40 um2 | sg13g2_nor2_1 | 3.500 | | 0.013 to 0.019 s |
| qu_hv_tiehi | 5 sites, 2.4 um | 14.11 um2 | sg13g2_tiehi | 1.944 | | 0.006 to 0.008 s |
| qu_hv_tielo | 5 sites, 2.4 um | 14.11 um2 | sg13g2_tielo | 1.944 | | 0.006 to 0.008 s |
| qu_hv_dfrbp_1 | 34 sites, 16.32 um | 95.96 um2 | sg13g2_dfrbp_1 | 1.824 | 0.660 / 0.679 ns | 0.47 to 0.81 s |
| qu_hv_rstsync_1 | 57 sites, 27.36 um | 160.88 um2 | sg13g2_dfrbp_1 | 3.057 | 0.632 ns (rise only) | 3.39 to 6.20 s |
| qu_hv_sync2_1 | 59 sites, 28.32 um | 166.52 um2 | sg13g2_dfrbp_1 | 3.165 | 0.651 / 0.812 ns | 4.9 s, one run |
| qu_hv_canary_h1_g01 | 32 sites, 15.36 um | 90.32 um2 | sg13g2_dfrbp_1 | 1.716 | 0.624 / 0.585 ns | 0.38 to 0.66 s |
| qu_hv_canary_h1_g05 | 40 sites, 19.2 um | 112.90 um2 | sg13g2_dfrbp_1 | 2.146 | 1.093 / 0.567 ns | 1.20 to 2.41 s |
| qu_hv_canary_h1_g10 | 72 sites, 34.56 um | 203.21 um2 | sg13g2_dfrbp_1 | 3.862 | 2.652 / 0.650 ns | 21.82 to 32.87 s |
| whole library | | | | | | 32.50 to 38.96 s |

The areas and the ratios to the kit's 1.2 V cell of the same function come from reports/area.md, which `make library` writes from our LEF and the kit's. The kit has no synchroniser or canary, so those are compared with sg13g2_dfrbp_1. Clock to Q is read from lib/qu_hv_typ_3p30V_25C.lib at a 0.4 ns clock slew and a 12 fF load, a point of both the full grid and the canaries' reduced grid. A canary's Q rises from the weak pull-down of slave_n, so its rise slows as the grade rises. The times are CPU seconds from three runs of `/usr/bin/time taskset -c 7 .venv/bin/python -m quiet_canary.library DIR` on the tree of commit 5c65b6a, while the machine ran a block flow beside them, and /usr/bin/time gave 32.43 to 38.93 s of user time for the same runs. A cell's time covers its order search, channel routing, compaction, GDS and LEF. The whole-library time is that of the process, with Python's imports, the rule table and the template included. The goal of 10 s on one core is missed, most of it by the order improvement of qu_hv_canary_h1_g10, whose time varied from 21.8 to 32.9 s between the three runs, and stays open in signoff/pending. qu_hv_sync2_1 came later, and its time is from the one `make drawn` of the change that added it, on a machine busy with other runs. The clock-to-Q figures were read again from the Liberty of that change. qu_hv_sync2_1's Q falls on the second edge after D falls.
