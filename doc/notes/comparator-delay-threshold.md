# Comparator: a delay measured against a lagging threshold

## What was seen

Early runs of the delay case gave one edge much faster than the other (13.5 us against 145 us at tt). The threshold had been taken from a single downward ramp.

## Cause

A ramp of 2 mV/ms reads the trip point late by the comparator's lag, about 0.2 mV at this speed. On the edge that crosses in the same direction the 1.5 mV overdrive was then partly already spent, and on the other edge it was short by the same amount.

## Fix

The delay bench ramps INN down and then up and takes the mean of the two trip points as the threshold. It prints the half difference as lag_mv (0.21 mV at tt). The offset bench keeps a single downward ramp because its lag is common to every sample and to the nominal.

## Ramp behind the re-tapped threshold

When WN moved to tap 29 the reset threshold moved from about 3.5 to 8 to 11 mV below INP, and the delay bench's threshold ramp (INN from 2 mV above to 8 mV below 0.3 V) no longer crossed it. Its measures found nothing and the bench stopped at `alterparam vth=`. The ramp now runs from 4 to 16 mV below INP and back at the same 2 mV/ms.
