# Measuring the 868 MHz rectified current

The rectified current of M1 for 5 mV at the pin is about 32 pA on 4 nA of bias. At 868 MHz the pin also couples about 1 uA peak of displacement current into X through M1. benches/rf868.sp holds X at its operating point with a source and takes the mean of that source's current over a window of whole carrier cycles (0.3 us to 1.3 us). Run A (868 MHz through the matching network) and run B (1 MHz from 50 Ohm) are two copies of the detector and its bias in one transient, so both use exactly the same window. benches/rf868.py forms the ratio.

Three problems were met on the way.

## Pin amplitude short at 868 MHz

The generator is set from an AC run so that the pin gets 5 mV, but the transient gave 2.2% less at 40 steps per cycle (reltol 1e-5), 0.7% less at reltol 1e-6 and 0.2% less at 160 steps per cycle. The same shortfall appeared with the network driving a plain RC, so it is the trapezoidal rule's frequency warping moving the network's resonance (loaded Q near 5), not the detector. The bench now runs 80 steps per cycle (0.5% short) and records the pin's RMS over the window, and the script scales each run's current by (set amplitude / measured amplitude)^2.

## Residual displacement current

On the schematic the hold current was checked against M1's own drain current (@m...[id], which the extracted netlist will not have). The table gives the means over the window of the 868 MHz run at tt, from plain ngspice runs of the bench with M1's current saved as well:

| settings | M1 drain (pA) | hold source (pA) | runtime |
|---|---|---|---|
| reltol 1e-5, 40 steps per cycle | 31.67 | 32.31 | 2.8 min |
| reltol 1e-5, 80 steps per cycle (used) | 32.41 | 32.86 | 4.0 min |
| reltol 1e-6, 40 steps per cycle | 32.42 | 32.55 | 6.2 min |

At 1 MHz both agree to 0.01 pA. The gap at 868 MHz shrinks with reltol, so it is what the solver's tolerance leaves of the displacement current: about 0.5 pA, or 1.4% of the signal, in the settings used. The bench therefore resolves about 0.5 pA. A version with a single detector and bench switches to change its path failed with "timestep too small" at 7.5 ps at both tolerances tried, so the bench keeps two copies.

## Second operating point of the bias cell

In the first known-answer run (run A moved to 1 MHz from 50 Ohm, so both copies were identical) the ratio came out as 101. Copy A's bias cell had settled with its start-up branch on (START at 0.46 V) and about 2.4 times the current, and X was held there. The two copies of the same circuit had found different DC solutions. The benches now set .nodeset on VBP and VBN near the wanted state, and rf868.sp stops with an error if the two copies rest at X more than 1 mV apart.

## Known answers

tests/test_rf868.py runs the bench itself at tt with the overrides in tests/cases/rf868_*.spice (plain ngspice, schematic):

| case | expected | measured |
|---|---|---|
| run A at 1 MHz from 50 Ohm, 5 mV | 1 | 0.999999 |
| run A at 1 MHz from 50 Ohm, 10 mV | 4 (4.02 for an exponential) | 4.0228 |
| no carrier | fails | fails |

## Cell includes in the transistor tests

Once rf868.sp included the bias cell's netlist itself, for the configuration in which only the detector is a cell, the known-answer runs in tests/test_rf868.py stopped with "Could not find include file", because they run the deck from a folder of their own and include the cells by absolute path. The tests now drop the deck's own `.include build/xschem/` lines, as signoff does when it supplies the cells.
