# Startup bench: watching DOUT

Besides the bias lines, the startup bench (benches/startup.sp) records the supply, DOUT, OUTAMP - VREF, VREF and WN - WP in each of its four cases. benches/dout_watch.py prints the last DOUT edge after the supply reaches its final value, zero where none follows that instant:

| case | figure | row |
|---|---|---|
| 100 us ramp from zero | t_dout_ms | dout_startup |
| dip to 0.3 V for 1 ms, from the settled state | t_dout_dip_ms | dout_dip |
| 20 ms ramp from zero | t_dout_long_ramp_ms | dout_ramp_20ms |
| 1 us ramp from zero | t_dout_short_ramp_ms | dout_ramp_1us |

Each row is held to 5000 ms, the detector's start-up limit. An edge is a crossing of half the supply, entered past 30% and 70% of it. The figures are printed in ms against a limit in thousands, so the bench lists them in as_printed.

## When the last edge is the last

With no carrier DOUT switches only where OUTAMP - VREF crosses the comparator's threshold, some mV below zero. Once the bias lines have settled, the one slow state left is VREF on C_ext, and OUTAMP follows VREF within microseconds. OUTAMP - VREF is then a fixed function of VREF and moves monotonically to its settled value. A case therefore counts only if its record ends, over its final 5 ms, with:

- DOUT low at its rail and no edge,
- OUTAMP - VREF at or above -5 mV, and
- OUTAMP - VREF rising, or falling by no more than 1 mV/s.

A case that starts at the final supply (the dip) must also start with DOUT low and OUTAMP - VREF still. Every case must end with WN - WP within 0.5 mV of the others and of the dip's settled start, because the ladder's res_xhigh_po string can fall into a false state in which DOUT cannot rise. Anything else fails the post script with its reason and prints no figure.

## Tails

After a ramp from zero, C_ext charges through R_fb for 1 to 2.6 s, and after the dip OUTAMP - VREF takes 220 to 250 ms to slow below 1 mV/s. Every case therefore gets a tail. A tail starts from the operating point at the full supply with VREF held at the run's last value, through a behavioural 1 Ohm that lets go within 1 ns, and runs 3 s on steps of up to 5 ms. Its clock starts at the run's end. dout_watch.py checks that DOUT, OUTAMP - VREF, VREF and WN - WP agree where the run ends and the tail starts.

A tail must not simulate the ramp again. In the first circuit (startup bench of commit 3fecf30) a 20 ms ramp on 5 ms steps swung the ladder's string between -3.6 V and +2.1 V and left it in a false state. The ramps on their own fine steps settle within 5 ms of the supply's arrival.

## Operating points

The dip and the tails start from an operating point at the full supply, seeded with benches/nodesets.spice. The ramps start from zero supply, where those nodesets are far from the all-zero solution, and ngspice reaches it by gmin stepping. Some tails also need gmin stepping, because VREF is held far from its settled value. The seam checks above confirm each of those operating points.

Note that `tran ... uic` cannot replace the zero-supply operating point. With uic ngspice takes the nodesets as the initial state, so VBP and VREF start charged at zero supply. In a trial at tt the 20 ms ramp then started its bias only at 19 ms.

## Failures met

- The dip first ran 63 ms after the supply returned, without a tail, which was enough for the first circuit. In the present circuit OUTAMP - VREF ends that run still falling at 55 mV/s towards its settled value, from above. dout_watch.py rejected it as unsettled, so the dip got a tail like the ramps.
- The ladder's WP and WN moved into the comparator, so the bench reads them as xafe.xcomp.wp and xafe.xcomp.wn.

## Results

`signoff sim signoff/arcwake.toml startup --corner X --schematic`, every block schematic:

| figure | tt | slow | fast |
|---|---|---|---|
| t_dout_ms (ms) | 0 | 0 | 0 |
| t_dout_dip_ms (ms) | 4.401 | 8.209 | 0.0366 |
| t_dout_long_ramp_ms (ms) | 0 | 0 | 0 |
| t_dout_short_ramp_ms (ms) | 0 | 0 | 0 |
| t_start_ms (ms) | 2.288 | 3.16 | 1.643 |
| t_dip_ms (ms) | 3.017 | 6.445 | 1.554 |
| t_long_ramp_ms (ms) | 0 | 0.4995 | 0 |
| t_short_ramp_ms (ms) | 2.195 | 3.063 | 1.55 |

t_dip_ms misses the 5 ms of the startup_dip row at slow (detector-dip-false-wakeup.md).
