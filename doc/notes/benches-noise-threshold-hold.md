# Noise bench: the threshold search lands on other operating points

## What was seen

Two runs of the noise bench at tt on the same cells, whose decks differed only in generator elements that carry no signal at DC, bisected thresholds 0.19 to 0.22 mV apart at the reset code (-9.138 and -9.360 mV) and at code 30 (-1.921 and -2.110 mV), while every other figure agreed to nine digits. The counted code moved between 29 and 30 with it, and with it rows wakeup_check_code and wakeup_count.

## Two causes

The bisection takes a fresh operating point at each step, from the nodesets.

1. The IP. A copy of the search that printed the IP's state at every step showed two operating points: 2.00798 nA of reference current with VREF at 205.038 mV and VBP at 884.416 mV, and 2.02795 nA with VREF at 205.297 mV and VBP at 883.858 mV. The start-up latch is done in both (START at 0.16 uV, SENSE at the supply). Tighter tolerances (reltol 1e-5 throughout, or reltol 1e-6 with abstol 1e-16 for one op) still gave both. The first operating point of each deck and the transient benches (delay, packet, trim) read 2.008 nA at tt. The copy read VREF and VBN live, and 1% more bias current moves its threshold by about 0.2 mV, one wrong decision at the bisection's eighth step (50 mV / 2^8).
2. The copy. With its inputs held (below), every step of the search at some codes lands the copy on a state whose ladder drop (TOP - TAIL, its tail current through the ladder) is 5 to 8% below the IP comparator's at rest. In `signoff sim signoff/arcwake.toml noise` on a copy of commit 63c4d29 with the hold: at tt, codes 16, 31 and 30 sit at the IP's drop and code 29 at 0.947 of it; at slow, codes 16 and 31 at the IP's drop and codes 30 and 29 at 0.917; at fast, codes 16 and 31 at the IP's drop. The trim bench, which reads every code's threshold on a ramp in one transient, spaces the codes evenly (0.51 to 0.54 mV at tt, 0.43 to 0.44 mV at slow, CI run of commit 63c4d29). Against it the search's thresholds on the IP's drop lie 0.31 to 0.35 mV higher at every code (the ramp's lag), and those on the lower drop 0.09 mV higher at slow and 0.11 mV lower at tt, so the lower-drop state is the one off the transient.

| corner | code | search (mV) | copy's drop / IP's | trim bench (mV) |
|---|---|---|---|---|
| tt | 16 | -9.138 | 1.000 | -9.616 |
| tt | 31 | -1.413 | 1.000 | -1.728 |
| tt | 30 | -1.921 | 1.000 | -2.238 |
| tt | 29 | -2.667 | 0.947 | -2.780 |
| slow | 16 | -7.797 | 1.000 | -8.248 |
| slow | 31 | -1.245 | 1.000 | -1.555 |
| slow | 30 | -1.907 | 0.917 | -1.989 |
| slow | 29 | -2.338 | 0.918 | -2.427 |
| fast | 16 | -11.854 | 1.000 | -12.351 |
| fast | 31 | -2.066 | 1.000 | -2.449 |

Why the IP has a second operating point 1% away, and the copy one with a smaller tail current at some codes, was not found. Runs of the search deck outside signoff, without its .spiceinit (ngbehavior=hsa), landed on the lower drop at other codes. A DC sweep of the copy's offset kept one state from point to point there, but under signoff's settings it went through singular matrices at the ladder's top tap and an overflow in a res_xhigh_po body, and it was dropped.

## What changed

- The copy reads VREF and VBN through gain-one sources that the search turns into held values of the IP's own operating point, taken once after the board's leakage is removed and checked against the first operating point's reference current (within 0.1%, or the run stops with an error). This removes the first cause.
- Every step of the bisection compares the copy's ladder drop with the IP comparator's at rest. A step more than 1% off is echoed in the run's log, and codes_off_state counts the codes searched on the lower drop. The second cause stays open: the reset code sits on the IP's drop at every corner, so the false wake-up estimate is not affected, but the check code and the count (rows wakeup_check_code and wakeup_count) are, and signoff/pending says so.

The CI run of commit 34b265b repeats these thresholds at the reset code and the counted code at every corner, with codes_off_state 1 at tt, 2 at slow and 0 at fast.
