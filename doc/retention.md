# Retention bench

The data-retention voltage (DRV) of a flip-flop is the lowest standby supply at which it keeps a held value. We write the value at the corner's VDD, hold CLK low, RESET_N high and D at the opposite value, ramp the supply down to Vhold, hold it for 0.1 s, ramp it back and read Q. Vhold is bisected to a 5 mV bracket. The bench runs on the netlists that `signoff extract` writes, and the same driver scans the canary sizing table on the exported CDL.

| run | command | netlists | corners | output |
|---|---|---|---|---|
| sign-off | `signoff run`, benches retention and retention_check | `signoff extract` | all three | figures of the retention rows |
| report | `make retention` | build/extracted | typ_3p30V_25C, slow_3p00V_125C | reports/retention.md |
| sizing scan | `make sizing` | CDL exported from cells/dff.py and cells/canary.py | typ_3p30V_25C, slow_3p00V_125C | reports/sizing.md |

The driver is quiet_canary/bench/retention.py, and its two decks are the plain SPICE files retention_hold.sp and retention_ramp.sp beside it.

## Sequence

Every flip-flop of a run sits in its own slot, with its own supply source and its own Vhold. Every input is a B-source that follows its slot's supply, so a deck can hold several slots, but the bench gives every slot a deck of its own (Bisection below).

| time | supply | inputs |
|---|---|---|
| 0 to 20 ns | VDD | RESET_N low, D at the held value |
| 40 to 60 ns, 80 to 100 ns | VDD | two CLK pulses |
| 120 ns | VDD | D to the opposite value |
| 150 ns | VDD | Q must read the held value (write check) |
| 200 ns to 1 ms | ramps down to Vhold | CLK low, RESET_N and D follow the supply |
| 0.1 s hold | Vhold | unchanged |

A cell without D (qu_hv_rstsync_1) writes a 0 by keeping RESET_N low until 110 ns, after both pulses.

The end-of-hold voltage of every node is measured and becomes an `.ic` of the second transient. That transient ramps the supply from Vhold back to VDD in 1 ms, settles for 20 ns and reads Q. Its step is at most a thousandth of the ramp. Through the 20 ns of settling a source of breakpoints keeps the step at 0.1 ns, because a step sized for the ramp is long against the latch's time constant at full supply, and an implicit step that long holds a latch on its metastable branch (design review R3).

## Verdicts

| verdict | taken from | kept when |
|---|---|---|
| node | every slave latch's two storage nodes at the end of the hold | each pair shows the held sign with at least the larger of half of Vhold and 10 mV between them |
| read | Q at the end of the second transient | Q is within 10% of the held value's rail |

A Q within 10% of neither rail is an error, never a loss. The storage nodes are read from the netlist by name: every net slaveN with a partner slaveN_n. qu_hv_dfrbp_1 has one pair, and qu_hv_rstsync_1 has two (slave1 and slave2), both of which must keep the held sign.

- A core flip-flop (qu_hv_dfrbp_1, qu_hv_rstsync_1, qu_hv_sync2_1) keeps a state only when both verdicts say kept. This errs towards a higher DRV, which is the safe side for the core.
- A canary has lost its state only when Q reads the flipped value after the supply returns. The controller sees only Q, so a canary whose nodes droop but recover has not failed. This errs towards a lower canary DRV, which is the safe side for the ladder.
- Every run in which the two verdicts disagree is listed as a miss in the report, with cell, grade, corner, held value and Vhold.

## Bisection

Each cell is bisected for each held value that it is graded on: both values for a core flip-flop, 1 for an h1 canary and 0 for an h0 canary. The first bracket runs from 20 mV to 660 mV, and both ends are simulated first. A key whose state does not change between the ends stops the bench with an error. Seven steps follow, which leave a bracket of exactly 5 mV, and a final bracket wider than 5 mV is an error. The DRV is the upper end of the final bracket, the lowest Vhold at which the state was kept.

The low end is 20 mV and not 0 V. At 0 V every node sits within nanovolts of ground after the hold, and the ramp back resolves the latch on the simulator's rounding. In a trial scan an h1 canary read its held 1 after a hold at 0 V and the flipped value at 25 mV to 200 mV.

