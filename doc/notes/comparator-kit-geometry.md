# Comparator: a device size that the slow model rejects

## What was seen

ngspice stopped with "Fatal: Pclm = -0.00432 is not positive" in the ss corner for a clamp diode made of nfet_01v8 at W 0.42, L 20. The same deck ran at tt and ff.

## Cause

The kit's model bin for that width and length gives a negative Pclm at ss. W 0.5 at L 20, and every other size used in these blocks, passes at tt, ss and ff.

## Fix

Devices at L 20 use W 0.5 or more. Any new size goes through an operating point at all three corners before it is used.
