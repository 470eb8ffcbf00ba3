# Bias block: slow restart after a supply dip at slow

## What was seen

After a dip from the settled state to 0.3 V for 1 ms with 5 us edges, the reference currents at slow took 6.47 ms after the supply's return to come within 5% of their settled values, against the startup_dip row's 5 ms (CI run of commit 4c083a0). The ramps from zero are met (3.17 ms for 100 us, 2.99 ms for 1 us). The first circuit had 2.40 ms.

## Cause

CS couples SENSE to VDD so that a supply step does not fire the start-up branch. On the return from a dip it lifts SENSE with VDD as well, so the latch reads the core as running and does not kick it. The core then restarts on its own loop gain, which grows the current by about e every 1.3 ms against the 18 pF filter on VBP. The bias voltages are within 5% after 3.9 ms, the currents only after 6.5 ms.

## Attempts

Each is `signoff sim signoff/arcwake.toml startup --corner slow` on a copy of the working tree after commit 4c083a0, with the supply bench at slow alongside:

| attempt | startup_dip at slow | other effect |
|---|---|---|
| CS 12.5 fF instead of 50 fF | 6.46 ms | supply rows unchanged |
| CS removed | 22.5 ms, and a 20 ms ramp's tail no longer settles | supply rows unchanged |
| VBP filter 12.6 pF (seven MIMs) instead of 18 pF | 5.21 ms | reference noise at fast 23.7 uV in the bias bench, over the 20 uV row |

None meets the row with every other row kept. The row stays listed in signoff/pending at 6.47 ms. A latch that is reset by the dip itself (a supply detector on the latch's state node) is the next design to try, with the bias block's layout.
