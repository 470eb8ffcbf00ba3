# Bias supply current from a transient

The supply current read at the last time point of a settled start-up transient was off by up to several nanoamps, with either sign, for a block that draws 3 to 5.5 nA. The lines had settled to microvolts, but a change of step size in the last few points gives displacement currents of that size through the lines' capacitance.

Fix: benches/bias.sp resamples the transient on a uniform 2 us grid and averages the supply current, and I_det's current, over the last millisecond. At tt this gives 4.01 nA against 3.99 nA from the operating point.
