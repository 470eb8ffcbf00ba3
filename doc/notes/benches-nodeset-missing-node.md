# Benches: nodesets for a deck without every block

The bias bench holds the bias block alone, and the rf868 bench holds it with the detector. Both first included benches/nodesets_blocks.spice, which also names the comparator's nodes and OUTAMP. ngspice stopped both runs with ".nodeset syntax error" before any analysis.

## Cause

ngspice skips a .nodeset entry on a node that the circuit does not have, with a warning, only when the value follows the equals sign directly. The generated entries are quadratics in vdd, and once ngspice has substituted them a blank follows the equals sign. An entry on a missing node then breaks the whole line.

## Fix

benches/nodesets.py also writes benches/nodesets_bias.spice, which holds the bias block's inner nodes and its four lines (VBP, VBN, VBPC and VBNC) under the instance name xbias. The bias and rf868 benches include that file. A deck must include only a nodeset file whose nodes it has all of.
