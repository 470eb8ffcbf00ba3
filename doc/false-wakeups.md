# False wake-ups

With no carrier OUTAMP sits at VREF and carries the detector's own noise, 1.4 to 1.6 mV rms at OUTAMP against VREF. DOUT rises whenever that noise reaches the comparator's threshold, and each rise wakes the controller. The reset code therefore puts the threshold 8 to 10 mV below VREF, where the estimate below gives far less than one false wake-up an hour at every corner.

## Estimate

The noise bench (benches/noise.sp, post script benches/wakeups.py) makes the estimate on the whole circuit at the reset code:

- OUTAMP's noise against VREF from .noise over 0.1 Hz to 1 MHz, with the board's C_ext leakage removed so that OUTAMP rests at VREF. The leakage would hold OUTAMP about 1 mV above VREF and flatter the estimate.
- The threshold of the code, from a copy of the comparator on the IP's VREF, WP and WN with a bias block of its own. In the runs recorded here its offset was bisected until its second stage sat at mid-supply (doc/notes/benches-threshold-copy.md); the bench now sweeps it on held copies of the IP's VREF and VBN (doc/notes/benches-noise-threshold-hold.md).
- The copy's small-signal response from INN to its second-stage output at that trip point, on the same frequency grid. The spectrum is weighted by the squared response, normalised to its value at 0.1 Hz. Its band (-3 dB) is 2.0 kHz at slow, 2.5 kHz at tt and 3.7 kHz at fast.
- Rice's formula for crossings of a level a in one direction by Gaussian noise, nu = f0 exp(-a^2 / 2 sigma^2), with sigma^2 the weighted variance and f0^2 the weighted second moment over sigma^2.

The result is printed as wakeups_reset_per_hour and held to at most one an hour at every corner (row false_wakeups). It is an estimate from .noise, because ngspice's devices are silent in transient.

## Counted check

The same bench then counts. It steps the code down from 31, bisecting the copy's threshold at each, until a coarse estimate falls to 300 crossings a second (code 27 at every corner). A white Gaussian sequence from trrandom, seeded, held for 20 us and smoothed by 4 us, is put in series with the 50 Ohm generator. Its density is set so that its share at OUTAMP against VREF over 0.1 Hz to 1 MHz equals the total that .noise gives there, and over the counted window the transient shows 1.47 mV against 1.49 mV from .noise at tt. DOUT rises are counted from 5 ms to 105 ms, with the leakage removed as for the estimate. The counted rate must lie between 0.2 and 2 times the post script's estimate at that code (rows wakeup_check_code and wakeup_count).

From the CI run of commit 8b06437 on the first circuit, schematic with the detector and the input pair extracted. The current cells' figures are in the datasheet's table (CI run of commit 34b265b), where wakeup_check_code and wakeup_count miss at tt, as signoff/pending lists:

| corner | reset threshold (mV) | sigma, weighted (mV) | f0 (Hz) | band (kHz) | estimate at reset (1/h) | counted code, threshold (mV) | estimate there (1/s) | counted in 100 ms | counted over estimate |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.82 | 1.27 | 1326 | 2.54 | 1.5e-4 | 27, 2.54 | 180 | 9 | 0.50 |
| slow | 8.21 | 1.21 | 1009 | 2.01 | 3.1e-4 | 27, 2.27 | 172 | 12 | 0.70 |
| fast | 10.27 | 1.35 | 1964 | 3.73 | 2.2e-6 | 27, 3.17 | 126 | 4 | 0.32 |

`make false-wakeups` runs the same bench at tt with the counted code forced to 31, 30, 29 and 28. Run on commit df32da1, same netlists:

| code | threshold (mV) | estimate (1/s) | counted in 100 ms | counted over estimate |
|---|---|---|---|---|
| 31 | 0.26 | 1298 | 162 | 1.25 |
| 30 | 0.83 | 1071 | 122 | 1.14 |
| 29 | 1.40 | 723 | 73 | 1.01 |
| 28 | 1.97 | 399 | 37 | 0.93 |
| 27 | 2.54 | 180 | 9 | 0.50 |

The code 27 line is the noise bench's own count at tt in the CI run. Near the trip point the comparator follows the linear estimate within 25%. Further out the count falls below it, because the comparator rests in saturation with LN below balance, where it is not clamped (doc/notes/comparator-saturation-recovery.md), and an excursion must outlast its recovery to reach DOUT. At the reset code the estimate is therefore an upper bound.

Before the second stage moved to its own VBPS line (doc/notes/comparator-second-stage-kick.md), every DOUT rise kicked VBP and pushed OUTAMP back, and the same runs counted 89, 19, 10, 2 and 0 rises at codes 31 to 27. The lower bound of the row wakeup_count would have failed on that circuit.

## Noise in the packet

The packet bench carries the same kind of source, sized from its own .noise at the reset code, and must receive all 16 bits with no DOUT edge beyond the packet's own (rows packet, packet_typical and packet_extra_edges).
