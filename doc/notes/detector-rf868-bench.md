# Measuring the 868 MHz rectified current

The rectified current of M1 for 5 mV at the pin is about 32 pA on 4 nA of bias. At 868 MHz the pin also couples about 1 uA peak of displacement current into X through M1. benches/rf868.sp holds X at its operating point with a source and takes the mean of that source's current over a window of whole carrier cycles (0.3 us to 1.3 us). One detector with its bias cell serves both runs, each a transient of its own: run A at 868 MHz through the matching network, run B at 1 MHz straight from 50 Ohm. Between the runs the control block swaps the path to the pin (1 mOhm joins a path, 1e15 Ohm leaves it off) and frees X for the new run's operating point. benches/rf868.py forms the ratio.

Both runs thus share the devices, the bias cell, any mismatch sample and the window. The run is voided unless both rest at the same X (within 1 mV) and the same reference current (within 0.1%).

## Step per run

Each transient steps at 1/80 of its own carrier's period, so run B costs little. The first bench put two copies of the detector and its bias in one transient, which ran at the 868 MHz step throughout. At tt on the present cells, schematic, the two benches agree within 0.02% on both currents:

| bench | rect_a_pa | rect_b_pa | rect_ratio | CPU time |
|---|---|---|---|---|
| two copies in one transient | 32.487 | 32.391 | 1.0030 | 2.45 min |
| one detector, a transient per run | 32.486 | 32.395 | 1.0028 | 1.17 min |

Both figures come from `signoff sim ... rf868 --corner tt --schematic`, the first with the two-copy deck on the present cells and both taking the mean as described below. A single detector switched during one transient had failed with "timestep too small" at 7.5 ps. The path is now switched only between transients, never during one.

## Mean over the window

The mean is the integral of the hold current over the window (meas integ) divided by the window's length. ngspice's meas avg starts at the first sample at or after its start time without interpolating, and divides by the span that it covered. The window's start is a breakpoint, but its sample lands a rounding error before 0.3 us (5e-23 s in the slow run), so avg drops the first step. At 868 MHz that step carries part of a 1 uA displacement current, which does not cancel over the shortened window. avg read run A's rectified current 1.4% high at tt and 1.5% at slow, and left run B unchanged (runs of the bench with both measures, schematic). meas integ interpolates at both ends of the window.

The first circuit's rect_ratio of 1.017 in the README was taken with avg and carries this error.

## Pin amplitude short at 868 MHz

The generator is set from an AC run so that the pin gets 5 mV, but the transient gave 2.2% less at 40 steps per cycle (reltol 1e-5), 0.7% less at reltol 1e-6 and 0.2% less at 160 steps per cycle. The same shortfall appeared with the network driving a plain RC, so it is the trapezoidal rule's frequency warping moving the network's resonance (loaded Q near 5), not the detector. The bench runs 80 steps per cycle (0.5% short) and records the pin's RMS over the window, and rf868.py scales each run's current by (set amplitude / measured amplitude)^2.

## Residual displacement current

On the first circuit's schematic the hold current was checked against M1's own drain current (@m...[id], which an extracted netlist does not have). Means over the window of the 868 MHz run at tt, from plain ngspice runs of the two-copy bench with M1's current saved as well:

| settings | M1 drain (pA) | hold source (pA) | runtime |
|---|---|---|---|
| reltol 1e-5, 40 steps per cycle | 31.67 | 32.31 | 2.8 min |
| reltol 1e-5, 80 steps per cycle (used) | 32.41 | 32.86 | 4.0 min |
| reltol 1e-6, 40 steps per cycle | 32.42 | 32.55 | 6.2 min |

At 1 MHz both agreed to 0.01 pA. The gap at 868 MHz shrinks with reltol, so it is what the solver's tolerance leaves of the displacement current, about 0.5 pA or 1.4% of the signal in the settings used. Those means were taken with avg.

## Second operating point of the bias cell

In the first known-answer run of the two-copy bench (both copies at 1 MHz from 50 Ohm) the ratio came out as 101. Copy A's bias cell had settled with its start-up branch on (START at 0.46 V) and about 2.4 times the current, and X was held there. The bench now seeds the bias cell with benches/nodesets_bias.spice, the settled nodes of the bias block, and checks that both runs rest at the same reference current.

## Known answers

tests/test_rf868.py runs the bench itself at tt with the overrides in tests/cases/rf868_*.spice (plain ngspice, schematic), and drops the deck's own `.include build/xschem/` lines, as signoff does when it supplies the cells:

| case | expected |
|---|---|
| run A at 1 MHz from 50 Ohm, 5 mV | 1 |
| run A at 1 MHz from 50 Ohm, 10 mV | 4 (4.02 for an exponential) |
| no carrier | fails |