Every slot of a bisection step has a deck of its own, and the decks of a step run side by side, as many ngspice processes at once as the bench has cores in its CPU affinity. Each run has one thread and its own folder. The grouping is fixed in the driver (DECK_SLOTS = 1) and does not follow the machine, so a step gives the same decks on one core as on eight. A slot alone takes its own time steps, so a DRV does not move when cells join or leave the bench. With a larger DECK_SLOTS the driver keeps every ramp length and every cell in decks of their own, cut in the order of the keys.

## Solver settings

The decks run at reltol = 1e-4 with trapezoidal integration and xmu = 0.4. At reltol = 1e-3 a canary's DRV moved by 5 to 15 mV with the other slots that shared its deck. At 1e-4 two grades of a trial scan, at five Vholds each, gave the same verdicts alone and in a deck of five cells.

A latch that resolves from near its metastable point can stop ngspice with a time step too small, and the more slots a deck holds the likelier that is. Such a deck is run again with the next setting of a fixed list (gear integration, then xmu = 0.3), and a deck on which every setting stalls is run again one slot a deck. The report counts both. KLU is not used, because it took fifty Newton iterations per step on the ramp down, where the default solver took four.

## Core DRV

The core DRV of the above-core figures is the largest DRV over every non-canary sequential cell and both held values: qu_hv_dfrbp_1, qu_hv_rstsync_1 and qu_hv_sync2_1. qu_hv_rstsync_1 must keep its 1 through a dip, or it resets the controller and every flip-flop it drives.

| figure | definition |
|---|---|
| retention.drv_CELL_hN_mv | DRV of a cell holding N |
| retention.core_mv | largest DRV over the core flip-flops and both held values |
| retention.h1_above_core_mv | least DRV over the h1 grades, less the core DRV |
| retention.h1_order_mv | least rise in DRV from one h1 grade to the next, in grade order |
| retention.h0_above_core_mv | the same for the h0 bank |
| retention.h0_order_mv | the same for the h0 bank |
| retention.step_mv | widest final bracket of any flip-flop |

The h1 and h0 figures are printed only when the run holds canary cells of that bank. With grades 01, 05 and 10 drawn, h1_order_mv is the smaller of the rises from 01 to 05 and from 05 to 10.

A flip-flop whose first bracket does not change state, or whose final bracket is too wide, has no DRV at that corner. The bench then goes on with the others and names it on its error output and in its report. It leaves out every figure that would need that DRV: step_mv whenever any flip-flop has none, core_mv and the above-core figures when a core flip-flop has none, and a bank's figures when one of its grades has none. A row whose figure is left out fails, so nothing passes on a partial run.

## Results on the extracted netlists

From the run of `python -m quiet_canary.bench.retention extracted build` (the command of `make retention`) that wrote reports/retention.md, on the extracted netlists of the change that added qu_hv_sync2_1. DRV in mV.

| cell | held | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|---|
| qu_hv_dfrbp_1 | 1 | 120 | 190 |
| qu_hv_dfrbp_1 | 0 | 110 | 180 |
| qu_hv_rstsync_1 | 1 | 115 | 185 |
| qu_hv_rstsync_1 | 0 | 110 | 180 |
| qu_hv_sync2_1 | 1 | 120 | 185 |
| qu_hv_sync2_1 | 0 | 100 | 160 |
| core | | 120 | 190 |
| qu_hv_canary_h1_g01 | 1 | 140 | 215 |
| qu_hv_canary_h1_g05 | 1 | 215 | 285 |
| qu_hv_canary_h1_g10 | 1 | 285 | 355 |

The core DRV is the largest of the six core rows. qu_hv_sync2_1 ties qu_hv_dfrbp_1 at the typical corner and lies 5 mV below it at the slow corner, so adding it left the core DRV where it was. Grade 05 at the typical corner moved from 210 to 215 mV against the run before qu_hv_sync2_1 joined. That is one bisection step. We did not trace it further. The bench's decks changed when qu_hv_sync2_1 joined them, and instances that share a deck share its time steps.

| figure | typ_3p30V_25C | slow_3p00V_125C | limit |
|---|---|---|---|
| h1_above_core_mv | 20 | 25 | at least 10 |
| h1_order_mv | 70 | 70 | at least 10 |

Both ladder rows hold at both corners. Grade 01 lies 20 mV above the core at the typical corner, so the ladder has 10 mV of margin there and no more. signoff's run of this change gave the same figures.

