# Model records

The transistor-level benches cannot afford seconds of simulated time or thousands of packets, and ngspice's devices are silent in transient. The long records therefore run on the real-number model (rtl/arcwake_model.sv) with the parameters that the model bench fits at the corner, and with a seeded noise sequence shaped like the noise bench's spectrum of OUTAMP against VREF. Every figure in this note comes from the model, not from the transistors. The figures at tt are compared with Table II of "Design and Characterization of an Active Low-Pass Envelope Detector for Wake-Up Radio Receivers" (Elgani et al., PRIME 2022), the reference design.

## How the records are made

benches/records_tb.sv holds many copies of the model, called lanes, each with its own carrier, trim code, interferer and noise column. benches/model_records.py writes the lane table and the noise, builds the testbench with the fitted parameters of a model run folder (iverilog -g2012, vvp), and counts the bit errors from the DOUT samples that each lane prints. `make model-records` first runs the model and noise benches at tt into build/records where their folders are missing, two Icarus runs go side by side, and a missing file, an unparsed line or a stopped run fails the target.

- The model steps every 2 us. A packet starts half a step after a model step, each bit lasts 1 ms (1 kbit/s), and DOUT is sampled at three quarters of each bit. Packets are 1-0-1-0 and start with a one.
- Unless stated otherwise, a lane receives one 16-bit packet from rest at the reset code (10000b), which is the project's packet.
- Input levels are the carrier amplitude of the 50 Ohm generator at the pin, and in dBm the power P = v^2 / (2 x 50 Ohm) in a 50 Ohm resistor across the input (5 mV is -36 dBm).
- A CW interferer of amplitude A, 100 kHz above a carrier of amplitude v, enters as the envelope of their sum, |v b(t) + A exp(j 2 pi 100 kHz t)| with b(t) the bit.
- A count of zero is given as a 95% upper bound, 3.0 events over the time or bits simulated, and is labelled as a bound.

### Noise

Each noise sequence is white Gaussian noise from numpy's default generator, seeded with the run's seed (1) and a checksum of the sequence's name, and shaped in the frequency domain by the square root of the noise bench's spectrum (spectrum.txt, 0.1 Hz to 1 MHz, interpolated log-log and zero outside). One long sequence is cut into a column for each lane of a run and written as text. The testbench reads one value a column a quarter step after each model step with $fscanf and feeds it to the model's noise input. A missing or short file, or an unparsed value, stops the run.

