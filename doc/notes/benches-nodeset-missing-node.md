# Benches: nodesets for a deck without every block

The bias bench holds the bias block alone, and the rf868 bench holds it with the detector. Both first included benches/nodesets_blocks.spice, which also names the comparator's nodes and OUTAMP. ngspice stopped both runs with ".nodeset syntax error" before any analysis.

## Cause

ngspice skips a .nodeset entry on a node that the circuit does not have, with a warning, only when the value follows the equals sign directly. The generated entries are quadratics in vdd, and once ngspice has substituted them a blank follows the equals sign. An entry on a missing node then breaks the whole line.

## Fix

benches/nodesets.py writes one file for each block and its lines, besides the whole circuit's: nodesets_bias.spice (the bias block as xbias, with VBP, VBN, VBPC and VBNC), nodesets_detector.spice (the detector as xdet, with OUTAMP), nodesets_comparator.spice (the comparator as xcomp) and nodesets_copy.spice (the noise bench's board copy). It also drops any node that lies inside a kit device or a subcircuit that the project does not define, and any node that the schematic lacks, such as the joints of R_fb's segments in the extracted detector, so that a deck on the schematic can include the same files. A deck includes only the files whose nodes it has all of: the bias bench the bias file, the rf868 and loop benches the bias and detector files, and the offset, trim and delay benches and the model's threshold run all three block files. tests/test_nodesets.py checks the split.