The planted fault tests/faults/grade_swap.patch exchanges the widths of grades 10 and 01 in the sizing table and keeps their lengths, and signoff rebuilds both cells in a copy with `make schematics`. In the signoff run of this change h1_order_mv fell to -30 mV at the typical corner and -60 mV at the slow corner, and canary_h1_order caught the fault.

The extracted DRVs lie at or above those of the schematic scan (Sizing scan below), more so as the grade rises:

| grade | typ schematic | typ extracted | slow schematic | slow extracted |
|---|---|---|---|---|
| 01 | 140 | 140 | 215 | 215 |
| 05 | 205 | 210 | 280 | 285 |
| 10 | 275 | 285 | 350 | 355 |

We have not found the cause of the shift. One candidate is the folding of the opposing devices, three fingers in grade 05 and eight in grade 10, each with diffusion of its own, but no run here isolates it.

Every miss of that run is a held value lost by its nodes but read as kept, mostly held 0 below the DRV, where the ramp back returns the latch's power-up preference (design review R2). The core rule decides these on the node verdict.

At fast_3p60V_m40C, in the run of `python -m quiet_canary.bench.retention extracted build fast_3p60V_m40C` on the extracted netlists of this change, both core flip-flops with either held value and grades 01 and 05 kept their state at 20 mV, the low end of the first bracket, through the 0.1 s hold. Only grade 10 has a DRV there, 30 mV. At -40 C the 0.1 s hold leaves the storage nodes charged, so the bench finds no DRV there that measures retention. The state is then decided on the ramp back rather than in the hold. The ladder fails at that corner. Depending on the ramp rate, a core flip-flop can lose its state above grade 01, and the grades can fail out of order. The stretch row canary_h1_order_fast therefore fails, and canary_h0_order_fast waits for the h0 bank. A trial with the bracket taken down to 0 mV did not help: several flip-flops then kept their state at 0 mV, where the charge on the nodes, not the supply, holds it. Since qu_hv_sync2_1 joined the bench, the fast corner does not get that far. In the CI run of that change, the ramp back of qu_hv_rstsync_1 in the first bisection step stopped with a time step too small on slave1 at all three solver settings, and the bench exited with an error at that corner. retention_step stays open in signoff/pending with this reason.

## DC cross-check

The bench retention_check (quiet_canary/bench/retention_check.py and retention_check.sp) finds the static DRV of qu_hv_dfrbp_1's slave latch in a second way. A copy of the cell's subcircuit brings slave and slave_n out as ports. One instance has slave forced and reads slave_n, the other has slave_n forced and reads slave, both in standby with CLK low, RESET_N high and D at the value opposite to the held value with the higher bisected DRV. A nested DC sweep runs the forced node from 0 to 100% of the supply at each supply. The two curves cross three times while the latch is bistable and once when it is not. Crossings at a rail are counted by taking the ends of the residue on the sides that the rails give them.

The supply is scanned from 50 mV to 500 mV in 10 mV steps with the forced node in 1% steps, then in 1 mV steps with the forced node in 0.5% steps over the 10 mV below the lowest coarse supply that is bistable. The static DRV is the lowest supply from which every supply up the scan gives three crossings. We take it in the standby of each held value, with D at the opposite value. retention_check.disagreement_mv is the distance between the static and the bisected DRV of the held value whose bisected DRV is higher, and the locked row allows 10 mV at the typical corner.

The bisection of retention_check starts from a bracket of 40 mV either side of each held value's static DRV and takes four steps to 5 mV. Its ends must change state like any first bracket, so a transient DRV outside it stops the bench, and the bracket cannot make the two methods agree. The static DRV lies on the grid of that bisection, so a disagreement of 0 mV means that the transient DRV lies less than 5 mV below the static one, and 5 mV that it lies less than 5 mV above it.

From `signoff run` in the clean clone of commit 5f30941 that .ci/run tested, in mV:

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| bisected DRV, held 1 | 120 | 189 |
| bisected DRV, held 0 | 110 | 183 |
| static DRV, standby of held 1 | 120 | 189 |
| static DRV, standby of held 0 | 110 | 178 |
| disagreement_mv | 0 | 0 |
| hold_shift_mv | 0 | 0 |
| ramp_shift_mv | 0 | 0 |

