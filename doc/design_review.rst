Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and who reported only faults that they could show with a concrete case. Their cases were worked with the kit's rules and with small ngspice runs on sg13_hv test latches, not on our cells, so each figure is a first-order estimate that our own runs replace. Rows R1 to R10 come from that review. Rows R11 to R16 come from a second reading of the plan and the specification, in which nothing was simulated. Rows R17 to R23 come from a third reading, which ran the synthesiser in a scratch copy on static CMOS netlists that it had not been developed on and on copies of the rule table with one rule moved by a grid step. Rows R24 to R26 come from a review of the characteriser's cost and of its constraint searches, which read the characteriser's records of a clean-clone CI run and the committed typical Liberty. Rows R27, R28, R34 and R35 come from a review of the plan's cost figures against those records. Rows R37, R38 and R40 to R42 come from a review of a clean-clone CI run timed by stage and by check, and of the tau bench's figures against its growth method.

A row whose covering part is not built yet names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The controller runs on the supply that it lowers. An sg13_hv inverter stage at tt takes about 0.1 ns at 3.3 V and about 70 us at 0.3 V, and Liberty only spans 3.0 to 3.6 V, so a timing sign-off would pass a loop that cannot close in the dip.
     - blocks the second ring
     - All clocked work happens at full supply: preload the banks, stop the clocks, dip, restore, then read and decode. The ports are standby, target, level and notch.
     - Dip bench of the extracted banks with the controller RTL at tt (pending: bench:dip, review:R1).
   * - R2
     - Reading Q after the ramp back returns the latch's power-up preference. On the test latch at tt a held 0 lost at 0.03 V still reads 0, so its bracket never flips, and a held 1 kept at 0.09 V reads lost with a 1 us ramp.
     - blocks the library
     - Two verdicts, the storage nodes at the end of the hold and Q after the ramp back. A state is kept only when both agree, and every disagreement is listed as a miss. The core flip-flop is bisected for each held value.
     - Unit cases for both verdicts in tests/bench/test_retention.py, and the list of disagreements in reports/retention.md.
   * - R3
     - One time step sized for the 0.1 s hold leaves the latch at its metastable point after the ramp. With a 50 us step Q reads 1.31 V for both held values, and the held 1 bisects to about three times its true DRV.
     - wrong result
     - The ramp back and read run as a second transient from the end-of-hold voltages, with a step of at most a hundredth of the ramp. A Q within 10% of neither rail is an error.
     - The ramp deck steps at a thousandth of the ramp and at 0.1 ns through the settling at full supply (doc/retention.md). Unit case of a held 1 of qu_hv_dfrbp_1 at 0.3 V, three times its DRV, which reads kept.
   * - R4
     - An upward leakage sweep starts below the canaries' DRV and loses the .nodeset state, so a skewed latch holding 1 reports the held-0 current, 4 to 10 times off. The .op cross-check shares the nodeset and cannot disagree.
     - wrong result
     - Sweep down from VDD and end each state's curve where it is lost. The cross-check writes the state through the pins in a transient and reads the settled current at 0.5 V, 1.6 V, VDD and just above the DRV, and one point is compared with a sum of single-device off currents.
     - leakage_agreement row, at most 2%, and a unit case with a DRV above 0.1 V (pending: bench:leakage, review:R4).
   * - R5
     - An NWell that stops at the top edge fails NW.c1 on a cell checked alone, and the tap's ties fail NW.e1 at the end of a row. The maximal deck reports NW.c1 on a slice whose P strip is 0.44 um below the edge.
     - blocks the library
     - The template lists every rule that meets an exposed edge and sets the clearances and the NWell overhang from them. Inside DigiBnd (R6) the strips and ties already clear NW.c1 and NW.e1, so the computed overhang is zero, and the tap's ties keep 0.27 um from every edge.
     - signoff drc and abutment of qu_hv_tap, passing in CI; each later cell adds its own.
   * - R6
     - The plan used the analog NWell rules, but section 8.1 of the SG13G2 Layout Rules relaxes NW.c1 and NW.d1 to 0.31 um and NW.e1 to 0.24 um inside DigiBnd. The N to P floor falls from 1.24 um to 0.80 um (pSD.i1 + pSD.j1).
     - costs area
     - Every cell draws DigiBnd over its outline. The rule loader reads the DigiBnd values from the kit's maximal deck where the JSON lacks them, and stops when two sources disagree.
     - Rule-loader tests (a value equals the kit's; two sources that disagree stop the build) and the height search in doc/template.md.
   * - R7
     - Yosys maps the controller's inferred registers onto a canary with the same pins, even when the canary is larger.
     - wrong result, silently
     - Canaries, synchronisers and the reset synchroniser carry dont_use in Liberty and are listed in the platform's DONT_USE_CELLS.
     - The master check of `make block` on the routed central block, and of `make block-synth` on its synthesised netlist, where the planted dont-use fault maps the counter's registers onto qu_hv_canary_h1_g01 and is caught (doc/block.md).
   * - R8
     - At 0.025 s of CPU per flip-flop instance per simulated ns, 60 ns transients and 3 x 3 constraint tables for 23 sequential cells need about 213 minutes on 2 cores.
     - blocks CI
     - Canaries get 3 x 3 delay tables and scalar constraints, transients last only as long as needed, constraint points bisect together from a bracket set by the delay, and CI prints each stage's minutes.
     - Stage minutes of .ci/run, and the characteriser's own count of runs and instance-ns (pending: library:characteriser, review:R8).
   * - R9
     - L alone spans about 148 mV of DRV on a bare latch at tt, short of the 150 mV that ten 15 mV steps need. PMOS narrower than 0.3 um and NMOS L between 1 and 2 um move the DRV the wrong way, and grading by L alone would let the W-swap fault pass.
     - wrong result
     - W and L both rise or fall with the grade, PMOS W stays at 0.3 um or more, no NMOS L step crosses 1 to 2 um, L may reach 16 um or become a stack, and the table is scanned on the schematic at tt and ss first.
     - The h1 table in cells/canary.py, whose rules quiet_canary/bench/ladder.py checks in the unit tests, and its schematic scan in reports/sizing.md. canary_h1_order and canary_h0_order rows, and the grade-swap fault tests/faults/grade_swap.patch, which signoff plants in a copy with grades 01, 05 and 10 drawn and which canary_h1_order must catch.
   * - R10
     - Tau fitted in picosecond windows understates it. On a test flip-flop the decade windows from 0.1 ps to 100 ps gave 73, 57 and 28 ps against 84 and 81 ps in the femtosecond windows.
     - wrong result
     - The windows are fixed at 1 to 10 fs and 10 to 100 fs, and the balance point is bisected to under 0.1 fs.
     - The tau bench (quiet_canary/bench/tau.py) and its tau_agreement row, at most 10%, at every corner, with the taus and residuals in reports/tau.md. tests/bench/test_tau.py fits synthetic delays with a known tau in each window and refuses a window of too few points and a bracket just over 0.1 fs.
   * - R11
     - Short sleeps walk the target down. A 1 ms dip ends before any canary decays, so no grade fails and the target drops one code. After enough short or aborted sleeps the target lies below the core DRV, and the next long sleep loses the core and the controller's own target register. Every retention row still passes, because each uses the 0.1 s hold.
     - wrong result, silently
     - The target is lowered only after a dip that the regulator reports, by an input valid after wake-up, as held at the target for at least the bench's hold time. Any other wake-up keeps or raises it (doc/controller.md).
     - Dip bench with a short and an aborted dip (pending: block:controller, bench:dip, review:R11).
   * - R12
     - The regulator reads standby and target from the dipping supply. At a 0.3 V target, a 3.3 V input stage sees standby fall near 1.5 V, restores the supply, sees standby rise again, and oscillates without reaching the target. The target bits read as 0 in the dip. An RTL bench with ideal levels passes.
     - blocks the second ring
     - The regulator latches standby and target at full supply before it ramps, and ends the dip only on a wake request from a supply that does not dip. The dip bench models the output levels of the dipping supply (doc/controller.md).
     - Dip bench with supply-following output levels (pending: bench:dip, review:R12).
   * - R13
     - A notch freezes the target even when grade 1 has failed. With grades 1 to 9 failed and 10 held, step 4 both raises (grade 1 failed) and freezes (notch). If the freeze wins, every later dip repeats the same pattern at the same voltage. The level output, counted from grade 10 down, reads 0 and hides it.
     - wrong result, silently
     - A notch only blocks lowering. The target rises whenever grade 1 of either bank fails or the worse bank has more failed grades than the chosen number, counting every failed grade. level counts every failed grade (doc/controller.md).
     - Unit cases of notched patterns in the controller's RTL bench (pending: block:controller, review:R13).
   * - R14
     - The target code has no voltage step, direction or reset value. A mapping of 5 bits over 0.2 to 3.3 V gives 100 mV per code, the whole guaranteed ladder from the core DRV to grade 10, so one step can cross the core DRV. A reset value of 0 that means the lowest voltage loses everything on the first sleep.
     - wrong result
     - The code is specified in volts per step, with its direction and a reset value at the highest voltage. One step is at most 10 mV, and target is widened if the range needs it. The dip bench uses this mapping (doc/controller.md).
     - Dip bench with the specified mapping (pending: block:controller, bench:dip, review:R14).
   * - R15
     - qu_hv_rstsync_1 must hold its 1 through the dip, but no row bounds its DRV. If its DRV is 60 mV above the core's, the controller may settle where it is lost, and the reset that follows clears target and every flip-flop it drives, while all four ladder rows pass.
     - wrong result, silently
     - qu_hv_rstsync_1 and qu_hv_sync2_1 are bisected for both held values, and the core DRV of the above-core figures is the largest DRV of every non-canary sequential cell (doc/retention.md).
     - retention.core_mv takes both held values of qu_hv_dfrbp_1, qu_hv_rstsync_1 and qu_hv_sync2_1, and the above-core rows use it. Each of them keeps a held value only while every one of its slave latches keeps the sign (reports/retention.md).
   * - R16
     - The two-verdict rule is cautious for the core but optimistic for a canary, which must fail visibly. An h1 canary whose high node droops to 0.4 Vhold has lost by the node verdict, yet Q reads 1 after the ramp, so the controller sees no failure while the bench records a DRV above the core.
     - wrong result, silently
     - For a canary a loss counts only when Q reads the flipped value after the supply returns, and the ladder figures use that DRV. The core flip-flop keeps the two-verdict rule (doc/retention.md).
     - Unit case of a canary whose nodes droop but whose Q reads the held value, which counts as kept (tests/bench/test_retention.py).
   * - R17
     - A static gate whose folded fingers put its output on both strips has a cycle of vertical constraints in every order, and only cells with state could use Metal2. A three-input NAND with P devices in two fingers each failed with a cycle between A, Y and its stack node, and an AOI21 failed the same way.
     - blocks the rest of the core
     - Any cell may use Metal2, only where Metal1 alone does not route. Straps stay on Metal2 tracks and are LEF obstruction, and a pin crossed by a Metal2 strap is lengthened until two Metal2 tracks over it are clear.
     - tests/synth/test_synthesise.py, folded NAND3 and AOI21 cases (tests/cases/synth) and the buffer whose own strap crosses pin Y.
   * - R18
     - P and N stacks with no common gate order (an XOR2) left no order without a cycle, even unfolded.
     - blocks the controller's gate set
     - The order search breaks the diffusion where the strips disagree, the channel joins the pieces and Metal2 breaks the cycles. Lone fingers of different gates may take split columns (doc/synthesiser.md).
     - tests/synth/test_synthesise.py, XOR2 case.
   * - R19
     - Fingers of different widths on one contact put the active step 0.06 um from the narrower gate's poly, under Gat.d (0.07 um). Seen with a 0.5 um N finger beside a 0.74 um one.
     - blocks the canaries
     - Compaction keeps Gat.d between every active step and the neighbouring poly (mended with the canaries).
     - tests/synth/test_layout.py (nand2_mixed and mixed_stack cases) and tests/synth/test_synthesise.py, a latch of six widths.
   * - R20
     - A strap moved to Metal2 on a strip of one contact leaves a Metal1 pad of 0.061 um2, under M1.d (0.09 um2).
     - blocks any cell that lifts such a strap
     - The pad grows towards the channel to M1.d (mended with the canaries).
     - tests/synth/test_layout.py, lifted strap on one contact.
   * - R21
     - A CDL whose .SUBCKT line lists VDD and VSS first gave a LEF with the signal pins first, and lvs failed port_order.
     - wrong view
     - LEF pins follow the CDL's port order, supplies included, and a port without a label stops the build.
     - tests/synth/test_synthesise.py, latch with its supplies first.
   * - R22
     - With Cnt.a one grid step smaller the build stopped with "pins and Metal2 did not settle on the Metal2 grid in 50 passes", naming no rule. Half of an odd contact size put every Metal2 target off the grid, and each pass moved it one more track.
     - build stops with no rule named
     - Every offset about a centre is rounded to the grid, so the targets lie on the grid. Metal2 tracks off the grid are refused by name, and a placement that still does not settle names the pins and columns that move.
     - tests/synth/test_synthesise.py, Cnt.a one grid step smaller on qu_hv_dfrbp_1, qu_hv_nand2_1 and qu_hv_inv_4.
   * - R23
     - The strips were spaced from the rails by M1.e (0.22 um), which applies only to parallel runs over 1.0 um, and no strip Metal1 runs along a rail that far. With M1.e one grid step smaller every strip moved and drc stayed clean.
     - costs area, hides a mutation
     - The template spaces the strips by M1.b, the rule that binds there, and uses M1.e only where the longest strip Metal1 along a rail passes its parallel run. The strips moved 0.04 um towards the rails, and the row stays at 14 tracks (doc/template.md).
     - tests/synth/test_synthesise.py, M1.b and M1.e each one grid step smaller and the parallel run just past the pad's width.
   * - R24
     - The characteriser's records projected 410.6 CPU minutes for the whole library, 205.3 minutes on 2 cores against the 20 of the plan. The constraint bisections took two thirds of qu_hv_dfrbp_1's CPU, and every instance wrote its own state by clock edges before its measured edge.
     - blocks CI on 2 cores
     - Each state is written once and every later instance starts in it by .nodeset; table points run in decks of their own; constraints are searched by interpolation; a canary's pin energy has one slew. The budget is measured by `make liberty` pinned to two cores.
     - reports/characterisation.md, from the two-core run that doc/characterisation.md names; library:characterisation_budget while the projection is over.
   * - R25
     - A bisection's result jumps by a whole step on a tiny change of arithmetic: two hold values of qu_hv_dfrbp_1 moved by 6.3 and 11.7 ps when trtol changed, against the 1 % or 0.5 ps that rebuilt allows. Instances that share a deck share its time steps, so a grouping chosen at run time from the machine would move the results with it.
     - wrong result on another machine
     - Constraints are solved on a continuous figure by interpolation, ending with a bracket under 0.5 ps and read between its ends. How instances are grouped into decks is fixed in the source, chosen once from CPU seconds measured by splitting decks (doc/characterisation.md).
     - tests/char/test_characterise.py: searches end within 0.5 ps of the root, a shift of the figure far below a step moves the result by as much, a last bracket just over 0.5 ps is refused; rebuilt in every CI run.
   * - R26
     - Removal and the width of a clear pulse have no output edge on their working side. A search on clock-to-output delay would put removal at +88 ps on the committed typical Liberty, against the +151 ps at which Q really stays low.
     - wrong result
     - Removal and the clear pulse width are solved on the peak of Q after the edge, for 10 % of the swing.
     - tests/char/test_characterise.py, a removal search that must land where Q stays low; `make crosscheck` scans qu_hv_rstsync_1's removal in 1 ps steps, and finds it 1.0 ps short (pending: crosscheck:removal:qu_hv_rstsync_1).
   * - R34
     - The estimate of a canary's characterisation counted its clear table once. Four side states at each of 9 points give 36 clear points, so a canary takes about 84 points a corner and the 20 canaries about 84 CPU minutes, twice the estimate. A deck of 25 points cost 54 s against 29 s with one point a deck.
     - blocks CI
     - Points are counted from the arc rules. A point runs in a deck of its own unless its instances' edges coincide and sharing is measured to pay, and the canaries' reduced grid is the lever (doc/characterisation.md).
     - reports/characterisation.md, with the runs and CPU of every cell at every corner and of every kind of deck, from the characteriser's own records.
   * - R35
     - The plan's CI table did not add up. Counted for the whole library it comes to about 315 CPU minutes, most of them signoff's re-simulation of 23 sequential cells, which is about 157 minutes on 2 cores and past the landing limit there.
     - work stops landing on a 2-core machine
     - The table gives counted and aimed figures side by side, and the aim is about 240 CPU minutes. Every issue that adds a sequential cell reports its CPU, and the two-core figure stays in signoff/pending while it is over 60 minutes.
     - .ci/run prints the wall and CPU minutes of every stage and of the whole run (tests/test_ci.py), and signoff/pending holds ci:two_cores with the run's CPU minutes over two.
   * - R27
     - Grouping constraint decks by their measured cost makes the constraints follow the machine. Near the push-out point of a hold on the schematic at tt the delay falls 0.44 ps per ps, so a 0.2 ps change of delay from other instances' time steps moves a setup near 0 ps by 0.5 ps, the whole of rebuilt's tolerance.
     - rebuilt fails now and then
     - The grouping of instances into decks is fixed in the source, chosen once from the characteriser's records, and never follows the cores or the load.
     - rebuilt in every CI run; the deck table of doc/characterisation.md names each grouping and the runs that chose it.
   * - R28
     - Cheaper constraint decks alone do not close the characterisation budget. Decks of one instance save about 28 % overall, and the projection stays near 128 CPU minutes against the 40 then planned.
     - blocks CI
     - Canaries take a reduced grid at about a fifth of a core flip-flop's cost each, and the two synchronisers take scalar constraints. The plan now aims at about 130 CPU minutes for the whole library, 80 of them for the twenty canaries.
     - reports/characterisation.md, with each cell's share of qu_hv_dfrbp_1 (canaries 0.22 to 0.60) and the projection against both aims (pending: library:characterisation_budget).
   * - R37
     - The plan's CI table undercounted the benches. The tau bench alone is 3 corners x 43 runs x 16 s, 34.4 CPU minutes, and the retention bench 6 flip-flops x 3 corners x 43 s, 12.9, against one spec row of 35. The 18 tau runs within 100 fs of balance cannot be shortened and cost 14.4, so the tau lever cannot reach a third.
     - misleads every cost decision
     - Each bench row of the table comes from the bench's own record. The tau bench aims at half of its cost.
     - reports/tau.md gives the runs and CPU of every corner; CI prints the CPU of every stage.
   * - R38
     - The whole library cannot land on a machine with 2 cores. At the aimed costs it needs about 310 CPU minutes, 155 minutes on 2 cores against the 120 after which a run does not land, and signoff's own arcs for twenty canaries need about 100 CPU minutes whatever the project does.
     - the second ring stops landing on 2 cores
     - None that keeps every check. The budget is bound to the statement of work's 60 minutes on 8 cores (about 400 CPU minutes), the canary levers are sized, and the two-core limit is written down.
     - ci:two_cores in signoff/pending with the measured CPU minutes of the last clean-clone run; every canary issue reports its CPU.
   * - R40
     - Interpolating the master split to zero does not find balance. With a 50 mV split at the balance point and a gain of 0.15 mV/fs, the zero of the raw split lies 333 fs from balance, 3,300 widths of the final bracket, and the windows would read 0.8 and 6.9 ps.
     - the tau row fails, or reports the search
     - The bracket is defined by outcome, and its two ends must resolve opposite ways. The split only proposes the next offset, measured from the split of the held latch at its DC balance point, and a bisection step is taken whenever a proposal does not halve the bracket.
     - tests/bench/test_tau.py: a split offset by 50 mV at balance still ends with opposite outcomes, a proposal that does not halve the bracket is replaced by a bisection, a split on one rail bisects, ends that agree stop the run, a final bracket just over 0.1 fs fails. The tau row of signoff at three corners.
   * - R41
     - A 0.1 to 1 fs window lies inside the uncertainty of a 0.1 fs bracket, which leaves its offsets uncertain by up to 50 %. A true 68 ps can fit as 58 or 86 ps, and an MTBF from the larger tau would be off by about e^31 at a 10 ns resolution time.
     - the study cannot answer its question
     - The study window is fitted at the typical corner only, after the bracket is narrowed to 0.01 fs, from both ends of the bracket, and gates nothing. MTBF takes the growth tau, anchored at the points of the 1 to 10 fs window, and a study fit never sets it.
     - reports/tau.md, with the three window taus beside the growth tau at the typical corner (study 62.46 and 60.86 ps from the two ends of a 0.007 fs bracket, against 60.38, 56.47 and a growth tau of 68.01 ps); a unit case in which a study fit cannot set the MTBF.
   * - R42
     - RESET_N of qu_hv_sync2_1 was taken for a false path like D. In the controller it is released by qu_hv_rstsync_1 on the same clock.
     - minor
     - Its scalar recovery and removal stay timed. Only D of the synchroniser and RESET_N of the reset synchroniser are false paths (block/central.sdc).
     - OpenSTA's slack of the central block at the three corners (reports/block.md); the recovery and removal of qu_hv_rstsync_1 by a 1 ps scan in `make crosscheck`.
