# Feedback resistor noise

R_fb is four res_xhigh_po instances of 1770 um at W = 0.35 (52.2 MOhm at tt). In the first .noise runs of the detector the whole string gave 0.001 uV at M1's gate, where its thermal noise should give about 0.3 uV.

## Cause

The body of res_xhigh_po is a behavioural element whose value depends on its own voltage, so ngspice gives it no noise. Only the two head resistors of each instance (about 110 Ohm each) appear among the noise contributions. This was checked by listing the contributions of XRFB1-XRFB4 in a .noise run.

## Fix

benches/noise.sp measures R_fb from the shift of OUTAMP against VREF under a 100 pA test current into VREF, then sets a linear resistor of that value, shorted by a 0 V source, whose noise current a CCCS puts across R_fb. The kit's own contribution was printed beside it (vn_rfb_kit_uv) until the detector was drawn. The extracted netlist renumbers the detector's devices and splits R_fb into 32 segments, so the bench no longer names any detector device and that check is gone.

The bias block's R1-R3 have the same problem and are treated the same way in benches/noise.sp, at the value that the bias cell's own bench uses. That copy follows the bias cell's drawn size and must change with it.

## Effect

R_fb sits outside the band that matters. Its current noise flows into C_ext and into the follower's output resistance, so it gives 0.26 uV at M1's gate at tt against 26 uV in all. The bias resistor matters far more, because its noise reaches I_det through VBP.