The bisected DRVs at the slow corner differ from those of the retention bench (190 mV and 180 mV) because the two benches bisect on different grids.

## Convergence

retention_check also bisects qu_hv_dfrbp_1 for both held values with the hold doubled to 0.2 s and with both ramps ten times slower (10 ms), in the same steps as its base bisection. retention_check.hold_shift_mv and retention_check.ramp_shift_mv are the largest shifts over both held values, and our own rows retention_hold_converged and retention_ramp_converged in signoff/qu_hv.toml allow 5 mV at the typical and slow corners. The same runs for every canary grade are open as bench:retention_convergence.

## Canary sizing

An h1 canary is qu_hv_dfrbp_1 without Q_N and with its slave latch skewed against a held 1 on both halves. The pull-up of slave (mp_slave_hold, mp_slave_clock) and the pull-down of slave_n (mn_slave_nand, mn_slave_reset) are weak devices, narrow and longer than the minimum. The devices that leak against them (mn_slave_clock and mn_slave_hold on slave, mp_slave_nand and mp_slave_reset on slave_n) are wide at L = 0.45 um. Both halves are skewed so that the ladder spans about 135 mV within eight times the flip-flop's widths. A canary that loses its 1 in a dip near its DRV reads 0. One whose nodes have discharged fully, after a power-up or a dip to a few tens of millivolts, can power up to 1. Its read is therefore a loss flag only for dips near the ladder's range, and the banks must be reset after power-up. The table is H1 in cells/canary.py, and quiet_canary/bench/ladder.py checks its rules in the unit tests.

| grade | weak W, um | weak L, um | strong NMOS W, um | strong PMOS W, um |
|---|---|---|---|---|
| 01 | 0.74 P, 0.5 N | 0.45 | 0.74 | 1.19 |
| 02 | 0.3 | 0.45 | 0.74 | 1.19 |
| 03 | 0.3 | 0.46 | 0.96 | 1.545 |
| 04 | 0.3 | 0.475 | 1.245 | 2 |
| 05 | 0.3 | 0.49 | 1.615 | 2.6 |
| 06 | 0.3 | 0.51 | 2.095 | 3.37 |
| 07 | 0.3 | 0.53 | 2.715 | 4.37 |
| 08 | 0.3 | 0.56 | 3.52 | 5.665 |
| 09 | 0.3 | 0.6 | 4.565 | 7.345 |
| 10 | 0.3 | 0.66 | 5.92 | 9.52 |

Grade 01 narrows the weak devices of the flip-flop, and grade 02 takes them to 0.3 um, the least PMOS width that the table allows. From grade 02 the strong devices widen by 2^0.375 a grade, up to eight times the flip-flop's, and the weak L rises from 0.45 um to 0.66 um in steps that grow with the grade, because the first hundredths of a micrometre move the DRV most at the typical corner. The strong devices stop at eight times the flip-flop's. Design review R25 reports a trial canary with 11 um opposing devices that never captured a 1 at 3.3 V, and the write check of the bench would stop a grade that does the same. Every W and L is monotonic in the grade, every PMOS is at least 0.3 um wide and every NMOS L stays below 1 um.

## Sizing scan

From the run of `make sizing` that wrote reports/sizing.md, on the schematic. DRV in mV.

| grade | typ_3p30V_25C | step | slow_3p00V_125C | step |
|---|---|---|---|---|
| core | 120 | | 190 | |
| 01 | 140 | +20 | 215 | +25 |
| 02 | 160 | +20 | 235 | +20 |
| 03 | 175 | +15 | 250 | +15 |
| 04 | 190 | +15 | 265 | +15 |
| 05 | 205 | +15 | 280 | +15 |
| 06 | 220 | +15 | 295 | +15 |
| 07 | 235 | +15 | 310 | +15 |
| 08 | 250 | +15 | 325 | +15 |
| 09 | 260 | +10 | 340 | +15 |
| 10 | 275 | +15 | 350 | +10 |

Every step is at least 10 mV at both corners, and grade 01 lies 20 mV above the core DRV at the typical corner and 25 mV at the slow one, so on the schematic the table meets the limits of canary_h1_order and canary_h1_above_core. Two steps miss the aim of 15 mV by one bisection step: grade 08 to 09 at the typical corner and grade 09 to 10 at the slow corner, each 10 mV. Results on the extracted netlists above compare the drawn grades with this table.

