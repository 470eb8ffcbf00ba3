# Comparator: tail headroom of the input pair

## What was seen

A pair device of W 4, L 16 (64 um^2) carrying 1.5 nA needed |V_GS| = 0.885 V at tt with its well 0.1 V above its source. With INP at 0.3 V the tail sat 15 mV below 1.2 V, and at ss, 0 C the same device needed 0.953 V, above the 1.1 V supply less VREF.

## Cause

At W/L = 0.25 the pfet_01v8 is close to moderate inversion at 1.5 nA, and its threshold is high at long L and low temperature.

## Fix

Each side is four fingers of W 50, L 0.5 (W/L = 400, 100 um^2). |V_GS| falls to about 0.65 V at ss, 0 C, and the area lowers the pair's offset to 0.83 mV. The trim bench prints the tail headroom at 10000b: 312 mV at tt, 169 mV at slow and 486 mV at fast with INP at 0.3 V (schematic).

The wide pair loads INP and INN with about 160 fF each at tt, which the detector's follower and C_ext drive. Its drain capacitance is kept off the gain node by the cascodes.