Over the band of each sequence (from 0.1 Hz, or from the sequence's own lowest frequency, up to 250 kHz) the spectrum gives 1.488 mV rms at tt. The 22 sequences of the tt run came out at 0.981 to 1.008 times that, and the testbench's own sum of squares agrees with what was written. The lowest ratio belongs to the shortest sequence (10 lanes of 17 ms), which holds few cycles of the low-frequency noise. The driver stops where a sequence misses its spectrum by more than 10%.

The false wake-up counts also check the shape of the spectrum in the comparator's band. At codes 26 to 31 at tt they lie within 7% of Rice's formula applied to the same spectrum through the model's comparator pole, and at codes 24 and 25 they are 1 and 4 rises against 1.2 and 7.7 expected.

## Results at tt

From `make model-records`, seed 1. Table II's figures are typed in from the paper.

| record | model at tt | reference design, Table II | reason for the difference |
|---|---|---|---|
| input level for a bit error rate of 1e-3 | 4.98 mV (-36.1 dBm) | -35.5 dBm (5.3 mV) at 27 C | a different circuit; ours is set by the reset trip level, 10.0 mV from OUTAMP's rest level, against a 13.6 mV step at 5 mV |
| false wake-ups at the reset code | 0 in 10 s, under 1080 an hour (bound) | not given | 10 s a code cannot resolve the row's one an hour, so the project's figure stays the noise bench's estimate |
| longest 1-0-1-0 packet at 7 mV | at least 2000 bits without noise, at least 400 bits with noise (10 of 10 lanes) | 400 bits | in the model the settled half step of 7 mV still clears the trip level at tt; Table II gives no reason for its own |
| shortest spacing after a 400-bit packet at 7 mV | 0 ms, with and without noise | 100 ms | the second packet starts from the first one's settled state, which clears the trip level at tt |
| longest run of equal bits at 7 mV | 32 bits (48 fail), with and without noise | not given | the loop's high-pass corner, whose time constant R_fb C_ext over the loop gain is 43 ms in the fitted model |
| largest interferer over signal, bit error rate at most 1e-3, 100 kHz above | 11 dB at -27 dBm (14.1 mV), 17 dB at 7 mV | 22 dB (a -27 dBm packet under a -5 dBm interferer) | the model's gate cancels at most the rectified current of a 53.6 mV carrier (Interferer) |
| largest input | 105 mV (-9.6 dBm), first error at 111 mV | +15 dBm | the model's X has no rail (Largest input), so the figure is the model's and not the part's |

Table II's supply (0.6 V) and current (4.5 nA) are not model records. The transistor-level figures for those are in the project's README (1.1 to 1.3 V, 16.5 nA at tt).

### Bit error rate

One 16-bit packet a lane from rest. The same noise lanes are used at every level, so the levels share their noise. A level stops once it has counted 100 errors, otherwise it runs to 20,000 bits. Levels of 6.5 to 8 mV are added, two at a time, only where 6 mV has not reached 1e-3.

| level | bits | errors | bit error rate |
|---|---|---|---|
| 1.5 to 3 mV (-46.5 to -40.5 dBm) | 3200 each | 1600 each | 0.5 |
| 3.5 mV (-39.1 dBm) | 3200 | 1589 | 0.50 |
| 4 mV (-38.0 dBm) | 3200 | 1237 | 0.39 |
| 4.5 mV (-36.9 dBm) | 3200 | 281 | 0.088 |
| 4.75 mV (-36.5 dBm) | 8800 | 143 | 0.016 |
| 5 mV (-36.0 dBm) | 20,000 | 16 | 8.0e-4 |
| 5.25 mV (-35.6 dBm) | 20,000 | 1 | 5e-5 |
| 5.5 mV (-35.2 dBm) | 20,000 | 1 | 5e-5 |
| 5.75 mV (-34.8 dBm) | 20,000 | 0 | under 1.5e-4 (bound) |
| 6 mV (-34.4 dBm) | 20,000 | 0 | under 1.5e-4 (bound) |

The rate falls through 1e-3 at 4.98 mV (-36.1 dBm), log-linear between 4.75 and 5 mV. Every error is a one that is missed, and the last ones of a packet are missed first, because VREF starts to follow OUTAMP's mean within the packet (at 4.75 mV, 58 of the 143 errors are in bit 14 and 1 in bit 0). Up to 3 mV no one is received, because the step does not reach the trip level. The noise bench's sensitivity estimate, 4.06 mV at tt, is an estimate for an input SNR of 5 from .noise and not the same quantity.

### False wake-ups

DOUT rises over 10 s of model time at each code, with noise and no carrier, counted from 1 ms. All codes see the same noise sequence. The model's distance from its rest level to the trip level includes OUTAMP's rest offset of 1.07 mV above VREF, which the model bench fits with the board's leakage in place. Rice's estimate on the model uses the spectrum through the model's comparator pole (sigma 1.25 mV, f0 1465 Hz).

| code | trip level (mV) | distance (mV) | rises in 10 s | rate (1/h) | Rice's estimate on the model (1/h) |
|---|---|---|---|---|---|
| 0 to 15 | -18.15 to -9.51 | 19.22 to 10.58 | 0 | under 1080 (bound) | 4e-45 to 1.7e-9 |
| 16 (reset) | -8.94 | 10.01 | 0 | under 1080 (bound) | 7.4e-8 |
| 17 | -8.37 | 9.44 | 0 | under 1080 (bound) | 2.6e-6 |
| 18 | -7.79 | 8.87 | 0 | under 1080 (bound) | 7.1e-5 |
| 19 | -7.22 | 8.30 | 0 | under 1080 (bound) | 0.0016 |
| 20 | -6.65 | 7.72 | 0 | under 1080 (bound) | 0.030 |
| 21 | -6.08 | 7.15 | 0 | under 1080 (bound) | 0.44 |
| 22 | -5.51 | 6.58 | 0 | under 1080 (bound) | 5.4 |
| 23 | -4.94 | 6.01 | 0 | under 1080 (bound) | 53 |
| 24 | -4.37 | 5.44 | 1 | 360 | 426 |
| 25 | -3.80 | 4.87 | 4 | 1440 | 2780 |
| 26 | -3.23 | 4.30 | 38 | 13,700 | 14,700 |
| 27 | -2.66 | 3.73 | 183 | 65,900 | 63,200 |
| 28 | -2.08 | 3.16 | 585 | 211,000 | 221,000 |
| 29 | -1.51 | 2.59 | 1718 | 618,000 | 628,000 |
| 30 | -0.94 | 2.01 | 3909 | 1.41e6 | 1.45e6 |
| 31 | -0.37 | 1.44 | 7560 | 2.72e6 | 2.72e6 |

The project's estimate at the reset code, from the noise bench of the same run (Rice's formula on the transistor-level spectrum, threshold 8.82 mV with the leakage removed), is 1.5e-4 an hour. At code 27 the noise bench counted 90 rises a second on the transistors against 18.3 on the model. Most of that difference is the model's rest offset, which puts its trip level 1.07 mV further from the noise than the noise bench's.