The trial scans that led to the table used the same bench on schematic variants of the flip-flop, at reltol = 1e-3 or 1e-4 and with a step of a hundredth of the ramp, so their figures are first estimates. At the typical corner each doubling of the strong devices added about 25 mV and L from 0.45 to 0.6 um about 38 mV, while at the slow corner a doubling added about 32 mV and the same L about 19 mV. L from 0.8 to 1 um added nothing at either corner. A weak PMOS of L = 16 um could not capture a 1 at full supply, and the write check stopped that scan.

## Cost

The retention bench takes 162 ngspice runs per corner for the six flip-flops of [[bench]] retention when no deck needs another solver setting: 18 decks for both ends of the first brackets and 9 in each of the seven steps, two transients each. reports/retention.md gives the runs, the simulated seconds and the CPU seconds of each cell at each corner. retention_check takes 72 transient runs and four DC runs at each of its two corners.

We measured three groupings of the same bisection on the extracted netlists of build/extracted, on one core (`taskset -c 6`), with a driver of our own that calls the bench's retention() and sums the user and system time of the ngspice processes. Eight slots a deck is the grouping before this change, which needed two or three decks a step. Each row gives the CPU seconds of one whole bisection of one corner, for two runs where two were made.

| grouping | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| eight slots a deck | 361.1, 357.5 | 285.7, 316.1 |
| a deck for each cell | 282.1, 248.7 | 230.0, 250.2 |
| one slot a deck | 251.6, 254.0 | 242.0, 259.7 |

Repeated runs of the same grouping differ by up to 13%, because the machine carried other work. Both split groupings cost less than eight slots a deck, and a deck for each cell and one slot a deck cost the same within that spread. We keep one slot a deck, because it makes every DRV independent of the other cells of the run and gives the most decks to run side by side. Every grouping gave the same DRVs at both corners, equal to those of reports/retention.md. retention_check on qu_hv_dfrbp_1 at the typical corner took 121.4 s with eight slots a deck and 120.9 s with one slot a deck, with the same figures.

On two cores (`taskset -c 6,7`), `python -m quiet_canary.bench.retention extracted BUILD typ_3p30V_25C`, with BUILD a scratch folder whose extracted folder links to build/extracted, took 191 s of wall time and 224.5 s of CPU for the typical corner. Another run's ngspice was pinned to core 7 at the same time, so the bench had 1.17 cores on average. Scheduled from the decks' elapsed times of the one-core run, in the order in which the bench submits them, the same steps would take about 138 s on two free cores. With eight slots a deck, seven of the eight steps had one deck of eight slots and one of a single slot, so a second core could take little of their work.

The grade-swap fault applies its patch to a copy, builds it with `make schematics` and simulates the row canary_h1_order alone, which runs this bench at the typical and slow corners on the six flip-flops of [[bench]] retention. That is the core flip-flops and the three h1 grades, which is all that the h1 ladder rows need, and no retention_check and no fast corner. Measured alone on one core (`taskset -c 6`), in an rsync copy of the tree with the patch applied, `make schematics` took 49.5 CPU s and the bench on the copy's extracted netlists 241.5 CPU s at the typical corner and 189.9 at the slow one, about 8 CPU minutes in all. The core flip-flops take about 70 % of it (166.8 and 133.0 s), although canary_h1_order reads only the h1 grades. The bench cannot leave them out for this row alone, because the h1 and h0 figures share the locked figure names retention.*, and signoff runs the whole bench for any row of it. Once the h0 grades join the bench, the fault will simulate them too.

In an earlier `signoff run`, with two core flip-flops, the three canaries and eight slots a deck, the ngspice runs of the retention bench took 214 s of CPU at the typical corner, 214 s at the slow corner and 94 s at the fast corner, where one of 19 runs finished with the second solver setting. Those of retention_check took 126 s and 111 s, DC sweeps included. That is about 12.7 CPU minutes, or about 6.4 minutes on 2 cores when signoff runs the corners side by side. The whole spec check took 279 s on the 8 cores of the machine that ran it, and the fault check, which rebuilds the grade-swap copy and runs canary_h1_order at the typical and slow corners, 238 s with the other two faults.
