# Characterisation

The characteriser (quiet_canary/characterise.py) drives ngspice on the netlists that `signoff extract` writes to build/extracted, with the kit's sg13_hv models (cornerMOShv.lib, sections mos_tt, mos_ss and mos_ff) at the three locked corners. quiet_canary/liberty.py writes lib/qu_hv_CORNER.lib from its records, and quiet_canary/verilog.py writes each cell's model with a specify block from the typical Liberty. `make library` runs all of it, and `make views` copies the views over the committed ones.

Each ngspice run has its own folder under build/char/CORNER/CELL, one thread (`set num_threads=1` in the folder's .spiceinit), and a slot of a pool that runs as many ngspice processes as there are cores. Every run uses `.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1` and a largest step of 100 ps.

## Tables

| table | index_1 | index_2 |
|---|---|---|
| delay, transition, output energy (5 x 5) | input slew 0.05, 0.15, 0.4, 1.0, 2.5 ns | load 0.001, 0.004, 0.012, 0.03, 0.07 pF |
| input pin energy (5) | input slew, as above | |
| setup, hold, recovery, removal (3 x 3) | constrained pin slew 0.05, 0.4, 2.5 ns | related pin slew 0.05, 0.4, 2.5 ns |
| minimum pulse width | one value, between the 50 % points of a pulse with 0.05 ns edges | |

The canaries take a reduced grid, because only their retention sets them apart from qu_hv_dfrbp_1 and the controller clocks them only at full supply. Their tables use every second slew and load of the full grid (0.05, 0.4 and 2.5 ns, 1, 12 and 70 fF), so delay, transition and output energy are 3 x 3 and input pin energy has three values. Setup, hold, recovery and removal are scalars, found with 0.05 ns edges on both pins, as the pulse widths are. The canaries are driven by the controller's own registers, whose edges are short. A slower data edge needs more setup, up to 0.72 ns at 2.5 ns in qu_hv_dfrbp_1's typical table against about 0 ns at 0.05 ns, and a canary driven that slowly needs margin that its Liberty does not give. quiet_canary/cells.py names the grid of each cell.

Delay runs from 50 % to 50 %. Transition is the 20 % to 80 % time divided by 0.6, and the header says so with `slew_derate_from_library : 0.6`, so every slew in the tables is the 0 to 100 % time of a straight ramp. The loads above are those of drive strength 1. A cell of higher drive takes them times its drive (quiet_canary/cells.py), so qu_hv_buf_2 runs from 2 to 140 fF and qu_hv_inv_4 from 4 to 280 fF, and its delay and energy templates carry the drive in their names (`delay_5x5_drive4`).

qu_hv_tiehi and qu_hv_tielo have no input and no arc. Their Liberty group holds the area, the function of Y and `cell_leakage_power` of their one state, with no `leakage_power` group, because a `when` would have nothing to name. Neither device has a voltage across it, so the leakage that the DC solution gives is at the solver's floor (below 3e-5 pW, of either sign). It is written as it is measured, and two runs of the same netlist gave the same value at every corner.

## Decks

One deck holds one instance for each table point of an arc, each with its own supply source, so that the supply charge of every point can be read. An instance is driven through a sequence of edges along a time cursor. Each measured edge takes as long as the slowest slew of the deck, so that the instances switch together and share the simulator's short steps. Edges that only bring a cell to its state are 0.05 ns ramps and are the same in every instance. A calibration run of one instance at the slowest point sets the window after each edge to 1.5 times its delay plus transition, plus 0.5 ns.

- **Combinational arcs.** The input rises and then falls with the other inputs at each side state that lets it steer the output. Delay tables keep the slowest side state and transition tables the middle of the side states' transitions.
- **Clock to output.** The cell is cleared, brought to the state before the measured edge, and clocked. qu_hv_dfrbp_1 gives a rising and a falling Q in one instance. qu_hv_rstsync_1 is clocked once before the measured edge, because Q rises on the second edge after the release. Both outputs carry the same load.
- **Clear to output.** From the all-ones state, RESET_N falls at every level of the other inputs (four side states for the flip-flop, two for the synchroniser). The delay is the slowest side state's. The transition is the middle of the side states' transitions, because signoff's arcs check did not always compare the slew of the slowest side state, and the two slews of the synchroniser differ by 6 % at the slow corner.
- **Pins and leakage.** Each reachable state is written in a transient, with input levels that keep it, and every internal node is read back 2 ns after the last edge. Those voltages seed a DC solution (`.nodeset`), from which the leakage is read. A transient does not settle to picoampere leakage within nanoseconds. Each input toggles at every slew of the tables in every state where it moves no output. Pin capacitance is its source's charge over the swing at 0.15 ns, and pin energy is the supply energy less leakage, as a table over the five slews. The largest over the states is written. An input that always moves an output (A of the inverter) has a capacitance but no internal power of its own.

Energies are supply energy less leakage and less the load's CV2 where the load is charged. The energy of a clock edge that moves Q is written on Q's group related to CLK, and Q_N has no internal power group, so that a tool does not count the edge twice.

## Constraints

Setup, hold, recovery, removal and pulse widths are found by bisection. All points of one table bisect together in one deck for each step. A bracket is set from the clock-to-Q delay d at the point (light load): from -d to 2d plus half the constrained pin's slew. Pulse widths bracket from 0.01 ns to 3d. A pulse narrower than its 0.05 ns edges is a triangle at the slope of a full edge, which turns before the rail, because a clear pulse of 0.05 ns already clears qu_hv_canary_h1_g10 while CLK is low, when only its weak slave holds the 1. The clear pulse is judged at all four levels of D and CLK, the clock set first, and the widest is written. With CLK high the master holds the 1 and needs a longer pulse, and signoff's arcs check found grade 10 still failing at 110.5 ps at the typical corner when only CLK low had been judged (38.2 ps). The first run simulates both ends of every bracket, and an end that does not fail (low) or pass (high) stops the characterisation with an error. Eight steps follow, and the passing end is written.

The cell passes when its output has crossed half swing toward the captured value within 1.1 times d after the clock edge, and is within 10 % of that rail at the end of the window. So every constraint is a 10 % push-out point, which lies a little outside the point where the cell fails. Removal passes when Q stays within 10 % of ground through the edge. For qu_hv_rstsync_1 the judged edge is the second after the release, as doc/sequential.md explains.

## Views

| view | written from | by |
|---|---|---|
| lib/qu_hv_CORNER.lib | build/char/CORNER/CELL.json, areas from build/lef | python -m quiet_canary.liberty |
| verilog/CELL.v | build/lib/qu_hv_typ_3p30V_25C.lib | python -m quiet_canary.verilog |
| reports/characterisation.md | the records in build/char | python -m quiet_canary.budget |
| reports/crosscheck.md | build/lib and build/extracted | python -m quiet_canary.crosscheck |

qu_hv_rstsync_1 and the canaries carry `dont_use : true`. Its two stages are two ff groups (IQ1, IQ2), as doc/sequential.md sets out.

The specify block of each model takes every delay and constraint at position 1 of index_1 and position 1 of index_2, counted from 0. That is a 0.15 ns slew and 4 fF times the cell's drive for delays, and 0.4 ns slews for constraints. The tie cells have no specify block. On the reduced grid of the canaries it is a 0.4 ns slew and 12 fF, and their scalar constraints are taken as they are. Setup with hold and recovery with removal are written as `$setuphold` and `$recrem`, which take negative limits. Yosys 0.69 does not read `$width`, so the widths are guarded by `` `ifndef YOSYS ``.

## Agreement with signoff

signoff's arcs check simulates every delay and slew table at one grid point, the constraints at one point, pin capacitance, leakage in three states and pin energies. Its notes list what it does not simulate: the energy of Q of qu_hv_rstsync_1, and the recovery and removal of qu_hv_rstsync_1, because no input sequence that its logic check allows shows them.

`make crosscheck` simulates those three figures a second time, at the typical corner, in decks of its own, and with them the FO4 figure of qu_hv_nand2_1, which is read between table points:

- Recovery and removal are scanned in 21 release offsets of 5 ps around the Liberty value, and Q is read 3 ns after the second clock edge, with no push-out rule. The Liberty value must lie at or up to 50 ps past the first offset from which every offset passes. A factor of 2, a sign error or the wrong clock edge moves the limit by far more than that.
- The energy of the clock edge that raises Q is measured in one instance with its own window. It must agree with Liberty within 10 %.
- The FO4 rise and fall of qu_hv_nand2_1 from its slower input are simulated with a straight ramp of the inverter's FO4 slew into a capacitor of the FO4 load, and must agree within 5 % with the values that `python -m quiet_canary.fo4 gates` interpolates from the typical Liberty. The rise and fall differ by more than that bound, so a swapped edge fails.

The results are in reports/crosscheck.md, and the stage fails CI when they disagree.

## Budget

The characteriser records, for each cell and corner, its runs, its instance-nanoseconds (instances times simulated time) and the CPU seconds of its ngspice processes, by kind of deck. reports/characterisation.md gives them and projects the whole library on 2 cores. In the run that wrote it (`make library` on the tree of commit cff893c, 8 cores, with other work on the machine), the twelve characterised cells took 122.4 CPU minutes, and the projection is 410.6 CPU minutes, or 205.3 minutes on 2 cores, 185.3 minutes over the 20 minutes of the plan. The six combinational cells (qu_hv_inv_4, qu_hv_buf_2, qu_hv_nand2_1, qu_hv_nor2_1, qu_hv_tiehi and qu_hv_tielo) took 1.9 CPU minutes of that at the three corners. library:characterisation_budget in signoff/pending stays open until the projection fits.

The 17 canaries that are not drawn yet are projected at the mean of the three drawn ones, 14.0 CPU minutes each over the three corners. That is 0.31 of qu_hv_dfrbp_1's 44.8 minutes, against the fifth that the plan aims at. Grade 01 costs 0.19 of the flip-flop and grade 10 0.48. Most of a canary's CPU goes to the clear-to-output deck, the pulse widths and the pins, not to the constraints, and grade 10's windows are long because they are set by its slowest Q rise, up to 3.4 ns at the typical corner.

In the run before this one, which characterised the six cells then drawn, qu_hv_dfrbp_1 took 43.5 CPU minutes, against 22.1 minutes in the run before the canaries. Of its decks only the pulse widths changed, since the clear pulse is now judged at four levels of D and CLK, and that kind took 51 s of its 856 s at the typical corner. The synthesiser was slower on this machine by a similar factor (README), so we take most of the difference to be the machine's.

These changes were made while the characteriser was built, each measured on qu_hv_dfrbp_1 at the typical corner in trial runs on this machine:

- Each measured edge takes as long as the deck's slowest slew, so that the instances switch together. The clock-to-output deck went from 42.4 s to 16.7 s of CPU. The edges that bring a cell to its state, and the pin toggles, are not stretched, and the pin toggles wait 0.5 ns rather than a full window.
- Bisections take 8 steps after the bracket, not 10, and their decks run at ngspice's default trtol, because they judge levels only. Table decks keep trtol=1, which moved slews by up to 2 % against the default.
- Leakage comes from a DC solution seeded by the written state, not from a transient, which had given values 23 to 11,000 times those of signoff's DC runs.

The constraint bisections still take about two thirds of the flip-flop's CPU. In a deck of 18 instances whose data edges lie at different times, every instance is simulated at the short steps of every other. We split one setup step into 18 decks of one instance, and the 18 runs took 6.1 s of CPU against 10.6 s for the whole deck, with node voltages within 37 mV. A deck for each table point would therefore cut the bisections by about 40 %, at the cost of the plan's rule of one deck for all points of a table. We have not changed that rule.
