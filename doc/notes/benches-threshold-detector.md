# Model threshold run: nodesets without a detector

## What was seen

The model's threshold run held INP on an ideal source at the loop run's VREF and had no detector. With the generated block nodesets included, ngspice warned of nodesets on the detector's nodes (OUTAMP, xdet.x and others) and then stopped with a .nodeset syntax error on the first line that held one of them.

## Cause

The block nodesets name the nodes of xbias, xdet and xcomp together. ngspice only warned of the missing nodes later in a line, but stopped at the line that begins with OUTAMP.

## Fix

The run now holds a detector with its bias block and C_ext, and INP is that detector's VREF, as in the offset, trim and delay benches. INN's ramps and steps are taken from VREF, and the trip points are read against it at each trip time. benches/model.py resolves the includes of the model's own decks from the project root, as it already did for the bench decks it borrows.

## Result

The threshold deck alone, written and run by benches/model.py's run_deck from a command bench outside the project's configurations, at commit cfc6856 with every block schematic:

| corner | trip0_mv | trip16_mv | trip31_mv | t_rise_us | t_fall_us |
|---|---|---|---|---|---|
| tt | -18.55 | -9.88 | -2.00 | 51.2 | 43.9 |
| slow | -15.79 | -8.48 | -1.80 | 71.2 | 51.1 |
| fast | -25.32 | -13.28 | -3.06 | 36.2 | 40.1 |

The whole model bench was not run, because its loop and step runs still use the former ports.
