# ZQ chopping and a stuck comparator

## What failed

The ZQ FSM keeps the mean of two successive-approximation runs, the second with the comparator inputs swapped, so the comparator offset cancels. With the comparator output held at 1, the pull-down search ended with pd = 32 and no fail, and the same happened with it held at 0. The first run read "above" at every trial and ended at 63, the swapped run read "below" at every trial and ended at 0, and their mean, 32, sat in mid-range. The end-of-range check looked at the mean only.

The case came from an Icarus run of `wphy_zq` alone against a behavioural model of four replica legs, the 200 Ω resistor and a comparator with an offset (RTL simulation, model not kept in the tree).

## Cause

A comparator that never changes its decision looks like an offset far beyond the range, and chopping cancels an offset of any size in the mean.

## Fix

Either run at 0 or 63 now fails the step (FailPdEnd or FailPuEnd), as well as a mean at 0 or 63. A run can only reach an end when the crossing plus the offset lies outside the range, and then the mean is not to be trusted either. In the same model both stuck cases and a 200 mV offset now fail with code 1, an open ZQ resistor fails with code 1 and a pull-up three times too weak with code 2. Offsets of -30, -15, 0, +15 and +30 mV still give pd and pu within one code of the ideal at leg scales of 0.83, 1.0 and 1.18 and settle times of 0 to 15 cycles (26 cases, 0 failures).
