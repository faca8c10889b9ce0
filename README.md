# quiet-canary

quiet-canary is qu_hv, a thick-oxide (3.3 V) standard-cell library for IHP SG13G2. Its cells run from the always-on domain of a detector read-out chip while the 1.2 V core sleeps. Every cell uses only sg13_hv_nmos and sg13_hv_pmos. A Python layout synthesiser (package quiet_canary) draws the cells from their Hdl21 netlists against a rule table that is read from the kit. The library's own circuit is the canary flip-flop, whose graded banks tell a standby controller how far the always-on supply may drop.

## Commands

| command | what it does |
|---|---|
| `make library` | builds every view from source into build/ (CDL, GDS, LEF, Verilog, template files) |
| `make test` | runs the unit tests, builds the library and runs `signoff run signoff/qu_hv.toml`, printing each stage's minutes |
| `make views` | copies the views just built over the committed ones in cdl/, lef/, verilog/, template/ and platform/ |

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
| quiet_canary/ | rule loader, template, drawing, LEF and Verilog writers |
| cdl/, lef/, verilog/, platform/ | generated views, each naming its generator in its first line |
| signoff/ | signoff configuration, the locked limits and the pending list |
| doc/ | template, design review, controller and retention notes |
| tests/ | unit tests; tests/cases holds inputs we wrote |

## Status

qu_hv_tap is drawn and passes signoff's drc, abutment, lvs, pex and lef checks. Every other cell, bench and planted fault of the plan is listed in signoff/pending.
