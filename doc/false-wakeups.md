# False wake-ups

With no carrier OUTAMP sits at VREF and carries the detector's own noise, 1.3 to 1.5 mV rms at OUTAMP against VREF. DOUT rises whenever that noise reaches the comparator's threshold, and each rise wakes the controller. The reset code therefore puts the threshold 8 to 10 mV below VREF, where the estimate below gives far less than one false wake-up an hour at every corner.

## Estimate

The noise bench (benches/noise.sp, post script benches/wakeups.py) makes the estimate on the whole circuit at the reset code:

- OUTAMP's noise against VREF from .noise over 0.1 Hz to 1 MHz, with the board's C_ext leakage removed so that OUTAMP rests at VREF. The leakage would hold OUTAMP about 1 mV above VREF and flatter the estimate.
- The threshold of the code, from a copy of the comparator on the IP's VREF, WP and WN with a bias block of its own. Its offset is bisected until its second stage sits at mid-supply (doc/notes/benches-threshold-copy.md).
- The copy's small-signal response from INN to its second-stage output at that trip point, on the same frequency grid. The spectrum is weighted by the squared response, normalised to its value at 0.1 Hz. Its band (-3 dB) is 2.1 kHz at slow, 2.6 kHz at tt and 3.6 kHz at fast.
- Rice's formula for crossings of a level a in one direction by Gaussian noise, nu = f0 exp(-a^2 / 2 sigma^2), with sigma^2 the weighted variance and f0^2 the weighted second moment over sigma^2.

The result is printed as wakeups_reset_per_hour and held to at most one an hour at every corner (row false_wakeups). It is an estimate from .noise, because ngspice's devices are silent in transient.

## Counted check

The same bench then counts. It steps the code down from 31, bisecting the copy's threshold at each, until a coarse estimate falls to 300 crossings a second (code 27 at tt, where the post script's estimate is 182 a second). A white Gaussian sequence from trrandom, seeded, held for 20 us and smoothed by 4 us, is put in series with the 50 Ohm generator. Its density is set so that its share at OUTAMP against VREF over 0.1 Hz to 1 MHz equals the total that .noise gives there (1.49 mV at tt). Over the counted 100 ms the transient shows 1.32 mV, because the part of the spectrum below about 10 Hz cannot show in that time. DOUT rises are counted from 5 ms to 105 ms, with the leakage removed as for the estimate.

`make false-wakeups` runs the same bench at tt with the counted code forced to 31, 30, 29 and 28. Run on commit 559d231, schematic with the detector and the input pair extracted:

| code | threshold (mV) | estimate (1/s) | counted in 100 ms | counted over estimate |
|---|---|---|---|---|
| 31 | 0.26 | 1311 | 89 | 0.68 |
| 30 | 0.83 | 1081 | 19 | 0.18 |
| 29 | 1.40 | 730 | 10 | 0.14 |
| 28 | 1.97 | 404 | 2 | 0.05 |
| 27 | 2.54 | 182 | 0 | below 0.055 |

The code 27 line is the noise bench's own count at tt in the same run.

Near a zero threshold the count agrees with the estimate within a factor of 1.5. Further out the comparator sees fewer crossings than the linear estimate, and at the counted code none in 100 ms. The comparator rests in saturation, with LN below balance where it is not clamped (doc/notes/comparator-saturation-recovery.md), and it takes about 100 us and some overdrive to come out. A noise excursion that crosses the threshold for a shorter time does not reach DOUT, while the estimate counts it. The estimate is therefore an upper bound, and its margin grows with the threshold.

The check is one-sided: the count may exceed the estimate by at most a factor of 2 (row wakeup_count, with the code's estimate held to 100 to 300 a second by row wakeup_check_code). A spectrum read too low by a factor of 2 in density would put the count far above the estimate and fail it. No lower bound is set, because the count at that code is zero.

## Noise in the packet

The packet bench carries the same kind of source, sized from its own .noise at the reset code, and must receive all 16 bits with no DOUT edge beyond the packet's own (rows packet, packet_typical and packet_extra_edges).
