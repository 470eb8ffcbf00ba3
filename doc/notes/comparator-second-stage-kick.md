# Comparator: second-stage load kicking VBP

## What was seen

With the detector's noise at the generator, the packet bench at the fast corner received every bit but gave 10 DOUT edges beyond the packet's own: DOUT fell back 80 to 250 us into a '1' and rose again. The same bench with the noise source at zero still gave one such glitch, in bit 8. OUTAMP against VREF reached -13 mV about 100 us into each '1', came back to about -10.8 mV at 200 us, right at the fast corner's 10.3 mV threshold, and only then fell on towards its final -21 mV.

## Cause

Every DOUT rise was preceded by a 0.4 mV fall of VBP. At rest X sits at VDD, so MGS1-MGS3 (three unit sources on VBP) are in triode with their whole channel charge on the gate side. When X falls they saturate, and that charge moves onto VBP. A 0.4 mV step on VBP raises I_det by about 1%, and with R_o near 0.7 GOhm that lifts X, and OUTAMP behind it, by several mV for a few hundred us. The comparator thus pushed its own input back towards the threshold on every rising edge. A run with the MGS gates on a buffered copy of VBP showed no kick and OUTAMP falling cleanly to -21 mV; the same copy on the tail sources changed nothing.

## Fix

MGS1-MGS3 now take their gate from VBPS, a local line made by one unit diode (MGD) on one unit sink on VBN (MGK). Their kick stays on VBPS, which recovers in tens of us and moves only the second stage's own current. The branch costs 0.5 nA. At the fast corner OUTAMP then falls monotonically to -21 mV in the packet (`signoff sim`, fast, schematic), and the noisy packet gives no extra edge.
