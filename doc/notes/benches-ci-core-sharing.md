# CI: three configurations each promised every core

## What was seen

The project's CI ended `make check` with an error after 57 minutes on commit a28a880 (exit 2). The part of its output on record shows signoff/arcwake_detector.toml and signoff/arcwake_comp_pair.toml ending SIGNOFF PASS, so signoff/arcwake.toml ended FAIL or ERROR; its own log was not in that part. The same tree had passed `.ci/run` on a clean clone here in 42 minutes on 8 cores.

## Cause

`make check` started the three configurations side by side, and `signoff run` runs as many simulations at once as it sees cores. On a machine with 2 cores that is up to six ngspice runs on two cores, so each run gets about a third of a core. The packet bench's 17 ms transient alone takes about 7 CPU-minutes, two transients in one run about 15, and every bench run has a 30-minute time-out (bench minutes), which signoff counts as a failure. An earlier CI run on record failed the same way when two copies of the run shared the machine: the noise bench timed out at 30 minutes at tt and slow. The cause is inferred from these figures; the failing run's own log was not seen.

## Fix

`make check` now hands the cores out (-j). With at least two more cores than configurations, the main configuration takes all but one core for each block configuration, and each block configuration runs beside it on one core; with fewer cores the configurations run one after another on every core. No simulation then waits for a core that another configuration was promised.

The long runs were also split or shortened, so that none comes near its time-out on a slow machine:

- the packet bench's supply-step case is a run of its own (rows packet_step_errors and packet_step_edges carry at = {steps = 1}), a 9-bit packet to 10 ms with the steps at 4.5 and 7.5 ms, where it was a second 17 ms transient in the packet's run;
- the noise bench is a command bench (benches/noise.py): benches/noise.sp takes the noise, the gains and the threshold search with its comparator copy, and benches/noise_count.sp runs the 100 ms counted transient on the circuit without the copy, whose devices the count does not need;
- the model bench runs the transistors' 5.5 ms step at tt alone, where row model_step is specified; the step bench runs it at every corner anyway.
