# Comparator: DOUT drive at the stated load

## The case

DOUT came straight from the current-starved stage, which sources or sinks 0.5 nA (about 0.39 nA at the slow corner). The benches loaded it with one inv_1, a few femtofarads, and no maximum load was stated. A wake-up controller reached through 0.4 pF of wire and gates would take about 0.4 pF x 0.55 V / 0.39 nA = 0.56 ms to reach mid-supply, on top of the detector's own falling edge, and a sample at 0.75 ms of the bit could read the wrong value.

## Check

We ran the delay case of benches/delay.sp in plain ngspice (tt and ss models with nominal resistors and capacitors) on a copy of arcwake_comp_stage with MOB, MNB, MBP, MBN, MDP and MDN removed, so that the starved node Y was DOUT, into board_dout (one inv_1 and 0.4 pF). All figures below are from the schematic.

| stage on DOUT | corner | t_rise_us | t_fall_us |
|---|---|---|---|
| starved stage alone | tt | 561 | 530 |
| starved stage alone | ss | 597 | 558 |
| with the buffer | tt | 93 | 84 |
| with the buffer | ss | 104 | 84 |

The claim holds. The starved stage alone needs over half a millisecond from the threshold crossing to mid-supply at that load, nearly four times the 150 us allowed.

## Fix

A buffer inside the IP follows the starved stage, and its current is part of the comparator's budget.

- MBP/MBN (W 0.42, L 1) invert Y to Z. Once Z has switched, MOB and MNB short the unit source or sink of the starved stage, so Y snaps through the threshold of MBP/MBN in nanoseconds instead of slewing at 0.5 nA. This limits their crowbar to the last few tens of millivolts of Y's slow approach.
- MDP/MDN (W 1 and 0.5, L 0.5) drive DOUT. A first driver of L 0.15 and W 2 leaked 13 nA at the fast corner with DOUT low. At L 0.5 the whole buffer leaks 1 to 3 pA at tt, ss and ff in either state (transients of the comparator with its bias and ladder that read the device currents, ss and ff with nominal resistors).

The stated maximum DOUT load is board_dout, one inv_1 and 0.4 pF. The delay, offset and trim benches use it, as do the whole-circuit benches that load DOUT with board_dout.

## Result

benches/delay.sp prints the supply charge within 3 us of each DOUT edge from a charge meter on VDD. The rising edge includes the charge of the load (0.44 to 0.52 pC).

| corner | t_rise_us | t_fall_us | q_rise_pc | q_fall_pc |
|---|---|---|---|---|
| tt | 92.6 | 84.0 | 0.51 | 0.019 |
| slow | 119.7 | 92.9 | 0.47 | 0.011 |
| fast | 80.7 | 82.3 | 0.57 | 0.085 |

At a 1 kbit/s 1-0 pattern this adds well under 1 nA on average while a packet is received, and nothing when idle.
