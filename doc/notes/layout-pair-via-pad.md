# Layout pair: vias on the source/drain columns

## What was seen

The first build of layout/arcwake_comp_pair.tcl gave 96 errors in Magic's full rules, all "Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)". They sat at the corners of the vias that join the source and drain columns to the TAIL, DP and DN straps.

## Cause

The kit's pfet_01v8 generator draws each source/drain column in m1 0.23 um wide, while a via1 with its m1 surround is 0.26 um wide. The column runs on past the via along its length, but at the via's top and bottom edges the m1 above and below is narrower than the via, so the via's corners have no m1 beyond them.

## Fix

Each via on a column now gets its own m1 pad, 0.26 um wide and 0.06 um longer than the via at each end. With the pad, Magic's full rules and the kit's KLayout deck both report no errors (`signoff run signoff/arcwake_comp_pair.toml --only drawn`).
