# Standby controller

The controller shares the always-on supply with the canary banks and the core flip-flops, and that supply falls to a few hundred millivolts in standby. It therefore does all its clocked work at full supply. On a synchronised sleep request it preloads the h1 bank with ones and the h0 bank with zeros, stops its clocks and asserts standby with the trial level on target. After wake-up it reads both banks and chooses the next target. The controller is not built yet (block:controller in signoff/pending), and these rules are part of its specification.

| port | direction | meaning |
|---|---|---|
| clk | input | always-on clock, stopped by the regulator's gate during a dip |
| rst_n | input | asynchronous reset, released through qu_hv_rstsync_1 |
| sleep_req | input | asynchronous request from the core, through qu_hv_sync2_1 |
| dip_held | input | from the regulator, valid after wake-up: the last dip stayed at the target for at least the hold time |
| standby | output | the banks are loaded and the clocks may stop |
| target | output | standby supply code, held through the dip |
| level | output, 4 bits | number of failed grades of the worse bank at the last wake-up |
| notch | output | the failed grades at the last wake-up are not a thermometer code |

## Regulator interface

- The regulator latches standby and target while the supply is still at full level, before it ramps down. Neither is read again until the dip ends, because their highs follow the dipping supply.
- The dip ends only on a wake request from a supply that does not dip, never on standby falling.
- dip_held is set by the regulator and read by the controller after wake-up. It is high only when the supply stayed at the target for at least the hold time of the retention bench (0.1 s).
- The dip bench drives the regulator model from output levels that follow the dipping supply, not from ideal RTL levels.

## Target code

- Each code step is at most 10 mV, the least DRV gap that the ladder rows guarantee. target is as wide as the range from the reset value down to the lowest useful level needs at that step.
- A larger code means a higher supply.
- Reset sets target to its highest code, which is the full supply.
- The dip bench uses this mapping.

## Next target

After each wake-up the controller counts the failed grades of each bank, every failed grade and not only a run from grade 10 down.

- The target rises one code when grade 1 of either bank has failed or when the worse bank has more failed grades than the chosen number.
- Otherwise it falls one code, but only when dip_held is high and the pattern has no notch.
- In every other case it stays.

A notch therefore blocks only lowering, and a short or aborted dip can never lower the target.
