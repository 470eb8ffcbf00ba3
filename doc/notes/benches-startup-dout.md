# Startup bench: watching DOUT

The startup bench (benches/startup.sp) writes, for each of its four cases, the supply, DOUT, OUTAMP - VREF, VREF and WN - WP, and benches/dout_watch.py prints the last DOUT edge after the supply reaches its final value: t_dout_ms (100 us ramp), t_dout_dip_ms, t_dout_long_ramp_ms and t_dout_short_ramp_ms, zero where no edge follows that instant. An edge is a crossing of half the supply, entered past 30% and 70% of it.

## When the last edge is the last

With no carrier DOUT switches only where OUTAMP - VREF crosses the threshold, 8 to 10 mV below zero at the reset code. Once the bias lines have settled, the one slow state left is VREF on C_ext. OUTAMP follows VREF within microseconds (output pole above 1 kHz against R_fb C_ext near 2.4 s), so OUTAMP - VREF is a fixed function of VREF and moves monotonically towards its settled value, about +1 mV (C_ext's leakage through R_fb). Every run seen bears this out, with no overshoot at any corner. A case therefore counts only if its record ends, over its final 5 ms, with:

- DOUT low at its rail, with no edge (5 ms is 30 times the comparator's slowest switching time),
- OUTAMP - VREF at or above -5 mV, 3.2 mV above the slow corner's 8.2 mV threshold (three offset sigmas), and
- OUTAMP - VREF rising, or falling by no more than 1 mV/s. Rising means the settled value lies higher still. A fall of at most 1 mV/s means the loop has settled, because it leaves at most 1 mV/s times the closed-loop time constant (under 50 ms), 0.05 mV, to come.

The dip starts from the operating point (settled, C_ext charged), so it must also start with DOUT low and OUTAMP - VREF still. All cases must end with WN - WP within 0.5 mV of each other and of the dip's settled start. Anything else fails the post script with its reason and prints no figure.

## Run lengths

- Dip: 63 ms after the supply returns, on 20 us steps. OUTAMP - VREF is back above -5 mV at 35 to 47 ms (notes/detector-dip-false-wakeup.md). Edges at 20 us steps lie within 0.5 ms of runs at 2 us and 5 us. The dip's bias-line figure t_dip_ms reads 0.8 to 1.8% lower than from the same start on 5 us steps (1.756 against 1.781 ms at tt).
- Ramps: after 10 ms OUTAMP is still 0.6 to 0.73 V above VREF and falling at about 0.3 V/s, because C_ext charges for 0.4 to 1.9 s. Each ramp case therefore gets a tail. The tail starts from the operating point at the full supply with VREF held, through a behavioural 1 Ohm that lets go within 1 ns, at the run's last VREF, and runs 3 s on steps of up to 5 ms. dout_watch.py checks that DOUT, OUTAMP - VREF, VREF and WN - WP agree where the run ends and the tail starts (they agree within 1 uV). The end condition holds from about 1.9 s at slow. The 5 ms steps follow a run on 1 ms steps within 0.14 mV.

A tail that simulates the ramp again on long steps does not work. Through a 20 ms ramp on 5 ms steps, WN - WP swung between -3.6 V and +2.1 V and ended at 264 mV at slow. On 5 us steps at slow, the dip left WN at 1.92 V with VDD at 1.1 V and DOUT unable to rise. Both are false states of the kit's behavioural res_xhigh_po string (kit notes). The ramps on their own fine steps pass through WN - WP of several hundred mV while WP's tree is unpowered and settle within 5 ms of the supply's arrival, before any DOUT edge.

## Post command

The bench's post in signoff/arcwake.toml runs dout_watch.py after settling.py:

```
post = "python3 benches/settling.py startup.txt t_start_ms --names i_vbp_na i_vbn_na vsg_vbp vgs_vbn --relative 0.05 --unit ms --case startup_dip.txt t_dip_ms --case startup_long_ramp.txt t_long_ramp_ms --case startup_short_ramp.txt t_short_ramp_ms && python3 benches/dout_watch.py --hold 5e-3 --quiet-above-mv -5 --fall-rate 1e-3 --taps-band-mv 0.5 --unit ms --case t_dout_ms startup_dout.txt startup_dout_tail.txt --case t_dout_dip_ms startup_dout_dip.txt --case t_dout_long_ramp_ms startup_dout_long_ramp.txt startup_dout_long_ramp_tail.txt --case t_dout_short_ramp_ms startup_dout_short_ramp.txt startup_dout_short_ramp_tail.txt"
```

Besides each figure it prints _origin, _edges (after the origin), _tail_edges, _ovr_min_mv (lowest OUTAMP - VREF after the origin), _ovr_end_mv, _taps_end_mv and _end (the record's end after the origin).

## Other changes to the bench

- The dip used to start 6 ms after a 100 us ramp, with C_ext still near 1.5 mV against its settled 0.14 to 0.26 V. DOUT could not show the false wake-up from that state. The supply now starts at its final value (start = 1), and the deck carries the same .nodeset lines for the start-up latch and the ladder as the other decks that start from an operating point.
- The dip moves out to 10 s for the ramps, beyond the tails.
- With the .nodeset lines present, the ramps' bias-line figures move by one record step at most (1.779 to 1.782 ms for t_short_ramp_ms at tt). The rest are unchanged at all three corners.

## Cost

The bench simulates 23.5k time points a corner against about 21.6k before, plus four operating points (the dip's and the tails'). The three tails take 2.1 to 4.7 s of analysis time each, and the dip takes what it did (10.7 to 14.4 s at fast). `signoff sim` CPU time a corner, measured on a shared machine whose own timing varied by 15%, was 1.0 to 1.4 min before and 1.3 to 1.7 min after. Runs of the old and new bench side by side gave tt 82.0 against 82.0 s, slow 84.4 against 97.4 s and fast 78.3 against 93.8 s.
