# Detector layout: two traps in the kit's device generators

## Units of the drawing script

The first build of layout/arcwake_detector.tcl printed "Mcon width must be at least 0.17um" over and over, and every device came out 200 times too small (M1's bounding box was reported as 0.0079 by 0.054 um instead of 1.58 by 10.88 um). The script had switched Magic to `units microns` before it called `magic::gencell_makecell`.

`magic::gencell` sets internal units around the kit's draw routine, but `magic::gencell_makecell` does not, and the kit's routines read box sizes as internal units. The script now makes every device cell first and switches to microns afterwards.

## Size limit of the MIM generator

The schematic's RF bypass was one cap_mim_m3_1 of 34 x 34 um. The kit's generator stops at 30 um a side (wmax and lmax in sky130A.tcl). Asked for 34 x 34 through `magic::gencell`, it printed "Capacitor width must be <= 30.0" and drew 30 x 30 um (checked in a scratch Magic run), a size that no longer matches the schematic. Neither DRC deck has a maximum MIM size, so only the generator refuses it.

The bypass is now four 17 x 17 um MIMs in parallel, in the schematic (CBYP1 to CBYP4) and in the layout (a 2 x 2 array on one shared m3 bottom plate). The area is unchanged at 1156 um^2. The perimeter doubles, which adds a little capacitance. The values below come from a plain ngspice AC run of the kit's model alone at 1 MHz, with no layout.

| corner library | one 34 x 34 | four 17 x 17 |
|---|---|---|
| tt | 2.332 pF | 2.353 pF |
| ll (low resistors and capacitors) | 2.064 pF | 2.071 pF |

The bypass stays above the 2 pF that the 868 MHz ratio needs, even with low capacitors.
