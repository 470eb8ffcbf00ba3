# Packet bench: fixed supplies on a stepped IP

## What was seen

The packet across supply steps gave one bit error at tt and two extra DOUT edges at fast (CI run of commit 4c083a0), while the supply bench, on the same step without a carrier, gave a swing of 0.5 mV and no DOUT edge. Without the noise source the same case moved OUTAMP - VREF by -9.6 mV at tt (step down in a 0 bit) and +11.4 mV at fast (step up in a 1 bit) within 0.3 ms of the step.

## Cause

The reference observer and SEL4 were fed from fixed {vdd} sources. The observer's gates then held their capacitance from VBP to a node that does not step, which moved VSG of VBP by 0.37 mV, and OUTAMP - VREF follows I_det with about 1.8 V per unit of relative change. The supply bench had been fixed for this before (doc/notes/detector-supply-step.md); the packet bench's step case was added later with the old observer.

## Fix

The observer runs from the IP's supply and SEL4 is pulled up to it through 1 kOhm, as in the supply bench. `signoff sim signoff/arcwake.toml packet` at tt and fast on the working tree then received every bit of the stepped packet with no extra edge.
