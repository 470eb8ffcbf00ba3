# Detector: false wake-up after a supply dip

## What was seen

The startup bench now watches DOUT (benches/dout_watch.py). After a dip of the supply from the settled state to 0.3 V for 1 ms, with no carrier, DOUT goes high and stays high for about 20 ms at every corner:

| corner | DOUT high, after the supply returns | OUTAMP - VREF, lowest after the bias restarts | VREF raised by | OUTAMP - VREF back above -3 mV |
|---|---|---|---|---|
| tt | 3.6 to 22.8 ms | -13.5 mV at 5.5 ms | 0.28 mV | 62 ms |
| slow | 5.0 to 25.8 ms, and a 2 us pulse at 84 us | -12.3 mV at 7.4 ms | 0.24 mV | 67 ms |
| fast | 3.1 to 10.4 ms | -12.6 mV at 3.5 ms | 0.29 mV | 50 ms |

The reset thresholds are 8.8, 8.2 and 10.3 mV below VREF at tt, slow and fast. The figures come from `signoff sim signoff/arcwake.toml startup --corner X`, with the detector and the input pair extracted and the other blocks schematic. The "back above -3 mV" column comes from the same dip run on to 100 ms (the bench stops at 63 ms).

After a ramp from zero (100 us, 20 ms or 1 us) no DOUT edge follows the supply's arrival at any corner. OUTAMP starts about 0.6 to 0.75 V above VREF, because VREF starts at zero with M1 off, and it falls onto VREF without overshoot as C_ext charges (0.4 s at fast, 1.9 s at slow). While the supply is still ramping DOUT can follow it high for a while: from 12.2 to 14.4 ms (VDD 0.73 to 0.86 V) in the 20 ms ramp at tt, and for 14 us at 1.05 to 1.22 V at the end of the 100 us ramp at fast.

## Cause

The start-up injector sends 20 to 60 times the normal current into the bias lines while the core restarts (notes/bias-startup.md). I_det follows at once, and M1, whose gate C_ext holds at the settled VREF, cannot carry it. X goes to VDD and OUTAMP follows it, peaking 0.35 to 0.7 V above VREF and staying more than 0.1 V above it for 1.2 to 2.4 ms. Through R_fb that pumps 11 to 14 pC into C_ext, which raises VREF by 0.24 to 0.29 mV. Once the bias has relaxed, the loop turns that error into an OUTAMP - VREF of -(1 + A) times it, with 1 + A from 49 to 55, so OUTAMP sits 12 to 13.5 mV below VREF, past the threshold. It decays with the loop's closed-loop time constant, R_fb C_ext / (1 + A), 41 to 48 ms, so DOUT stays high for about 20 ms.

Without noise DOUT is quiet after the last edge in the table. With the detector's noise (1.2 to 1.35 mV rms at OUTAMP against VREF, weighted by the comparator's response, doc/false-wakeups.md), Rice's formula with the noise bench's figures gives 9 to 14 more DOUT rises after that edge. The expected rate falls below 0.01 per second only at 45 ms (fast), 66 ms (tt) and 75 ms (slow) after the supply returns.

## Fix

None yet, and none in this change, which only measures. The circuit is being changed in parallel, so these figures are provisional. Possible fixes, none simulated:
- Keep I_det (or the follower) from following the injector: the pumped charge is the product of OUTAMP's overshoot and its length. Under about 0.15 mV of VREF error (8.2 mV over 1 + A) DOUT would not rise without noise. To keep the noisy rate low as well, the error must stay under about 0.05 mV.
- Blank DOUT in the IP for a fixed time after the start-up latch releases. This needs about 80 ms to cover the noisy window at slow, and a timer of that length at nanoamps.
- State the window and leave it to the wake-up controller (doc/datasheet.md, "DOUT after power-up and after a dip").

## Also seen

- At fast, when DOUT falls at the end of the false wake-up, OUTAMP is kicked up about 1.3 mV and then swings about 1.5 mV at a period of about 170 us for some ms. The comparator sits within its own kick of its trip point. The swing is the same at 2 us and 5 us steps. DOUT itself chatters (one or two more pulses, last edge up to 2.5 ms later) at 5 us and 10 us steps but not at 2 us or 20 us, so whether DOUT chatters there is marginal. The cause is not isolated. The VBP kick of notes/comparator-second-stage-kick.md is fixed, so this must be another path.
- In a run of the dip on 5 us steps at slow, the ladder's res_xhigh_po string fell into a false state (WN at 1.92 V with VDD at 1.1 V, WN - WP 0.96 V instead of 28 mV). The threshold moved hundreds of mV, so DOUT never rose and the run read as quiet. A 20 ms ramp taken on 5 ms steps did the same. The bench therefore checks WN - WP at the end of every case (notes/benches-startup-dout.md).
