# Unknown outputs in Icarus

The first reset test counted an unknown output at every check, with SEL and DOUT printed as known. Icarus 13's $isunknown gave 1 for a concatenation of known values in one call and 0 in another. The model had the same call on SEL.

Fix: both use the XOR reduction, which is x whenever any bit is x or z, compared with === 1'bx. The reset test then counted no unknown output on the RTL or the synthesised gates.
