# Comparator: delay over its limit at slow on the detector's VREF

## What was seen

Once the delay bench took INP from a detector's VREF (doc/notes/benches-delay-common-mode.md), the rising edge at slow took 152.6 us against the comparator_delay row's 150 us (`signoff sim signoff/arcwake.toml delay --corner slow` at commit cd01d0e, input pair extracted). tt gave 141.6 us and fast 124.6 us (schematic).

## Cause

On the rising edge at slow LN reaches balance about 40 us after INN crosses the threshold. X then slews from VDD down to the starved stage's threshold on the small excess of MG's current over its three unit sources, for about 110 us. Most of X's capacitance was the gate of MNI: W 0.42, L 4 and strongly inverted while X is high, about 14 fF against 8 fF of wiring and the drains. The note doc/notes/comparator-starved-stage-fast.md gave these gates as under 2 fF, which holds only for the device that is off.

## Fix

MOI and MNI are L 2 (attempt 1 of this row). The gate charge that X moves is halved, and L 2 still keeps the off device far below a unit current with X 30 mV from a rail at fast, which is what L 4 was for: the idle current at fast is 21.6 nA and the fast delay 127.5 us.

| run (input pair extracted, other blocks schematic) | t_delay_us at slow |
|---|---|
| MOI, MNI L 4 | 152.6 |
| MOI, MNI L 2 | 140.6 |

Both from `signoff sim signoff/arcwake.toml delay --corner slow` on copies of the working tree at commit cd01d0e. The whole run's figures are in the datasheet.
