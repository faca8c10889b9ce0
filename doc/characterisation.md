# Characterisation

The characteriser (quiet_canary/char/) drives ngspice on the netlists that `signoff extract` writes to build/extracted, with the kit's sg13_hv models (cornerMOShv.lib, sections mos_tt, mos_ss and mos_ff) at the three locked corners. quiet_canary/views/liberty.py writes lib/qu_hv_CORNER.lib from its records, and quiet_canary/views/verilog.py writes each cell's model with a specify block from the typical Liberty. `make library` runs all of it, and `make views` copies the views over the committed ones.

The characteriser's modules follow its steps, and `python -m quiet_canary.char.characterise` runs them:

| module | step |
|---|---|
| stimulus.py | table grids, search settings, input waves, decks and the runner that keeps the records |
| logic.py | Liberty functions, side states, the combinational arcs and the reduction of points to tables |
| sequential.py | the ff groups stepped as Liberty reads them, the states decks and the clock and clear arcs |
| constraint.py | the constraint search: setup, hold, recovery, removal and the pulse widths |
| pins.py | pin capacitance, pin energy and the leakage of each state |
| characterise.py | one cell at one corner, and the run over the library |

Each ngspice run has its own folder under build/char/CORNER/CELL, one thread (`set num_threads=1` in the folder's .spiceinit), and a slot of a pool that runs as many ngspice processes as there are cores. Every run uses `.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1` and a largest step of 100 ps.

## Tables

| table | index_1 | index_2 |
|---|---|---|
| delay, transition, output energy (5 x 5) | input slew 0.05, 0.15, 0.4, 1.0, 2.5 ns | load 0.001, 0.004, 0.012, 0.03, 0.07 pF |
| input pin energy (5) | input slew, as above | |
| setup, hold, recovery, removal (3 x 3) | constrained pin slew 0.05, 0.4, 2.5 ns | related pin slew 0.05, 0.4, 2.5 ns |
| minimum pulse width | one value, between the 50 % points of a pulse with 0.05 ns edges | |

The canaries take a reduced grid, because only their retention sets them apart from qu_hv_dfrbp_1 and the controller clocks them only at full supply. Their tables use every second slew and load of the full grid (0.05, 0.4 and 2.5 ns, 1, 12 and 70 fF), so delay, transition and output energy are 3 x 3. Each choice below costs the fewest runs that still model a cell clocked slowly at full supply by the controller's own registers, whose edges are short:

| figure | canary grid | reason |
|---|---|---|
| setup, hold, recovery, removal | scalar, 0.05 ns edges on both pins | a slower data edge needs more setup (up to 0.72 ns at 2.5 ns in qu_hv_dfrbp_1's typical table against about 0 ns at 0.05 ns), and a canary driven that slowly needs margin that its Liberty does not give |
| input pin energy | one value at 0.05 ns | the controller drives every canary pin from a register. Between 0.05 and 0.4 ns, qu_hv_dfrbp_1's pin energies (rise plus fall) grow by at most 12 % for D and CLK, and by 35 % for RESET_N at the fast corner (a trial run on this machine) |
| pulse widths | one value each, 0.05 ns edges | as for the full grid; a slowly clocked cell sees wide pulses |
| pin capacitance | at 0.4 ns | the middle slew of the grid |

qu_hv_sync2_1 and qu_hv_rstsync_1 keep the full 5 x 5 delay tables and take scalar setup, hold, recovery and removal, each at 0.4 ns on both pins. That is the middle of the constraint axis and the point that the specify block took from their 3 x 3 tables, so their Verilog models keep the same limits. D of the synchroniser and RESET_N of the reset synchroniser are asynchronous by function and are false paths in every block (block/central.sdc declares both), so no timer reads their constraints on a path that it times. RESET_N of the synchroniser is not a false path. In the controller it is released by qu_hv_rstsync_1 on the same clock, so its scalar recovery and removal are timed (design review R42). A release edge slower than 0.4 ns needs more recovery than the scalar gives. The searches of these two cells took most of the characterisation's CPU with 3 x 3 tables, because each judges Q after the second clock edge.

quiet_canary/cells.py names the grid of each cell.

Delay runs from 50 % to 50 %. Transition is the 20 % to 80 % time divided by 0.6, and the header says so with `slew_derate_from_library : 0.6`, so every slew in the tables is the 0 to 100 % time of a straight ramp. The loads above are those of drive strength 1. A cell of higher drive takes them times its drive (quiet_canary/cells.py), so qu_hv_buf_2 runs from 2 to 140 fF and qu_hv_inv_4 from 4 to 280 fF, and its delay and energy templates carry the drive in their names (`delay_5x5_drive4`).

qu_hv_tiehi and qu_hv_tielo have no input and no arc. Their Liberty group holds the area, the function of Y and `cell_leakage_power` of their one state, with no `leakage_power` group, because a `when` would have nothing to name. Neither device has a voltage across it, so the leakage that the DC solution gives is at the solver's floor (below 3e-5 pW, of either sign). It is written as it is measured, and two runs of the same netlist gave the same value at every corner.

## Decks

An instance is driven through a sequence of edges along a time cursor. A calibration run of one instance at the slowest point sets the window after each edge to 1.5 times its delay plus transition, plus 0.5 ns.

A sequential cell is written once. A states deck writes every reachable state at every level of the inputs that reaches it (twelve for qu_hv_dfrbp_1 and the canaries, eight for qu_hv_rstsync_1): a clear, clock edges on data high where a one must be clocked in, and then one input move at a time, the fewest that reach the levels, with 10 ns after each edge. Every internal node is read back 2 ns after the last wait. Every later instance has its inputs at their levels from time 0 and those voltages as seeds of its DC solution (`.nodeset`), so that it starts at the DC solution of its state and simulates only its measured edges.

Some nodes of the latches float in some states (the middle of a clocked stack that is off), and hold what the last edges left there until leakage moves them. How an instance starts therefore moves a few figures:

| start | hold of D rising, qu_hv_dfrbp_1, typical, middle point | clear transition of Q, qu_hv_canary_h1_g10, slow, CLK high and D low, 0.4 ns, 1 fF |
|---|---|---|
| DC solution of the state (`.nodeset`, used) | 177.2 ps | 71.5 ps |
| nodes held at the written voltages for the DC solution (`.ic`) | 184.3 ps | 76.0 ps |
| the instance writes its own state by clock edges | 183.9 ps (1 ps scan) | 71.0 to 71.5 ps, 0.5 to 10 ns after the last move |
| signoff's arcs check | | 70.45 ps |

These are trial runs on this machine at the search decks' solver settings (hold) and the table decks' (transition). We use the DC solution: it depends on no waiting time, and it agrees with signoff's arcs check, where the held voltages put the grade 10 transition 7.7 % away from it. The setup and hold scans of `make crosscheck` start from the same states, so that they compare the search and not the start. Against the typical Liberty of d162b8d, whose instances wrote their own states, the committed one (written by the two-core run below) moves the clock-to-output delays of the five sequential cells by at most 0.7 % and their transitions by at most 1.6 %. Their clear delays move by at most 1.7 % below the 2.5 ns slew, and by at most 15 ps at it, where Q falls near RESET_N's half point (grade 10, 57.9 to 42.8 ps at 12 fF). Their clear transitions move by up to 15.6 %, because the default arc now takes the slowest state's transition, not the middle of the side states'.

How the instances are grouped into decks is fixed in the source. Instances that share a deck share its time steps, so every instance of a deck is simulated at the short steps of every other's edges; a grouping that followed the machine would make the Liberty follow it too.

| decks | grouping |
|---|---|
| calibration | one a cell and corner, one instance at the slowest point |
| states | one for each state and input levels |
| clock to output | one for each table point |
| clear to output | one for each table point, holding its side states |
| combinational arcs | one for each arc, holding every slew, load and side state |
| pins and leakage | one transient for each state, and one DC solution for every state |
| constraint searches | one for each table point and round, holding the round's offsets |

We chose the groupings from CPU seconds measured on decks of qu_hv_dfrbp_1 at the typical corner, each split and run again on this machine while nothing else ran:

| deck | as one deck | in groups | one instance a deck |
|---|---|---|---|
| one step of a setup table's bisection, 18 instances with their data edges at 18 times | 20.8 | | 10.1 |
| clear to output at 0.05 ns, 20 instances each writing its own state | 27.5 | | 20.9 |
| clear to output at 0.05 ns, 20 instances started in their state, on the same edges | 8.05 | 6.70, four side states of a point | 8.19 |
| clock to output at 0.4 ns, 5 loads started in their state | 4.29 | | 3.81 |
| pins and leakage, 10 states toggling at different times | 37.9 | 20.4, four states | 13.3 |

Instances whose edges lie at different times cost up to three times as much together as apart. Instances on the same edges cost about the same together or apart, and the four side states of a clear point are the only grouping that paid. The states decks were not measured apart; their instances have their edges at different times, as the pins decks' do. The combinational cells keep one deck for each arc: all their runs take 1.9 CPU minutes at three corners.

- **Combinational arcs.** The input rises and then falls with the other inputs at each side state that lets it steer the output. Each measured edge takes as long as the slowest slew of the deck, so that the instances switch together. Delay tables keep the slowest side state, and transition tables the transition of that same state at each point. Every gate drawn so far has one side state for each arc.
- **Clock to output.** The cell starts in the state before the measured edge and is clocked. qu_hv_dfrbp_1 gives a rising and a falling Q in one instance. qu_hv_rstsync_1 starts after its first edge, because Q rises on the second edge after the release. Both outputs carry the same load.
- **Clear to output.** From the all-ones state, RESET_N falls at every level of the other inputs (four side states for the flip-flop, two for the synchroniser). Each side state is an arc of its own, with its `when` and `sdf_cond` and its own delay and transition tables. A default arc with no condition beside them takes, at each table point, the delay, transition and energy of the slowest side state there, so that a tool that does not read conditions times the worst case. The energy is written on the default arc only.
- **Pins and leakage.** Each reachable state starts at input levels that keep it, and every internal node is read back 2 ns later. Those voltages seed a DC solution (`.nodeset`), from which the leakage is read, so the leakage is that of the state's own equilibrium. A transient does not settle to picoampere leakage within nanoseconds. Each input toggles at the slews of its energy table, and at the capacitance slew, in every state where it moves no output. Pin capacitance is its source's charge over the swing at 0.15 ns (0.4 ns on the canary grid), and pin energy is the supply energy less leakage. The largest over the states is written. An input that always moves an output (A of the inverter) has a capacitance but no internal power of its own.

Energies are supply energy less leakage and less the load's CV2 where the load is charged. The energy of a clock edge that moves Q is written on Q's group related to CLK, and Q_N has no internal power group, so that a tool does not count the edge twice.

## Constraints

Setup, hold, recovery, removal and pulse widths are each the offset at which a continuous figure of the cell reaches its limit, found by interpolation between simulated offsets:

| constraint | figure | limit |
|---|---|---|
| setup, hold, recovery; clock pulse widths | delay from the clock edge (50 %) to the output's half-swing crossing toward the captured value | 1.1 times the clock-to-output delay at light load |
| removal; clear pulse width | highest level of the output after the edge or pulse | 10 % of the swing |

An offset where the output never crosses, or has not settled within 10 % of its rail by the end of the window, has no finite delay and fails. Removal and the clear pulse have no output edge on their working side (Q stays low), so a delay figure would put them on the wrong side of the point where Q really stays low; their figure is the peak.

A bracket is set from the clock-to-Q delay d at the point (light load): from -d to 2d plus half the constrained pin's slew. Pulse widths bracket from 0.01 ns to 3d. A pulse narrower than its 0.05 ns edges is a triangle at the slope of a full edge, which turns before the rail, because a clear pulse of 0.05 ns already clears qu_hv_canary_h1_g10 while CLK is low, when only its weak slave holds the 1. The clear pulse is judged at all four levels of D and CLK, the clock set first, and the widest is written. With CLK high the master holds the 1 and needs a longer pulse, and signoff's arcs check found grade 10 still failing at 110.5 ps at the typical corner when only CLK low had been judged (38.2 ps).

The first round simulates both ends of the bracket and two offsets between them. An end that does not fail (low) or work (high) stops the characterisation with an error. Each later round simulates three offsets inside the bracket that is left, which narrows to the largest failing and the least working offset simulated:

- while the failing end has no finite figure, or the bracket is wider than a sixteenth of the first, or the last round did not halve it, the three offsets divide the bracket evenly;
- otherwise they lie at a guess and one offset each side of it. The guess is the inverse quadratic through the bracket's ends and the nearest finite offset beside them (the line through the ends where that lies outside), and the offsets beside it are an eighth of the bracket away at first, then twice the last move of the guess.

The search ends when the bracket is under 0.5 ps, and writes the offset where the line between its ends reaches the limit, so that the result moves smoothly with the simulator's arithmetic rather than by a bisection step. A search that has not ended after 12 rounds stops with an error. In the two-core run of 89e959f, a search of qu_hv_dfrbp_1 at the typical corner took 6.8 rounds and 21 offsets on average, and at most 9 rounds: setup and hold 6.3 to 6.7 rounds, recovery 5.6, removal 7.8 and the pulse widths 8.3, because a peak is flat on both sides of its step. The search decks run at ngspice's default trtol, because they judge one crossing.

A cell of n ff groups in a chain shows a captured value on its output n edges later. Recovery, removal, setup and hold are therefore judged on the output after the n-th rising edge, and the falling clock-to-output arc is measured on the edge at which data 0 first moves an output. For qu_hv_rstsync_1 and qu_hv_sync2_1 that is the second edge, as doc/sequential.md explains. The low clock pulse starts one edge short of the last written state, so that the rising end of the pulse moves the output in a cell of any number of stages.

A first bracket whose two ends give the same verdict is widened by its own width on the side that should have changed verdict, at most twice, before the search stops with an error. A slow input edge moves the boundary past a bracket set from the delay alone. The recovery of qu_hv_sync2_1 at the 2.5 ns release slew needed this, because its release starts 1.25 ns before the offset that the bracket is set from. No search of another cell widens its bracket, so their results are unchanged.

## Model loading

A run pays for more than its transient. We split single decks of qu_hv_dfrbp_1 at the typical corner into stages and ran each stage alone on one core while other runs used the other seven (median of five, CPU s). The stage with the instances was timed as `ngspice -p` sourcing the deck and quitting, and every other stage as `ngspice -b`.

| stage | clock to outputs, 1 instance | hold round, 3 instances | clear point, 4 instances |
|---|---|---|---|
| program start and the four OSDI files | 0.026 | 0.017 | 0.020 |
| cornerMOShv.lib, section mos_tt | 0.106 | 0.089 | 0.084 |
| the extracted netlist and its instances | 0.078 | 0.306 | 0.358 |
| instance setup and the DC solution from the .nodeset seeds | 0.023 | 0.081 | 0.155 |
| transient and measures | 0.816 | 0.537 | 0.901 |
| whole deck | 1.049 | 1.030 | 1.518 |

About 0.11 s is fixed, and each instance of the cell adds about 0.1 s, because every one of its 28 transistors is an instance of the kit's sg13_hv_nmos or sg13_hv_pmos subcircuit, whose parameters are expanded for it. The 0.3 s a run is therefore mostly the parsing of each deck's own instances, which a process that sources every deck pays again.

We characterised the cell alone at the typical corner, today's way, on one core (479 runs, 612.6 CPU s, of which 466.6 in constraint searches), and replayed all 479 decks with the offsets of that run, each method beside one process a run and alternating with it:

- (a) `source`, `run`, `remcirc` and `destroy all` in one `ngspice -p` process for each search and for each seven other decks;
- (b) as (a), but a later round of a search whose deck differs from the one before only in numbers ran as `alterparam` of those numbers and `reset` (259 of the 405 search decks);
- (c) each shape of deck sourced once without its analysis, and each later point run by `alter` of its PWL sources and load capacitors, then `tran` and `meas` as commands (259 search rounds and 59 of the 74 other decks).

| method | CPU s saved, each repetition | share of the cell's CPU | measures against one process a run |
|---|---|---|---|
| (a) source and remcirc | 6.0, -5.3, -9.6 | -0.5 % | all 3256 identical |
| (b) alterparam and reset | 38.9, 30.4, 36.8 | 6.2 % | 6 values of one deck differ in the fifth digit |
| (c) circuit kept, sources and loads altered | 98.2, 98.5 | 17.2 % (16.7 and 17.8) | all within the 6 digits that the decks print |

The drivers of these replays were scratch scripts and are not committed, and the machine carried other runs on its other cores throughout, so repetitions of the same decks spread by 5.5 %. Sourcing the kit's library gets dearer with every earlier source in one ngspice-45 process, by about 4 ms each, and `remcirc` does not undo it, so a process that sourced all 479 decks took 1523 CPU s against 556. That growth takes back what (a) saves on the program start. Method (b) puts its numbers back into the deck one unit in the last place away from the literal, which moved one crossing of a hold round by 0.96 ps.

Method (c) passes the 15 % bar in the replay, by 1.7 to 2.8 points, with every measure unchanged. It is not in the characteriser yet, because its searches were not decided with it and no Liberty was built with it, and the `meas` command prints one digit more than `.meas`, which a rebuild must be checked against. The characteriser would hold one `ngspice -p` session a search, since a search's rounds already run in order in one thread, and take a pool slot only while ngspice computes. library:model_loading in signoff/pending holds it until a full characterisation with it is measured on a quiet machine.

## Views

| view | written from | by |
|---|---|---|
| lib/qu_hv_CORNER.lib | build/char/CORNER/CELL.json, areas from build/lef | python -m quiet_canary.views.liberty |
| verilog/CELL.v | build/lib/qu_hv_typ_3p30V_25C.lib | python -m quiet_canary.views.verilog |
| reports/characterisation.md | the records in build/char | python -m quiet_canary.char.budget |
| reports/crosscheck.md | build/lib and build/extracted | python -m quiet_canary.char.crosscheck |

qu_hv_rstsync_1 and the canaries carry `dont_use : true`. Its two stages are two ff groups (IQ1, IQ2), as doc/sequential.md sets out.

The specify block of each model takes every delay and constraint at position 1 of index_1 and position 1 of index_2, counted from 0. That is a 0.15 ns slew and 4 fF times the cell's drive for delays, and 0.4 ns slews for constraints. The tie cells have no specify block. On the reduced grid of the canaries it is a 0.4 ns slew and 12 fF, and their scalar constraints are taken as they are. Setup with hold and recovery with removal are written as `$setuphold` and `$recrem`, which take negative limits. Yosys 0.69 does not read `$width`, so the widths are guarded by `` `ifndef YOSYS ``.

## Agreement with signoff

signoff's arcs check simulates every delay and slew table at one grid point, the constraints at one point, pin capacitance, leakage in three states and pin energies. Its notes list what it does not simulate: the energy of Q of qu_hv_rstsync_1, and the recovery and removal of qu_hv_rstsync_1, because no input sequence that its logic check allows shows them.

`make crosscheck` simulates those three figures a second time, at the typical corner, in decks of its own, and with them one setup and one hold point of qu_hv_dfrbp_1, against the continuous search, and the FO4 figure of qu_hv_nand2_1, which is read between table points:

- Recovery and removal are scanned in 21 release offsets of 1 ps around the Liberty value, and Q is read 3 ns after the second clock edge, with no push-out rule. The Liberty value must lie at or at most 50 ps past the first offset from which every offset passes, and a scan that does not change state within its 20 ps fails. Until this change the scan ran in 5 ps steps. A factor of 2, a sign error or the wrong clock edge moves the limit by far more than that. Both limits of qu_hv_rstsync_1 lie where its first stage turns metastable, and the search now gives that boundary itself rather than the passing end of a bisection bracket. In `make crosscheck` on the committed Liberty (the two-core run of 89e959f), recovery lay on the scan's boundary, and removal 1.0 ps short of it: 0.4008 against 0.4018 ns. That miss stays in signoff/pending as crosscheck:removal:qu_hv_rstsync_1. A row of the crosscheck that disagrees fails the stage unless signoff/pending lists it, and a listed row that agrees fails it too. Setup and hold lay 1.0 and 0.9 ps from their scans' crossings (reports/crosscheck.md).
- The energy of the clock edge that raises Q is measured in one instance with its own window. It must agree with Liberty within 10 %.
- Setup and hold of D's rising edge of qu_hv_dfrbp_1, at the middle point of their tables (0.4 ns on D and CLK), are scanned in 21 data offsets of 1 ps around the Liberty value, with no search. Each instance starts in its state from the characteriser's states decks, as the searched instances do, because the floating node above moves these figures by up to 7 ps with the way the state was reached. The offset where clock-to-output delay crosses 1.1 times the Liberty's light-load delay is read between the two offsets beside it. The Liberty value must lie within 2 ps of it. A factor of 2, a swapped sense or a swapped edge moves the crossing far out of the scan, which then fails.
- The FO4 rise and fall of qu_hv_nand2_1 from its slower input are simulated with a straight ramp of the inverter's FO4 slew into a capacitor of the FO4 load, and must agree within 5 % with the values that `python -m quiet_canary.bench.fo4 gates` interpolates from the typical Liberty. The rise and fall differ by more than that bound, so a swapped edge fails.

The results are in reports/crosscheck.md, and the stage fails CI when a figure disagrees that signoff/pending does not list.

## Budget

The characteriser records, for each cell and corner, its runs, its instance-nanoseconds (instances times simulated time) and the CPU seconds of its ngspice processes, by kind of deck, and writes the cores and wall time of the whole run to build/char/run.json. reports/characterisation.md gives them, each cell's share of qu_hv_dfrbp_1, the CPU by kind of deck, and a projection of the whole library against the plan's aim.

The committed report comes from `taskset -c 0-3 .venv/bin/python -m quiet_canary.char.characterise build` on the tree of the change that gave the two synchronisers scalar constraints, on four cores of this machine while the development runs of the tau and retention benches used the other four. The thirteen characterised cells took 23.8 minutes of wall time and 93.6 CPU minutes (5631 CPU s of user and system time for the whole process, which includes the Python driver). qu_hv_dfrbp_1 took 29.3 CPU minutes there, against 27.6 in the five-core run of the change that added qu_hv_sync2_1, because busy cores raise the CPU of a run.

| cell | CPU min, 3 corners, 3 x 3 constraints | scalar constraints | share of qu_hv_dfrbp_1, scalar |
|---|---|---|---|
| qu_hv_sync2_1 | 74.3 | 20.3 | 0.69 |
| qu_hv_rstsync_1 | 28.1 | 9.1 | 0.31 |
| every other cell | 60.3 | 64.2 | |

The first column is the five-core run of the change that added qu_hv_sync2_1 (162.7 CPU minutes in all), and the second is the four-core run above. qu_hv_sync2_1's constraint searches fell from 84 % of its CPU at the typical corner to 126 runs and 7.1 CPU minutes at three corners, and it now costs less than the 38.1 CPU minutes (1.5 times qu_hv_rstsync_1) that the projection before it had given it. What is left of the whole run is mostly qu_hv_dfrbp_1's 3 x 3 constraint tables (22.1 CPU minutes) and the pulse-width searches of every flip-flop (21.5).

The plan now aims at about 130 CPU minutes of characterisation for the whole library, of which 80 for the twenty canaries. With the 17 canaries not drawn at the mean of the three drawn ones, the whole library needs 276.9 CPU minutes, and the twenty canaries 215.7 of them. library:characterisation_budget stays in signoff/pending.

Before these changes, the run that wrote the report of cff893c (8 cores, other work on the machine) took 122.4 CPU minutes for the same twelve cells and projected 410.6. CPU by kind of deck, over qu_hv_dfrbp_1, qu_hv_rstsync_1 and grades 01 and 10 at the typical corner in that run, and over every cell and corner in the two-core run:

| kind | before, CPU s | share | after, CPU min, 3 corners | share |
|---|---|---|---|---|
| constraint searches (setup, hold, recovery, removal) | 999 | 45.2 % | 47.6 | 60.5 % |
| pulse widths | 293 | 13.3 % | 14.3 | 18.1 % |
| clear to output | 536 | 24.3 % | 5.5 | 7.0 % |
| clock to output and combinational arcs | 173 | 7.8 % | 5.9 | 7.5 % |
| pins and leakage | 209 | 9.4 % | 2.7 | 3.4 % |
| states | | | 2.8 | 3.6 % |

Starting every instance in its state took most of the clear decks' cost away, and decks of one point took most of the pins'. What is left is the searches, 79 % of the CPU: a table point takes about seven rounds and 21 offsets from a bracket three clock-to-output delays wide, a peak figure (removal, the clear pulse) about eight, and each round pays about 0.2 s of model loading. qu_hv_rstsync_1 simulates two clock periods for every recovery and removal offset, and grade 10's slow Q rise makes its windows long. What would remove most of it, each still to be measured:

- a bracket for each point taken from a neighbouring point of the same table, solved first, with the full bracket as the fallback when an end does not change verdict (about a third of the rounds);
- for the canaries, the clear pulse judged at the two clock levels only, since D moves only the master while CLK is low, and the master follows D after the pulse in any case (a third of a canary's width searches);
- for qu_hv_rstsync_1, its second clock edge placed as early as the first stage settles, rather than a whole bracket later.

These changes were made while the characteriser was built, each measured on qu_hv_dfrbp_1 at the typical corner in trial runs on this machine:

- Each measured edge of a combinational deck takes as long as the deck's slowest slew, so that the instances switch together.
- Search decks run at ngspice's default trtol, because they judge one crossing; table decks keep trtol=1, which moved slews by up to 2 % against the default. trtol=1 would cost the search decks 49 % more CPU (eight round decks of qu_hv_dfrbp_1 and qu_hv_rstsync_1, 10.1 s against 15.0 s).
- Leakage comes from a DC solution seeded by the written state, not from a transient, which had given values 23 to 11,000 times those of signoff's DC runs.
