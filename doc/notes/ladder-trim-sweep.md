# Ladder: DC sweep of the trim bench

## What was seen

A first trim bench found the trip point of each code from a DC sweep of INN. At tt every sweep point went through dynamic gmin stepping, and after five minutes fewer than one code in 32 was done.

## Cause

The operating point of the whole comparator with the bias, the ladder's res_xhigh_po string and the output latch does not follow a DC sweep from one point to the next, so each point started over.

## Fix

The trim bench is one transient of 144 ms. A 1 kOhm driver per select line (board_sel_bit in benches/board.spice) counts through the 32 codes, one per 4.5 ms, and INN ramps through the expected threshold in each period. A run takes under two minutes per corner.
