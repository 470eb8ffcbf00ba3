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
- signoff starts the runs in the order of the rows that need them, so the supply-step rows now come first among the project rows, and their runs no longer trail the others.

The first cut of benches/noise_count.sp kept `.param` defaults for the code and the generator gain. They followed the values that benches/noise.py writes and overrode them, so the counted run ran at code 0 with no noise (0.04 uV rms at OUTAMP, no rise counted) in a `signoff sim` at tt. The decks now define none of the parameters that they are given, and tests/test_noise_bench.py checks it.

## Result

The CI run of commit 34b265b on a clean clone here took 23.6 minutes on 8 cores and 133.7 core-minutes, with signoff/arcwake.toml on six cores and each block configuration on one. The run of commit 63c4d29 before it, with the same split and benches, took 31 minutes and 173.3 core-minutes, because its supply-step runs started last and the machine was slower that hour (the step bench took 14.9 core-minutes there against 8.0). The README gives each bench's share. A 2-core machine running the configurations one after another needs about 67 to 87 minutes for the same work, within CI's 120; that was estimated from these figures, not run.

Two later CI runs of commit ce8c3e6 on clean clones, with the benches and decks of commit fd2c921 (which took 124.0 core-minutes), took 202.9 and 216.0 core-minutes (35.3 and 38.1 minutes on 8 cores), above the plan's 200. The second of them gave every row's figure of the run of 34b265b unchanged. The step bench at tt took 193 s of CPU time alone on one thread in that hour (`signoff sim`), more than its average of 160 s a corner under CI's load in the run of 34b265b, which points to the machine's speed, not a change. The margin of 200 core-minutes does not cover that spread; cutting the benches' own cost (for one, fewer and longer R_fb segments than the detector layout's 32) is left for the whole-IP layout, and the budget stays listed in signoff/pending.
