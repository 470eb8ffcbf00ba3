# Delay bench: INP at a common mode the part never sees

## What was seen

The delay bench held INP at 0.3 V from an ideal source. In the IP, INP is the detector's VREF, which sits at 0.137 V at fast, 0.205 V at tt and 0.255 V at slow. The pair's tail, its cascodes and the ladder in its tail therefore ran at operating points that no other bench shares.

## Fix

INP is now the VREF of a detector with its bias block and C_ext (board_cext), as in the offset and trim benches. INN's threshold ramp (4 mV to 18 mV below VREF and back at 2 mV/ms) and its steps are taken from VREF by a behavioural source, and the crossings are read against a node at VREF plus the threshold. The delay's definition is unchanged.

## Result

Runs of `signoff sim signoff/arcwake.toml delay --schematic` at commit 5162888, every block schematic, because the detector's layout had no VBPC and VBNC labels and could not be extracted:

| corner | VREF (V) | vth_mv | t_rise_us | t_fall_us | t_delay_us |
|---|---|---|---|---|---|
| tt | 0.205 | -9.78 | 142.6 | 92.7 | 142.6 |
| slow | 0.255 | -8.36 | 152.7 | 103.7 | 152.7 |
| fast | 0.137 | -13.19 | 124.6 | 79.6 | 124.6 |

The comparator_delay row (at most 150 us) is missed at slow. A copy of the deck at slow with INP on an ideal source gave a rising delay of 148.1 us at 0.3 V, 152.7 us at 0.255 V and 160.7 us at 0.2 V, so the lower common mode costs about 5 us. The former cells gave 132.6 us at slow and 0.3 V (CI run of commit 8b06437, extracted pair), so the cells of commit fb25f2d account for most of the rest. On the rising edge at slow LN reaches balance 40 us after INN crosses the threshold, and X then takes about 110 us to slew from VDD down to the starved stage's threshold while LN stands only about 20 mV above balance. The row stays unmet until the comparator stage is changed.
