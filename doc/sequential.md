# Sequential cells

qu_hv_dfrbp_1, qu_hv_rstsync_1 and qu_hv_sync2_1 are built in cells/dff.py from one latch description, and the stages of both synchronisers reuse the flip-flop's latches. Every device has L = 0.45 um, and W is 0.74 um for NMOS and 1.19 um for PMOS, except for three devices of the first stage of qu_hv_sync2_1.

## qu_hv_dfrbp_1

The flip-flop is a master-slave pair of static latches behind two clock inverters (clkb = !CLK, clkp = !clkb). The master is transparent while CLK is low and the slave while CLK is high, which captures D on the rising edge. Each latch has a transmission gate into its storage node, a NAND2 of that node and RESET_N, and a clocked tristate inverter that feeds the NAND output back into the node while the latch holds. Q is driven from slave_n and Q_N from slave, each through its own inverter.

| port | direction | function |
|---|---|---|
| D | input | data, sampled on the rising edge of CLK |
| CLK | input | clock |
| RESET_N | input | asynchronous reset, active low |
| Q | output | IQ |
| Q_N | output | !IQ |
| VDD, VSS | supply | |

| net | role |
|---|---|
| clkb, clkp | inverted and buffered clock |
| master, master_n | master latch, holds while CLK is high |
| slave, slave_n | slave latch, holds while CLK is low |
| NODE_stack | between the two NMOS of the NAND2 that drives NODE_n |
| NODE_up, NODE_down | inside the PMOS and the NMOS stack of the feedback into NODE |

In standby CLK is held low, and slave and slave_n are the two storage nodes that the retention bench reads.

A low RESET_N forces master_n and slave_n high. If CLK is low, the slave holds and its feedback drives slave low. If CLK is high, the slave copies master, which the master's feedback drives low. Either way Q falls and Q_N rises without a clock edge.

## qu_hv_rstsync_1

The synchroniser is two stages built like the flip-flop, sharing one pair of clock inverters. Their nets carry the stage number (master1, master1_n, slave1, slave1_n, master2 and so on). Stage 1 samples a constant 1. In place of its transmission gate, one PMOS with gate clkp pulls master1 up while CLK is low. q1 = !slave1_n drives the transmission gate of stage 2, and Q = !slave2_n. There is no Q_N.

| port | direction | function |
|---|---|---|
| CLK | input | clock |
| RESET_N | input | asynchronous reset, active low |
| Q | output | IQ2 |
| VDD, VSS | supply | |

While RESET_N is low both stages are cleared as in the flip-flop, and Q is 0. After the release, the first rising edge of CLK loads a 1 into stage 1. The second copies it into stage 2 and Q rises. A release close to an edge can leave stage 1 undecided, and stage 2 then gives it a full clock period to settle before sampling q1. At the first edge after the release q1 is still 0, so stage 2 captures 0 whether or not its own release met recovery, and Q never rises early. A late release costs one cycle.

The cell carries dont_use in Liberty and goes into the platform's DONT_USE_CELLS, because synthesis must never map a register onto it. It is instantiated by name only. The Liberty writer sets dont_use from quiet_canary/cells.py, and platform/config.mk lists it with the canaries (doc/block.md).

## qu_hv_sync2_1

The two-stage synchroniser takes an asynchronous request into the clock domain. Both stages are the flip-flop's, share one pair of clock inverters and carry the stage number in their nets, as in qu_hv_rstsync_1. Stage 1 samples D through its transmission gate, q1 = !slave1_n drives the transmission gate of stage 2, and Q = !slave2_n. A value on D reaches Q on the second rising edge, so stage 1 has a full clock period to resolve before stage 2 samples q1.

| port | direction | function |
|---|---|---|
| D | input | asynchronous data |
| CLK | input | clock |
| RESET_N | input | asynchronous reset, active low |
| Q | output | IQ2 |
| VDD, VSS | supply | |

