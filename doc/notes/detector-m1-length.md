# M1 length and g_m1 R_o

The first M1 was sized for flicker noise alone, at W = 20 um and L = 4 um. With the loop closed its g_m1 R_o was 160 at tt, four times the 40 that the plan assumes, and the step at OUTAMP for 5 mV would have been about 33 mV.

## Cause

R_o at X is M1's output resistance in parallel with the eight I_det units. The units give about 12 GOhm (V_A near 48 V for pfet_01v8 at L = 16), so M1 alone sets R_o. For nfet_01v8_lvt at 4 nA the intrinsic gain g_m r_o is 65 to 70 for L of 0.5 um, about 85 for 1 um and 170 or more from 4 um up. Even the shortest practical device is above 40, so g_m1 R_o cannot be trimmed down to the plan's figure by L alone.

A large g_m1 R_o does not help the sensitivity estimate, which depends on the input-referred noise only. It does hurt in two places:
- A larger step takes longer to recross the comparator threshold after a 1-to-0 edge (the output pole's time constant times ln(step / threshold)).
- The loop's high-pass corner g_m1 R_o A_fol / (2 pi R* C_ext) rises, so a run of equal bits droops faster.

## Fix

L = 1 um. g_m1 R_o is 79 at tt, 84 at slow and 71 at fast (loop bench, schematic), and the step at OUTAMP for 5 mV is near 16 mV at tt. W stays at 20 um. Its flicker noise is 3.6 to 4.0 uV at M1's gate, far below its 12 uV share, and it keeps VREF low for the comparator's tail.

| M1 W/L (um) | g_m1 R_o tt | slow | fast | v_M estimate fast (mV) |
|---|---|---|---|---|
| 40/0.25 | 46 | 55 | 35 | 4.96 |
| 20/0.5 | 64 | 71 | 54 | 4.87 |
| 20/0.7 | 73 | 78 | 64 | 4.73 |
| 20/1 | 79 | 83 | 71 | 4.65 |
| 20/2 | 97 | 101 | 90 | 4.52 |

These come from plain ngspice runs of the detector with a stand-in bias (diodes fed by an ideal current that follows T/R) and an ideal C_o set for about 1.1 kHz at the slow corner. Below 1 um M1 also leaves weak inversion's ideal law: its source transconductance falls to 1/(1.13 V_T) per ampere at L = 0.5 um, against 1/(1.08 V_T) at 1 um and 1/(1.03 V_T) at 2 um, and the rectified current falls with its square.
