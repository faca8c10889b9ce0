# Retention bench

The data-retention voltage (DRV) of a flip-flop is the lowest standby supply at which it keeps a held value. The bench writes the value at the corner's VDD, holds CLK low, RESET_N high and D at the opposite value, ramps the supply down to Vhold, holds it for 0.1 s, ramps it back and reads Q. Vhold is bisected to a 5 mV bracket, each flip-flop with its own supply source. It runs on the netlists that `signoff extract` writes. The bench is not built yet (bench:retention in signoff/pending), and these rules are part of its specification.

## Verdicts

Two verdicts are taken for each run.

| verdict | taken from | kept when |
|---|---|---|
| node | the slave latch's two storage nodes at the end of the hold | they show the held sign with at least half of Vhold between them |
| read | Q after the ramp back, run as a second transient from the end-of-hold voltages with a step of at most a hundredth of the ramp | Q is within 10% of the held value's rail |

A Q within 10% of neither rail is an error, never a loss.

- For a core flip-flop (qu_hv_dfrbp_1, qu_hv_rstsync_1, qu_hv_sync2_1) a state is kept only when both verdicts say kept. This errs towards a higher DRV, which is the safe side for the core.
- For a canary a state counts as lost only when the read verdict says lost, that is, when Q reads the flipped value after the supply returns. The controller sees only Q, so a canary whose nodes droop but recover has not failed. This errs towards a lower canary DRV, which is the safe side for the ladder.
- Every run in which the two verdicts disagree is listed as a miss, with cell, grade, corner and Vhold.

## Core DRV

The core DRV of the above-core figures is the largest DRV over every non-canary sequential cell and both held values: qu_hv_dfrbp_1, qu_hv_rstsync_1 and qu_hv_sync2_1. qu_hv_rstsync_1 must keep its 1 through a dip, or it resets the controller and every flip-flop it drives.

| figure | definition |
|---|---|
| retention.h1_above_core_mv | least DRV over the h1 grades, less the core DRV |
| retention.h1_order_mv | least rise in DRV from one h1 grade to the next |
| retention.h0_above_core_mv | the same for the h0 bank |
| retention.h0_order_mv | the same for the h0 bank |
| retention.step_mv | widest final bracket of any flip-flop |
