# Noise bench: the bias block's dead state after a code change

## What was seen

At slow the comparator copy read +6.07 mV at code 31, the counted run started with the reference current at about 1 pA and VREF at 56 mV, and no DOUT rise was counted (CI run of commit 4c083a0). At tt the counted run showed 3.9 mV rms at OUTAMP against 1.6 mV from .noise and counted nothing.

## Cause

Moving from code 16 to code 31 changes every select line at once. The nodesets held WP and the tree's inner nodes at their reset-code values, which is a poor start for any other code. Newton's method did not converge, gmin stepping failed, and source stepping, which ramps every source up from zero, ended on the bias block's dead state. Raising ngspice's iteration limit (itl1 = 1000) did not help at slow, where Newton then overflowed in the resistors' behavioural expressions.

## Fix

benches/nodesets.py leaves out WP and the tree's inner nodes and keeps the string's taps, which do not depend on the code. A copy of the slow deck then reached the settled state at codes 16, 31 and 30 with no fallback. Decks that start at another code (trim, the model's threshold run) still seed WP at that code themselves.