### Interferer

The interferer is on from the start, the first packet follows 2 s later, and 16-bit packets then follow 100 ms apart, with noise. Five packets a ratio screen the ratios, 1 dB steps refine them below the first failure, and the largest clean ratio is then run for 200 packets (3200 bits), 1 dB lower each time that it misses 1e-3.

| ratio (dB) | -27 dBm signal: interferer, errors | 7 mV signal: interferer, errors |
|---|---|---|
| 0, 3, 6, 9 | 14.1 to 39.8 mV, 0 of 80 each | 7 to 19.7 mV, 0 of 80 each |
| 10 | 44.7 mV (-17.0 dBm), 0 of 80 | not run |
| 11 | 50.1 mV (-16.0 dBm), 0 of 80, then 0 of 3200 | not run |
| 12 | 56.2 mV (-15.0 dBm), 40 of 80 | 27.9 mV, 0 of 80 |
| 15 | 79.4 mV, 40 of 80 | 39.4 mV, 0 of 80 |
| 16 | not run | 44.2 mV, 0 of 80 |
| 17 | not run | 49.6 mV (-16.1 dBm), 0 of 80, then 0 of 3200 |
| 18 | 112 mV, 40 of 80 | 55.6 mV (-15.1 dBm), 40 of 80 |
| 22 (Table II's example at -27 dBm) | 178 mV (-5.0 dBm), 40 of 80 | 88 mV, 40 of 80 |
| 26 | 282 mV, 40 of 80 | 140 mV, 40 of 80 |

In the model M1's rectified current adds to the current that its gate drives, and the gate can take away at most g_m1 n V_T, M1's own quiescent current. A carrier of 53.6 mV (-15.4 dBm) rectifies that much, so a stronger interferer holds OUTAMP at its floor and DOUT high, and the 40 errors in 80 are all the zeros. In the circuit the carrier raises M1's current by a factor, which the loop cancels by lowering the gate, so the circuit's limit lies elsewhere. It has not been simulated. Near the limit the model's loop settles slowly, and the 2 s wait is part of the record: a shorter wait can give a lower figure.

### Largest input

One 16-bit packet from rest at 87 levels 0.5 dB apart from 7 mV to 1 V, with and without noise. Both are clean up to 105 mV (-9.6 dBm). At 111 mV (-9.1 dBm) the first zero is read as a one, and every higher level fails.

The model's rectifier is the square law fitted at 5 mV, and only its output stage compresses, softly at OUT_FLOOR. Its X is a linear pole with no rail, so a large one drives X volts below ground, and X has not come back 0.75 ms into the following zero. The model knows nothing of the pin's protection, oxide limits or M1's real rectification away from the small-signal square law. The figure therefore belongs to the model and says nothing about the part's largest input.

## Slow and fast

The same records at slow and fast, run with benches/model_records.py on model and noise runs of their own corner (outside `make model-records`). Table II gives 27 C only.

| record | slow | tt | fast |
|---|---|---|---|
| reset trip level, model (mV) | -8.35 | -8.94 | -10.31 |
| OUTAMP's rest offset, model (mV) | 0.82 | 1.07 | 1.64 |
| input level for a bit error rate of 1e-3 | 4.40 mV (-37.1 dBm) | 4.98 mV (-36.1 dBm) | 6.18 mV (-34.2 dBm) |
| false wake-ups at the reset code | 0 in 10 s (bound 1080 an hour) | 0 in 10 s (bound 1080 an hour) | 0 in 10 s (bound 1080 an hour) |
| the noise bench's estimate there (1/h) | 3.1e-4 | 1.5e-4 | 2.2e-6 |
| longest packet at 7 mV, without noise | at least 2000 bits | at least 2000 bits | 128 bits (192 fail) |
| longest packet at 7 mV, with noise, 10 lanes | at least 400 bits | at least 400 bits | 48 bits (2 of 10 fail at 64) |
| shortest spacing after the longest packet (at most 400 bits), without and with noise | 0 and 0 ms | 0 and 0 ms | 1 and 20 ms, after 128 bits |
| longest run of equal bits, without and with noise | 48 and 48 bits | 32 and 32 bits | 24 and 16 bits |
| largest interferer over signal at -27 dBm and at 7 mV | 10 and 16 dB | 11 and 17 dB | 11 and 17 dB (22 errors in 3200 at 18 dB) |
| carrier whose rectified current the gate can cancel | 48.7 mV (-16.2 dBm) | 53.6 mV (-15.4 dBm) | 61.3 mV (-14.3 dBm) |
| largest input | 35.1 mV (-19.1 dBm) | 105 mV (-9.6 dBm) | 661 mV (+6.4 dBm) |

At fast the trip level lies 11.95 mV from OUTAMP's rest level while the step is the smallest of the three, so the bit error rate needs more carrier, and at 7 mV the settled half step no longer clears the trip level. That limits the packet to 128 bits and needs a gap after it. The largest input follows the output pole, because X returns from a large one as exp(-2 pi f_p t): 1.09 kHz at slow, 1.52 kHz at tt and 2.25 kHz at fast.

## Runs

| item | slow | tt | fast |
|---|---|---|---|
| command | benches/model_records.py | `make model-records` | benches/model_records.py |
| model run | build/records/model.slow, step error 1.95%, max_run_bits 48 | build/records/model.tt, step 13.65 mV against 13.27 mV on the transistors (2.84%), max_run_bits 32 | build/records/model.fast, step error 2.72%, max_run_bits 24 |
| noise run | build/records/noise.slow, reset threshold 8.21 mV | build/records/noise.tt, reset threshold 8.82 mV, OUTAMP 1.49 mV rms over 0.1 Hz to 1 MHz | build/records/noise.fast, reset threshold 10.27 mV |
| records | build/records/model_records.slow | build/records/model_records.tt | build/records/model_records.fast |
| seed | 1 | 1 | 1 |
| model time (lane-seconds) | 683 | 653 | 615 |
| noise sequences against the spectrum | 0.978 to 1.010 | 0.981 to 1.008 | 0.987 to 1.005 |
| time for the records | 18.6 minutes, 35.0 CPU-minutes | 17.9 minutes, 33.1 CPU-minutes; 22.8 minutes, 42.2 CPU-minutes when repeated on a busier machine | 22.2 minutes, 43.8 CPU-minutes on the busier machine |
| time for the model and noise benches | 5.0 minutes side by side, 7.4 CPU-minutes | 5.3 minutes side by side, 7.9 CPU-minutes | 3.4 minutes side by side, 5.8 CPU-minutes |

Each records folder holds records.log (every run and every table), results.txt (the figures), and runs/NAME/lanes.txt and output.log for each Icarus run. A lane steps until the last lane of its run ends, and the model time counts that. The noise files are removed after the run, since the seed remakes them, unless `--keep-noise` is given. A second `make model-records` at tt, with the model and noise folders in place, gave the same figures.

## Not covered

- `make model-records` runs tt only. Slow and fast were run by hand as above.
- Every record runs at the corner's temperature on the parameters of one model run. Offset, mismatch and the spread of the C_ext leakage are not in the model beyond the rest offset that the model bench fits.
- The model knows the carrier only by its envelope at the 1 MHz that the model bench fits, not at 868 MHz (the rf868 bench gives a ratio of 1.017 between them).
- The comparator is one pole and a trip level. It lacks the saturation recovery that makes the transistor-level count fall below the estimate far from the trip point (the false wake-up note, Counted check).
- The noise enters at the comparator's input only, not through the loop, and has no share above 250 kHz.
- Records 1, 3, 4 and 5 run only at the reset code.
- The false wake-up record has 10 s a code. Its bound of 1080 an hour where nothing was counted lies three orders of magnitude above the row's one an hour, so it cannot support or contradict the row. Each further 10 s a code costs about 11 CPU-minutes (`--wakeup-seconds`).
- The packet length with noise and the spacing were not tried beyond 400 bits and 200 ms, nor the spacing at levels other than 7 mV.

## Failures and misses

- The model misses Table II's interferer ratio at tt (11 and 17 dB against 22 dB) and its largest input (-9.6 dBm against +15 dBm). Both come from the model's additive square-law rectifier and its unbounded X, not from a known limit of the part, and neither figure can stand for the part.
- The false wake-up record counted nothing at the reset code at any corner and resolves nothing there.
- At tt and slow, length and spacing found no limit at 7 mV within the lengths and gaps tried, so Table II's 400 bits and 100 ms have no model figure to set against them.
- At fast the 7 mV packet is limited to 128 bits without noise and to 48 bits with noise, well short of Table II's 400 bits.
- `make model-records` from empty folders took 23 minutes on two cores and 41 CPU-minutes, more than 30 CPU-minutes. Repeated on a busier machine, the records alone took 23 minutes and 42 CPU-minutes.