RESET_N clears both stages, and the controller releases it through qu_hv_rstsync_1. The cell carries dont_use and is listed in DONT_USE_CELLS, as the reset synchroniser is.

Its Liberty has the two ff groups of the state model below and the timing groups of qu_hv_rstsync_1, with two more. CLK to Q has a falling arc as well as a rising one, measured on the second edge after D falls. D has setup_rising and hold_rising to CLK, and like recovery and removal they are judged on Q after the second edge (doc/characterisation.md). Their limits therefore lie close to the balance point of stage 1, where it stays undecided for most of a clock period, not where a flip-flop's clock-to-output delay has grown by a tenth. At the specify point of the typical Liberty they are 37 ps of setup and 235 ps of hold, and recovery and removal are -474 and 474 ps. The Verilog model's path from CLK to Q names D as its data source, which the specify writer finds by following IQ2 back through IQ1.

### Sizing for a short resolution time constant

A value that arrives at the clock edge leaves master1 and master1_n near their balance point when CLK rises. The master latch then resolves as a pair of cross-coupled gain stages, and the deviation from balance grows as exp(t / tau) with tau about the capacitance on the pair's nodes over the transconductance of its gates. We shorten tau by taking load off the pair and leave its gain stages at the flip-flop's sizes:

| device | flip-flop | stage 1 of qu_hv_sync2_1 | why |
|---|---|---|---|
| mp_master1_reset | 1.19 / 0.45 | 0.3 / 0.45 | off while RESET_N is high, so its drain only loads master1_n |
| mn_slave1_pass, mp_slave1_pass | 0.74, 1.19 / 0.45 | 0.3 / 0.45 | while CLK is high slave1 hangs on master1 through this gate, and a narrow gate keeps slave1's capacitance off the pair |

Wider gain stages were also tried. Doubling the eight devices of the master latch folds them, and the synthesiser then needs 9 channel tracks where the row has 7, so the cell could not be drawn.

We chose these sizes from growth fits on the schematic at tt, 3.3 V and 25 C, run once in a scratch folder outside the repository. The flip-flop's master latch gave 68.6 ps, the two narrowed devices 58.0 ps, and the doubled latch with them 51.6 ps. The extracted cells, measured by the tau bench, keep most of that gain:

| corner | qu_hv_sync2_1, 1 to 10 fs | 10 to 100 fs | qu_hv_dfrbp_1 as a first stage, 1 to 10 fs | 10 to 100 fs |
|---|---|---|---|---|
| typ_3p30V_25C | 60.4 | 56.5 | 70.9 | 68.2 |
| slow_3p00V_125C | 90.7 | 84.8 | 107.2 | 102.8 |
| fast_3p60V_m40C | 45.4 | 43.0 | 53.2 | 51.4 |

Tau in ps, from reports/tau.md, which the run of `python -m quiet_canary.bench.tau extracted build` (the command of `make tau`) wrote on the extracted netlists of the change that made the balance search cheaper. qu_hv_sync2_1 resolves about 15 % faster than the flip-flop at every corner. Its clock to q1 is longer, 731 against 569 ps to 90 % of the stage output at the typical corner with data 200 ps ahead of balance, most likely because the narrow slave pass gate slows the copy into slave1.

### Resolution time constant

The tau bench (quiet_canary/bench/tau.py, decks tau_delay.sp and tau_growth.sp) finds the data offset at which stage 1 balances to a final bracket under 0.1 fs, samples clock-to-output delay at 1 to 100 fs from the bracket's middle on the captured side, and fits tau as minus the slope of delay against ln(delta) in the windows 1 to 10 fs and 10 to 100 fs. The delay is read on q1, the node that stage 2 samples, so its delay is the resolution time that counts for a failure. It is read at 90 % of VDD, because q1 sits at 55 to 63 % of VDD while the latch balances. The two windows agree within 5.5 to 7.0 %, which meets the tau_agreement row at every corner. signoff runs the bench on qu_hv_sync2_1 at each corner, and `make tau` runs it for both cells.

