# quiet-canary

quiet-canary is qu_hv, a thick-oxide (3.3 V) standard-cell library for IHP SG13G2. Its cells run from the always-on domain of a detector read-out chip while the 1.2 V core sleeps. Every cell uses only sg13_hv_nmos and sg13_hv_pmos. A Python layout synthesiser (package quiet_canary) draws the cells from their Hdl21 netlists against a rule table that is read from the kit. The library's own circuit is the canary flip-flop, whose graded banks tell a standby controller how far the always-on supply may drop.

## Commands

| command | what it does |
|---|---|
| `make library` | builds every view from source into build/ (CDL, stick diagrams, GDS, LEF, Verilog, template files) |
| `make test` | runs the unit tests, builds the library and runs `signoff run signoff/qu_hv.toml`, printing each stage's minutes |
| `make views` | copies the views just built over the committed ones in cdl/, sticks/, lef/, verilog/, template/ and platform/ |
| `make ratio` | runs the DC and FO4 benches that chose the P to N ratio of qu_hv_inv_1 and writes reports/inverter_ratio.md |

Each command installs what it uses: .venv holds klayout, numpy and pytest, and .venv-hdl21 holds hdl21 7.0.0 and ihp-hdl21 7.0.0, pinned in requirements/. CI runs .ci/run, which installs, runs `make test` and prints signoff/pending.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic, Netgen and ngspice, which signoff calls.
- Python 3.11 (hdl21 7 needs pydantic 2.6, which has no wheel for Python 3.13).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | Hdl21 sources of the cells and their CDL export |
| rules/ | the rule table, with a citation for each rule |
| template/ | design inputs of the row template and the generated template |
| quiet_canary/ | rule loader, template, layout synthesiser (CDL reader, strips, stick diagrams, compaction, drawing), LEF and Verilog writers, benches |
| cdl/, sticks/, lef/, verilog/, platform/ | generated views, each naming its generator in its first line |
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | template, synthesiser, design review, controller and retention notes |
| reports/ | bench reports, each naming its generator in its first line |
| tests/ | unit tests; tests/cases holds inputs we wrote, tests/faults the planted faults |

## Status

qu_hv_tap and qu_hv_inv_1 are drawn. Both pass signoff's drc, abutment, lvs, pex and lef checks, qu_hv_inv_1 also passes original and logic, and the planted short-space fault is caught by drc. Every other cell, bench and planted fault of the plan is listed in signoff/pending.

| cell | width | area | synthesis time |
|---|---|---|---|
| qu_hv_tap | 3 sites, 1.44 um | 8.47 um2 | 0.003 to 0.005 s |
| qu_hv_inv_1 | 3 sites, 1.44 um | 8.47 um2 | 0.004 to 0.005 s |
| whole library | | | 0.25 to 0.28 s |

The times are CPU seconds from three runs of `/usr/bin/time taskset -c 0 .venv/bin/python -m quiet_canary.library build`, which prints them. A cell's time covers its stick diagram, compaction, GDS, LEF and Verilog. The whole-library time is that of the process, with Python's imports, the rule table and the template included. /usr/bin/time gave 0.28 to 0.31 s of user and system time for the same runs. The goal of 10 s on one core stays open in signoff/pending until every cell is drawn.
