# Trim bench: ramp window and the operating point at code 0

## Ramp window

The trim bench ramped INN through 5 mV either side of an expected threshold that moves 0.6 mV a code from -9.6 mV at 10000b, so code 0 was expected between -14.2 and -24.2 mV. With the ladder in the comparator's tail, the code's step runs from 0.37 mV (slow) to 0.81 mV (fast), and code 0 trips at -25.5 mV at fast. The window now reaches 8 mV either side of an expected threshold of -11 mV at 10000b, and a code period is 6.9 ms (0.5 ms hold, then 16 mV at 2.5 mV/ms). The farthest trip point lies 4.9 mV from the expected one (code 0 at fast).

## Operating point at code 0

The generated block nodesets hold the ladder's tree at 10000b, while the count starts at code 0 with WP on the bottom tap. The first run at tt went through dynamic gmin stepping. The deck now sets WP to the bottom tap's value and SEL4's complement to VDD again after the included file, and the operating point is found by plain Newton steps at every corner.

## Result

Runs of `signoff sim signoff/arcwake.toml trim --schematic` at commit 019a8be, every block schematic, because the detector's layout could not be extracted:

| corner | vth_reset_mv | range_low_mv | range_high_mv | step_max_mv | step_min_mv | v_tail_headroom_mv |
|---|---|---|---|---|---|---|
| tt | -10.11 | 8.61 | 7.85 | 0.60 | 0.49 | 371 |
| slow | -8.69 | 7.37 | 6.66 | 0.51 | 0.37 | 161 |
| fast | -13.51 | 11.94 | 10.18 | 0.81 | 0.57 | 630 |

The tail headroom is VDD less V(xcomp.top), the voltage across the six unit sources MT1 to MT6 that feed the top of the ladder.
