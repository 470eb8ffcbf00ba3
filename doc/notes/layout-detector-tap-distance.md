# Detector layout: n-tap too far from the I_det units

Magic's full rules gave ten LU.3 errors ("P-diff distance to N-tap must be < 15.0um") on the first draft, one at the upper end of each I_det unit and dummy.

## Cause

Each unit is W 1, L 16, drawn with its gate running vertically, so its p-diffusion is about 16.6 um tall. The row had a single n-tap strip under it, and the far ends of the diffusion sat 17.5 um from that strip.

## Fix

Both unit rows now have a tap strip above as well as below. The dummies at the two ends of a row are covered in m1 from one strip to the other, which joins the upper strip to the rail without a further wire. The n-well was extended over the upper strip. No diffusion point is now more than about 9.5 um from a tap, and Magic's full rules and the kit's KLayout deck report no error.
