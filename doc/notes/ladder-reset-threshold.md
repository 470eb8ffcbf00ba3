# Ladder: reset threshold in the noise

## What was seen

With WN on tap 19 the reset code put the threshold 3.5 mV below VREF. OUTAMP carries 1.2 to 1.6 mV rms of detector noise, so noise alone crosses such a threshold tens of times a second with no carrier. The packet bench did not show it, because ngspice's devices are silent in transient.

## Cause

The reset threshold had been set from the smallest step that the comparator must resolve, not from the noise at OUTAMP.

## Fix

WN moves to tap 29, ten taps higher. The reset threshold is now 8.3, 8.8 and 10.3 mV below VREF at slow, tt and fast (noise bench, comparator copy bisected, schematic), and Rice's formula gives well under one false wake-up an hour at every corner. The trim range stays above 8 mV on each side, because the code still moves WP over the whole string and WN only sets where the reset code lands. The 7 mV packet's step (over 20 mV at OUTAMP) still clears the threshold by about 10 mV.

The noise bench prints the estimate at the reset code, and the packet bench carries a seeded noise source at the generator sized from its own .noise.

## False operating point of the string

In one of the 30 mismatch samples of the offset bench at the slow corner the operating point put the tree's inner nodes up to 6.7 V below ground and WP at 0.62 V instead of about 1.06 V, with 13 uA through forward-biased wells. The transient never left it and DOUT never rose. The kit's res_xhigh_po is a behavioural element, and its string has such false solutions, which gmin stepping reached in that sample only with signoff's ngspice settings. Every deck that holds the ladder and starts from an operating point now sets WP and WN near their taps with a .nodeset, and that sample then gives its trip point (-7.6 mV).
