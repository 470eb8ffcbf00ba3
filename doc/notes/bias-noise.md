# Bias noise through VBP

The reference's noise reaches the detector through the eight unit sources of I_det on VBP. Its share of the detector's noise budget is 12 uV rms at M1's gate, at the fast corner, over 1 Hz to 10 kHz through the detector's output pole near 2 kHz. Without a filter the bias block gives three times that. A 12 pF MIM from VBP to VDD (C1-C4) brings it to 22 uV, which is still almost twice the share.

## How it is measured

benches/bias.sp runs .noise on the bias block with all its consumers' unit loads. The output is the noise current of the eight I_det units, with their drain held at 0.5 V. The density is weighted by 1/(1 + (f/2 kHz)^2), integrated from 1 Hz to 10 kHz and divided by g_m1 = 4 nA/(n V_T) with n = 1.3. A second .noise run with VBP shorted to the loads' supply at AC gives the loads' own noise, and vn_ref_uv is what remains. The resistor's body noise is added by the bench (see bias-resistor.md).

## Before and after

Fast corner, from `signoff sim signoff/arcwake.toml bias --corner fast` (schematic) for the final cell and from plain ngspice runs of the same schematic with the MIMs changed. Start-up is at the slow corner.

| VBP filter | vn_ref_uv | t_start_ms (slow) |
|---|---|---|
| none | 38.9 | 0.32 |
| 12 pF on VBN to VSS, none on VBP | 32.8 | 0.73 |
| 12 pF on VBP to VDD (chosen) | 22.4 | 1.48 |
| 15 pF on VBP to VDD | 20.8 | 1.78 |
| 30 pF on VBP to VDD | 16.5 | 3.2, still drifting 0.2% in the last millisecond of 8 |

For comparison, the eight I_det units' own noise is 14.7 uV from the kit's model and 21.1 uV from 2qI at the same current (5.5 nA).

Contributions with no filter and with the chosen 12 pF, from plain ngspice runs of the same bench with per-device noise summaries (fast, same scale):

| source | none | 12 pF |
|---|---|---|
| MP1A-D, channel | 22.9 | 12.6 |
| R1-R3, body | 20.3 | 11.2 |
| MN2A-AF, channel | 15.7 | 7.9 |
| MN1A-D, channel | 13.1 | 7.4 |
| MP1A-D, flicker | 8.5 | 7.7 |
| MP2A-D, channel | 7.1 | 4.0 |
| MN1A-D, flicker | 5.0 | 4.3 |

A capacitor on VBN helps little, because the largest sources (MP1A-D, the resistor and MN2A-AF) feed VBP directly. The flicker noise of the diodes is hardly touched by the filter and sets a floor near 9 uV, so no practical capacitor meets 12 uV.

## The case against the budget

A design-review case claimed that the reference gives two to three times its 12 uV, mostly the shot noise of the 2 nA VBP diode doubled by the mirror into I_det, raised 1.48 times by the core's positive feedback, and proposed about 15 pF from VBP to VDD.

The simulation bears out the main claim and the mechanism:
- Unfiltered, the reference gives 38.9 uV, 3.2 times the share (2.4 times if g_m1 is taken at I_det's actual 5.5 nA at the fast corner).
- MP1A-D is the largest single source, at 22.9 uV against 20.1 uV for a plain mirror of twice the I_det units' own noise. The loop raises it 1.14 times in this core, not 1.48.
- 15 pF gives 20.8 uV, not 12 uV. Flicker noise and the remaining white noise keep it well above the share.

We chose 12 pF (four 38.5 um square MIMs), which keeps start-up at 1.48 ms at the slow corner. The reference's share should be rebudgeted near 22 uV. With the budget's other shares (22 uV shot noise of M1 and I_det, 12 uV flicker, 6 uV follower and comparator) this gives about 34 uV at M1's gate instead of 30 uV. The sensitivity estimate scales as the square root, so the 5 mV target becomes about 5.3 mV, still under the 6 mV limit.

## Earlier core

The first core had the K = 8 pair on the PMOS side, with an NMOS mirror feeding the VBP diode. Its reference noise at the fast corner was 65 uV without the resistor's body noise, against 34 uV for the final core (NMOS pair, the VBP diode fed by the degenerated branch). That core was dropped for this reason.

## The kit's noise model in weak inversion

In power, a single unit at 0.5 nA gives 0.39 (tt) to 0.46 (fast) of 2qI with pfet_01v8 and about 1.56 times 2qI with nfet_01v8 (tnoimod = 1 in the model cards). Every noise figure from .noise in this project carries that error, so the I_det units' own noise reads 30 to 40% low in amplitude and the NMOS core devices read high.
