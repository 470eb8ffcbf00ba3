# Comparator: current-starved stage stuck at the fast corner

## What was seen

At ff, 1.3 V, 70 C the starved output stage held its output at 0.99 V after its input X had risen to 1.27 V, so DOUT never fell. At tt and ss the same stage switched. This was a one-off deck outside the project, with min-length input devices (W 0.42, L 0.15) and the bias replaced by diode-connected units fed with 0.5 nA.

## Cause

With X only 30 mV below VDD, the input PMOS MOI still leaked more than the 0.5 nA of the unit sink at ff and 70 C. The second stage cannot pull X closer to VDD, because its three unit sources are then in triode and MG still conducts a little.

## Fix

MOI and MNI are W 0.42, L 4. At X within 30 mV of a rail they now conduct far less than a unit current at every corner, and their gates add under 2 fF to X.
