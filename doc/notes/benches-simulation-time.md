# Simulation time of the whole-circuit benches

The first step bench, 5.5 ms of 1 MHz carrier at a 50 ns step limit, took 13 minutes at tt, which put the 17 ms packet bench near 40 minutes a corner.

A run of 0.6 ms with ngspice's own accounting showed 5.3 ms a time point at about 2.1 iterations a point. Replacing the 39 res_xhigh_po instances by plain resistors of the same value cut the device load time from 43 s to 13 s, so the kit resistor, whose body is a behavioural element evaluated with its derivatives at every iteration, costs about 30 us an instance, several times a BSIM4 transistor. 32 of the 39 instances are the ladder's units.

Fix: the ladder keeps its 32 units, because each tap needs its own node, and the benches with a carrier use a 200 ns step limit with Gear integration (benches-integration.md). The packet bench then takes 8.7 minutes at tt on one thread and the step bench 2.8 minutes.
