# Simulation time of the whole-circuit benches

The first step bench, 5.5 ms of 1 MHz carrier at a 50 ns step limit, took 13 minutes at tt, which put the 17 ms packet bench near 40 minutes a corner.

A run of 0.6 ms with ngspice's own accounting showed 5.3 ms a time point at about 2.1 iterations a point. Replacing the 39 res_xhigh_po instances by plain resistors of the same value cut the device load time from 43 s to 13 s, so the kit resistor, whose body is a behavioural element evaluated with its derivatives at every iteration, costs about 30 us an instance, several times a BSIM4 transistor. 32 of the 39 instances are the ladder's units.

Fix: the ladder keeps its 32 units, because each tap needs its own node, and the benches with a carrier use a 200 ns step limit with Gear integration (benches-integration.md). The packet bench then takes 8.7 minutes at tt on one thread and the step bench 2.8 minutes.

## The ladder's foot

The ladder in the comparator's tail first had a foot of sixteen units below its taps, so the whole circuit held 84 res_xhigh_po instances (49 in the ladder, 32 extracted R_fb segments, 3 in the bias block) and the noise and supply benches, with their comparator copy, 136. The foot needs no taps, so it is now one device of the sixteen units' length. The step bench at tt went from 142 s to 121 s of CPU time on one thread (`signoff sim signoff/arcwake.toml step --corner tt`, unloaded, on a copy of commit 5277be1 with and without the change), and the benches with the copy gain more.
