# Crossings of the ranges

The signed-off corners put slow transistors with high resistors and capacitors at 1.1 V and 0 C, and fast ones with low passives at 1.3 V and 70 C. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them with `make crossings` (configuration records/crossings.toml, outside signoff/ so that CI does not run it).

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold_typical_passives | ss | 1.1 V | 0 C | typical |
| fast_hot_low_supply | ff | 1.1 V | 70 C | low |
| slow_low_passives | ss | 1.1 V | 0 C | low |
| fast_high_passives | ff | 1.3 V | 70 C | high |

The benches are bias (the reference with its consumers' unit loads), loop (the detector with the bias block), delay (the comparator with the ladder and the bias block) and trim (the comparator, the ladder and the detector's VREF). The detector and the input pair are extracted, the rest is schematic.

## Results

`make crossings` on commit df32da1. Every row of those benches is met at every crossing, and no block stopped working.

| figure | row limit | slow_cold_typical_passives | fast_hot_low_supply | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|
| reference branch current at the operating point (nA) | 1.2 to 3 | 1.77 | 2.68 | 2.09 | 2.03 |
| reference start-up, bias bench (ms) | none | 1.17 | 0.63 | 1.06 | 0.83 |
| reference noise at M1's gate, bias bench (uV) | none | 12.1 | 22.3 | 14.7 | 15.5 |
| loop phase margin (deg) | at least 45 | 90.8 | 91.1 | 90.8 | 91.1 |
| follower gain | at least 0.6 | 0.708 | 0.699 | 0.708 | 0.703 |
| output pole (Hz) | at least 1000 | 1383 | 2198 | 1795 | 1395 |
| g_m1 R_o | at least 30 | 83.8 | 71.2 | 84.1 | 70.2 |
| detector headroom (mV) | at least 100 | 261 | 138 | 266 | 128 |
| comparator delay (us) | at most 150 | 116.6 | 75.3 | 99.6 | 102.7 |
| reset threshold, trim bench (mV) | none | -8.54 | -10.66 | -8.52 | -10.84 |
| trim range below the reset threshold (mV) | at least 6 | 8.78 | 10.61 | 8.80 | 10.58 |
| trim range above the reset threshold (mV) | at least 6 | 8.12 | 9.74 | 8.13 | 9.74 |
| largest trim step (mV) | at most 1 | 0.605 | 0.694 | 0.628 | 0.729 |
| comparator tail headroom (mV) | at least 100 | 197 | 455 | 189 | 635 |

The bias bench's own referral of the reference noise reads 22.3 uV at ff, 1.1 V, 70 C. It is not a row. The row reference_noise is taken in the noise bench with the detector's real gain, and that bench was not run at the crossings.

The trim bench's reset threshold is read on a falling ramp and carries about 0.2 mV of the comparator's lag. Tail headroom is least at ss with low resistors, where VREF is highest (0.265 V).
