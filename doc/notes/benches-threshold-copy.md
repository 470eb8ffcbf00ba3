# Benches: a comparator copy to find the threshold

The noise bench needs the threshold of a code and the comparator's small-signal response at its trip point. Both come from a copy of the comparator (board_threshold in benches/board.spice) whose INP is the IP's VREF and whose wells sit on the IP's WP and WN, so the copy sees exactly the code's taps.

## Copy on the IP's gate lines

The first copy took VBP and VBN from the IP. At the fast corner the noise bench then gave 41 uV of bias noise at M1's gate and a sensitivity estimate of 5.95 mV, against 16 uV and 4.7 mV without the copy. The per-device listing put 37% of OUTAMP's noise in the copy's NMOS load and 23% in its input pair.

Cause: held at its trip point, the copy's second stage swings with all its gain, and the drain capacitance of its unit sources couples that swing back onto VBP, and from there into I_det. The IP's own comparator sits in saturation at rest and shows nothing of the kind.

Fix: the copy has a bias block of its own.

## Servo on the copy's input

The copy's INN was first held at its trip point by a slow servo (a 1 uS transconductor into 1 F and 1 TOhm). At the slow corner the operating point landed at 482 mV below VREF, and at code 31 at 15.7 mV below, where a DC sweep of the same copy shows its second stage at the rail. The loop gain of about 1e9 leaves Newton's method with a residual that it accepts, and the operating point that ngspice falls back on after a failed one is not a solution either.

Fix: the copy's offset is a plain source, and the bench bisects it over -40 to 10 mV for 16 steps at each code, with one operating point a step. The bisection brackets the trip point whatever each operating point does between, and the bench refuses the result unless the copy's second stage ends between 0.2 V and VDD - 0.2 V. Thresholds at codes 31 to 28 at tt then fall by 0.57 mV a code, as the trim bench's ramps show.
