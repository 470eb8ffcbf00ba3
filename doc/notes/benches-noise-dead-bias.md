# Noise bench: the bias block's dead state after a code change

## What was seen

At slow the comparator copy read +6.07 mV at code 31, the counted run started with the reference current at about 1 pA and VREF at 56 mV, and no DOUT rise was counted (CI run of commit 4c083a0). At tt the counted run showed 3.9 mV rms at OUTAMP against 1.6 mV from .noise and counted nothing.

## Cause

Moving from code 16 to code 31 changes every select line at once. Newton's method from the previous solution did not converge within ngspice's default 100 iterations, gmin stepping failed, and source stepping, which ramps every source up from zero, ended on the bias block's dead state. A copy of the deck with `option itl1=2000` reached the settled state at codes 31, 30 and 29 with no fallback.

## Fix

The noise bench sets `option itl1=1000`. The logs of each run still show whether a fallback happened.
