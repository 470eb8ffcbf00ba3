# Detector layout: integer division in the drawing script

LVS of the first clean draft reported 9 nets in the layout against 8 in the schematic. X was split in two: the extracted netlist had C_o's top plate on a net of its own, and M1's drain, M2's gate and the I_det drains on the labelled X.

## Cause

The wire procedures took half the width as `$width / 2`. Tcl's expr divides integers as integers, so a wire given a width of 1 came out with zero height and was never written. That wire was the m4 strap from the X trunk to C_o. The same mistake placed the bypass array's top-plate strap at y = 96 instead of 96.5 um, 0.06 um from a bottom-plate contact on m4, which Magic reported as met4.2 and met4.5b.

## Fix

Every halving in the script divides by 2.0. After the change, `signoff run signoff/arcwake_detector.toml --only drawn` reports 25 devices and 7 ports matched in LVS and no DRC violation in either deck.
