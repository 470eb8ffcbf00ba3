# Bench part port named GND

board_cext first named its second port GND. ngspice takes any node called GND as ground, so whatever a deck tied to that port was shorted to ground without a warning. One loop run of the detector came out flat for this reason.

Fix: the port is VSS, like every other bench part.