The search for balance is defined by outcome. It starts from -1 and +1 ns, whose runs must resolve opposite ways, and each run replaces the end of the bracket that resolved its way; ends that resolve the same way stop the bench, and so does a bracket still 0.1 fs wide after 50 runs. The split of master1, v(master1) - v(master1_n) read every 50 ps after the clock edge, only proposes the next offset. It is measured from its value at the held latch's DC balance point, found by the DC sweep below, which runs first: that value is 0.09 to 0.14 V on qu_hv_sync2_1 across the corners, because the two gates of the latch loop differ, and a split taken from zero puts the proposal far from balance (review R40). A proposal is the zero of the measured split on the line through two runs at their latest common reading within 1 V of the balance split. The balanced latch's own split settles towards the DC value only as the latch settles, so that zero moves towards balance from reading to reading by a steady ratio, and over three readings the proposal is their limit (Aitken's); for runs 100 fs below and 1 fs above balance at the typical corner, the latest zero lay 1.8 fs from balance and the limit 0.02 fs. The next run goes half of the proposal's likely error past it, and at least a quarter of the target width, on the side that replaces the bracket end farther from it. A bisection step is taken instead whenever that run would not halve the bracket on the verdict expected, the proposal falls outside the bracket, no two runs have splits clear of the rails at a common reading, or two proposals in a row resolved the unexpected way. In the run of the report the search took 17, 15 and 20 runs with its two ends at the typical, slow and fast corners, 6, 8 and 6 of them proposals, where the bisection took 27.

Runs far from balance are shorter. A search run is read once its master latch has resolved past 80 % of VDD and q1 sits at a rail, at a time planned from the nearest resolved run (its resolution time, moved by its growth tau times ln of the ratio of the two distances from the estimated balance, plus four growth taus) and no earlier than 1.5 times the earliest that a captured run's output settled; a run read too early is read again at twice the time. Cut short, a run ends exactly as the full one would up to its end. Far runs also take a cheaper solver, whose balance lies elsewhere by far less than their distance from it: a largest step of 10 ps from 15 fs (it moved the balance by 0.7 fs at the typical corner and 1.5 fs at the slow one), reltol = 1e-5 with it from 300 fs (5, 9 and under 1 fs at the typical, slow and fast corners), and reltol = 1e-4, abstol = 1e-13, vntol = 1e-7, chgtol = 1e-16 from 1 ps (9, 16 and 22 fs). Both ends of the final bracket always run with the samples' solver. The 13 window samples keep the full transient, options and step, read 6 ns after the edge, and cost 15 to 19 CPU s each; the nominal run at 200 ps is read 2 ns after the edge with the 10 ps step.

The bench of qu_hv_sync2_1 therefore made 33, 31 and 36 ngspice runs at the typical, slow and fast corners and took 293, 288 and 332 CPU s, against 43 runs and 672.7, 686.6 and 697.8 CPU s before (44, 42 and 48 %). The window samples, alike before and after, ran at 16.2, 15.3 and 18.5 CPU s in this run against 15.6, 16.0 and 16.2 s a run before, so in window samples the bench costs 42 to 44 % of its old self. The 13 samples are about 70 % of what is left. The signoff form (`signoff sim signoff/qu_hv.toml tau --corner typ_3p30V_25C`) took 3.6 minutes for its one corner on two cores, 33 runs and 335 CPU s on a busier machine whose window samples ran at 19.1 s (41 % in window samples); `make tau`, both cells at three corners with the study, took 12.7 minutes.

In the clean-clone CI run of commit 0fb5fc5, signoff ran the bench at the three corners side by side with its other checks on 8 cores. It took 33, 31 and 36 runs and 375, 372 and 409 CPU s at the typical, slow and fast corners, 19.3 CPU minutes against the 34.3 that the tau bench took in the CI run of commit 7ae5014, because every run costs more on a loaded machine. A corner took 346 to 361 s of wall time: about 175 s of search, in which each run waits on the one before, about 125 s of window samples in two waves of the eight-process pool, and 46 s of the growth run, which waits on the samples because its time step is set from the 1 to 10 fs window tau. That run gave 59.93 and 56.43 ps at the typical corner from a 0.082 fs bracket, 1.7 % below the 1 to 10 fs tau before.

The window taus moved by up to 1.0 % against the bench before (60.95 to 60.38 ps at the typical corner, 91.67 to 90.74 at the slow one, 45.27 to 45.35 at the fast one, and under 0.2 % in the 10 to 100 fs window). Each move is that of the bracket's middle: the samples sit at fixed offsets from it, balance may lie anywhere in a bracket, and moving every sample by 0.01 fs changes the 1 to 10 fs tau by 0.37 % and the 10 to 100 fs tau by 0.04 %. The middles moved by +0.025, +0.027 and -0.005 fs; at the slow corner a search in development that ended on a bracket 0.002 fs wide put the middle 0.018 fs above the old one and gave 91.05 ps, so the old bracket's middle, 0.060 fs wide, lay about 0.02 fs below balance at the typical and slow corners.

A second method fits no delays. The master latch is held with CLK high, started by `.ic` 1 mV either way of its balance point, which a DC sweep of a source forcing master1 finds, and the growth of the split is fitted from 5 to 200 mV. It gives 68.0 ps at the typical corner, 20.4 % above the 56.5 ps of the 10 to 100 fs window, and misses the 10 % of our tau_growth_agreement row, which stays in signoff/pending. The master latches of the final bracket's two ends, read inside the delay runs, part at 67.7 ps. So the growth fit agrees with the latch's own regeneration, and the slope of the delay is the shorter figure. We have not found why. Reading q1 at 90 % in place of 50 % moved the window taus by 0.3 ps at most. A factor of 2 in either method, or a growth fit on a node that is not the latch's, shows as a miss in the unit tests of the bench.

A third window, 0.1 to 1 fs (0.1, 0.15, 0.2, 0.3, 0.5, 0.7 and 1 fs), is a study that gates nothing, run at the typical corner in `make tau` only and not in signoff, to keep the cost of CI down. The bracket is first narrowed to under 0.01 fs, because with a 0.1 fs bracket the 0.1 fs sample would be uncertain by up to 50 % (review R41), and the window is fitted twice, with delta measured from the bracket's low end and from its high end. In the run of the report the bracket narrowed to 0.007 fs and the window gave 62.5 ps from the low end and 60.9 ps from the high end, beside 60.4 and 56.5 ps in the 1 to 10 and 10 to 100 fs windows and 68.0 ps of growth; it took 8 more runs and 117 CPU s. So the window tau rises only a little as delta falls from 10 to 0.1 fs, and stays well short of the growth tau. The trial at review that found 66 to 78 ps below 0.5 fs did so on a bracket 0.06 fs wide, whose uncertainty takes over there. Even at 0.007 fs the two fits differ by 1.6 ps, since half the bracket is 3.5 % of the 0.1 fs delta. ngspice's noise did not stop the narrowing: outcomes stayed ordered down to brackets of 2 to 7 as in every run of the study, though within a few attoseconds of balance the zero of the split and the balance by outcome part by up to 0.01 fs, so the last steps there are bisections.

### Mean time between failures

A value that arrives within a window of the balance point leaves q1 unresolved after a resolution time t. With delay = a - tau ln(delta), the failing window is 2 exp((a - t) / tau) with delta in seconds, taking the missed side of balance as alike to the captured side, which alone was measured. A synchroniser fails after a long resolution time, where the latch sits nearer balance than any window reaches, and the window taus fall as delta grows, so tau is the growth tau, and a is anchored at the points of the 1 to 10 fs window: the mean over them of delay + tau ln(delta). A study fit never sets either (a unit test holds this). For a clock f_clk and an asynchronous request that changes f_data times a second,

    MTBF = 1 / (f_clk f_data 2 exp((a - t) / tau)),    t = 1 / f_clk - t_cq - t_setup

where t_cq is q1's delay with data 200 ps ahead of balance and t_setup of stage 2 is taken as 0. For the always-on 1 MHz clock and a 100 kHz request, from reports/tau.md:

| corner | tau (growth), ps | a, ps | RMS of the 1 to 10 fs points about the line, ps | t, ns | log10 MTBF, s |
|---|---|---|---|---|---|
| typ_3p30V_25C | 68.0 | -961.1 | 6.0 | 999.27 | 6376 |
| slow_3p00V_125C | 103.0 | -1354.1 | 9.6 | 998.83 | 4207 |
| fast_3p60V_m40C | 50.9 | -774.6 | 4.3 | 999.48 | 8522 |

The growth tau is 12 to 21 % longer than the window taus, so the MTBF is lower than a window fit would give (log10 MTBF 7114 at the typical corner with the 1 to 10 fs window before), and the longest tau is the safe side. At 1 MHz stage 1 has almost a microsecond to resolve, thousands of time constants, so failures are beyond any lifetime at every corner.

## Canary flip-flops

qu_hv_canary_h1_g01, _g05 and _g10 are the flip-flop without Q_N, built in cells/canary.py from the same latch description with the sizes of one row of the h1 sizing table. Only the eight devices of the slave latch change with the grade, and the topology is the same in every grade. The weak devices hold the 1 on slave (mp_slave_hold, mp_slave_clock) and the 0 on slave_n (mn_slave_nand, mn_slave_reset). The opposing devices leak against them (mn_slave_clock, mn_slave_hold into slave, mp_slave_nand, mp_slave_reset into slave_n). The retention note gives the table, the reasons for its rows and the ladder that the grades make.

| port | direction | function |
|---|---|---|
| D | input | data, sampled on the rising edge of CLK |
| CLK | input | clock |
| RESET_N | input | asynchronous reset, active low |
| Q | output | IQ |
| VDD, VSS | supply | |

| grade | weak PMOS W / L | weak NMOS W / L | opposing NMOS W | opposing PMOS W |
|---|---|---|---|---|
| 01 | 0.74 / 0.45 | 0.5 / 0.45 | 0.74 | 1.19 |
| 05 | 0.3 / 0.49 | 0.3 / 0.49 | 1.615 | 2.6 |
| 10 | 0.3 / 0.66 | 0.3 / 0.66 | 5.92 | 9.52 |

Sizes are in um, and the opposing devices have L = 0.45 um. The cells carry dont_use, as the reset synchroniser does, and the controller instantiates them by name.

## State model

Each stage is one Liberty ff group and one Verilog reg. quiet_canary/cells.py holds the groups and the pin functions, and both the Verilog writer and the characteriser read them from there.

| cell | ff group | clocked_on | next_state | clear |
|---|---|---|---|---|
| qu_hv_dfrbp_1 | IQ, IQN | CLK | D | !RESET_N |
| qu_hv_rstsync_1 | IQ1, IQ1N | CLK | 1 | !RESET_N |
| qu_hv_rstsync_1 | IQ2, IQ2N | CLK | IQ1 | !RESET_N |
| qu_hv_sync2_1 | IQ1, IQ1N | CLK | D | !RESET_N |
| qu_hv_sync2_1 | IQ2, IQ2N | CLK | IQ1 | !RESET_N |
| qu_hv_canary_h1_gNN | IQ, IQN | CLK | D | !RESET_N |

IQ1 reaches no pin of either synchroniser. No cell has a preset.

The timing groups of qu_hv_rstsync_1 are these:

| arc | timing_type | tables |
|---|---|---|
| CLK to Q | rising_edge | cell_rise, rise_transition |
| RESET_N to Q | clear, positive_unate | cell_fall, fall_transition |
| RESET_N to CLK | recovery_rising, removal_rising | rise_constraint |
| CLK | min_pulse_width | high and low |
| RESET_N | min_pulse_width | low |

Q rises only on a clock edge and falls only through the clear, and each delay arc has one direction. There is no setup or hold, because the cell has no data pin. Recovery and removal belong to stage 1, which decides on which edge the release enters. A violation shows on Q one edge later than in a flip-flop. The recovery and removal searches must therefore run for two rising edges after the release and judge Q after the second.

The Verilog model has a reg for each group and one always block for each reg:

```verilog
  reg IQ1;
  reg IQ2;
  always @(posedge CLK or negedge RESET_N)
    if (!RESET_N) IQ1 <= 1'b0;
    else IQ1 <= 1'b1;
  always @(posedge CLK or negedge RESET_N)
    if (!RESET_N) IQ2 <= 1'b0;
    else IQ2 <= IQ1;
  assign Q = IQ2;
```

The specify block of the model gives a path delay for CLK to Q and for RESET_N to Q, or the liberty check would fail its specify item. doc/characterisation.md describes how the Verilog writer takes it from the typical Liberty.

Both models agree with the transistors for these reasons:

- A master latch holds only while CLK is high, and then its slave is transparent and shows the same value. Each stage has one visible state, its slave's. IQ1 is the value of slave1 (seen at q1) and IQ2 that of slave2 (seen at Q).
- A low RESET_N drives both stages to 0 at any level of CLK, which is a clear with no preset on both groups.
- The data of stage 1 is the constant 1 of its pull-up, and the data of stage 2 is q1, which are next_state "1" and "IQ1".

## Probe

We probed the modelling once with signoff 1.6c in a scratch folder outside the repository, with a configuration of kind models (kit ihp-sg13g2, the three corners of the specification without including the locked file, schematic cdl/qu_hv_rstsync_1.cdl, Verilog from quiet_canary/views/verilog.py). The trial Liberty covered the typical corner only, with the groups and arcs above and rough numbers in its tables. The command was `signoff run probe.toml --only logic,liberty -v`.

| item | result |
|---|---|
| logic, liberty/Q at typ_3p30V_25C | pass, 31 steps agree |
| logic, verilog/Q at typ_3p30V_25C | pass, 31 steps agree |
| liberty, opensta and yosys | pass, no complaint from OpenSTA, Yosys read the file |
| liberty, conditions, pins, tables, senses | pass |
| liberty, specify | fail, (CLK => Q) and (RESET_N => Q) have no delay in Verilog |
| liberty, slow_3p00V_125C and fast_3p60V_m40C present | fail, those corners have no lib |

The two failures were expected. The model had no specify block yet, and the trial Liberty covered one corner. The 31 steps include a release with CLK low, a release with CLK high and a reset asserted while CLK is high.

We ran three variants of the probe:

- With Q = IQ1 in both views (one stage), logic failed both items with "7 of 29 steps differ; first at step 4, after CLK=0 RESET_N=0, then CLK=0 RESET_N=1, then CLK=1 RESET_N=1". The check tells the two modellings apart.
- With a specify block in the model (edge-sensitive path delays for both arcs, $recovery, $removal and $width, under `timescale 1ns/1ps`), the specify item passed.
- The same configuration for qu_hv_dfrbp_1 (ff group IQ, Q_N as "!IQ") passed logic with 55 steps for Q and Q_N in both views, and failed only the same specify and corner items.

We also read the trial Liberty directly. OpenSTA 3.1.0 (`read_liberty`, `report_lib_cell`) gave no warning and listed Reg Clk to Q (rise), Reg Set/Clr (fall), recovery, removal and the widths. Yosys 0.69 (`yosys -p "read_liberty -lib FILE"`) imported the cell with no warning. dfflibmap with this Liberty left an asynchronous-reset register unmapped, both with and without dont_use.

Logic at the slow corner, the arcs check and any run on extracted netlists were not part of the probe. signoff now runs them on the characterised Liberty of every corner (doc/characterisation.md).
