# Detector: false wake-up after a supply dip

The startup bench drops the supply from its settled state to 0.3 V for 1 ms, with 5 us edges and no carrier, and benches/dout_watch.py times DOUT's last edge after the supply returns (row dout_dip). Without noise DOUT should stay low.

## First circuit

In the first circuit DOUT went high and stayed high for about 20 ms at every corner. These figures come from `signoff sim signoff/arcwake.toml startup --corner X` on commit 3fecf30, with the detector and the input pair extracted and the other blocks schematic:

| corner | DOUT high, after the supply returns | lowest OUTAMP - VREF after the bias restarts | VREF raised by |
|---|---|---|---|
| tt | 3.6 to 22.8 ms | -13.5 mV at 5.5 ms | 0.28 mV |
| slow | 5.0 to 25.8 ms, after a 2 us pulse at 84 us | -12.3 mV at 7.4 ms | 0.24 mV |
| fast | 3.1 to 10.4 ms | -12.6 mV at 3.5 ms | 0.29 mV |

The start-up injector drove 20 to 60 times the normal current into the bias lines while the core restarted. I_det followed at once, and M1, whose gate C_ext held at the settled VREF, could not carry it. X went to VDD, and OUTAMP followed it to 0.35 to 0.7 V above VREF for 1.2 to 2.4 ms. Through R_fb that pumped 11 to 14 pC into C_ext. Once the bias had relaxed, the loop turned the VREF error into an OUTAMP - VREF of -(1 + A) times it, 12 to 13.5 mV below VREF and past the reset threshold, which decayed with R_fb C_ext / (1 + A), 41 to 48 ms.

## Present circuit

In the present circuit (cascoded lvt I_det and follower, VBP from a cascoded core) DOUT still rises after the dip, but it falls again within 9 ms at every corner and stays low. The figures come from `signoff sim signoff/arcwake.toml startup --corner X --schematic`, with every block schematic, because the detector's layout does not yet have its VBPC and VBNC pins:

| corner | DOUT high, after the supply returns | lowest OUTAMP - VREF | VREF moved by | OUTAMP - VREF after the last edge |
|---|---|---|---|---|
| tt | 0.86 to 4.40 ms | -127 mV at 2.5 ms | -0.14 mV | rises to +9.2 mV, then decays to +1.1 mV |
| slow | 2.67 to 8.21 ms | -118 mV at 5.8 ms | -0.18 mV | rises to +11.2 mV, then decays to +0.8 mV |
| fast | 4 to 37 us, three pulses | -138 mV at 30 us | +0.17 mV | falls to -6.8 mV at 5.1 ms, then settles at +1.6 mV |

At tt and slow SENSE rises with the supply step (CS ties it to VDD) and stays high, so the start-up latch does not fire, and the core regrows on its own gain from 37% (tt) and 9% (slow) of its current 50 us after the return. I_det is then short of what M1 draws with its gate held at the settled VREF, so X and OUTAMP fall far below VREF and DOUT rises until I_det has caught up. OUTAMP below VREF pulls VREF down through R_fb, and the loop then holds OUTAMP above VREF, away from the threshold, while that error decays.

At fast the latch fires 30 us after the return. I_det first sags (the three DOUT pulses), then the injector drives the lines to 44 times their current, X goes to VDD and OUTAMP to 0.48 V above VREF. That raises VREF by 0.17 mV, as in the first circuit, and OUTAMP - VREF comes down to -6.8 mV at 5 ms, its closest approach to the threshold after the last edge.

The slow regrowth also misses a row. At slow the bias lines settle 6.4 ms after the supply returns (t_dip_ms, same run), against the 5 ms of the startup_dip row. A run of the bias block alone with its consumer copies (bias bench deck with the dip, slow, schematic) shows the same, with START at 0 V throughout and I_det taking 6 ms to come back from 0.06 nA to 3.07 nA.

We have not estimated the noisy false-rise rate after the last edge for the present circuit, because its noise figures are not yet remade. At tt and slow OUTAMP sits above VREF after the last edge, so the rate should be low. At fast the -6.8 mV dip at 5 ms is the exposed moment.

## Ramps from zero

After a ramp from zero (100 us, 20 ms or 1 us) no DOUT edge follows the supply's arrival at any corner, in either circuit. OUTAMP starts 0.34 to 0.42 V above VREF in the present circuit and falls onto VREF without overshoot as C_ext charges. In the 20 ms ramp at fast DOUT follows the supply high from 6.6 to 11.4 ms (VDD 0.43 to 0.74 V), below the supply range.

## Fix

None in the bench. Options for the cells, none simulated:
- Make the start-up latch fire after a dip, for example by taking CS to VSS or by sensing the core current rather than SENSE's level. This should also bring t_dip_ms at slow back under 5 ms.
- Keep I_det and the follower's sinks restarting together, so that OUTAMP stays near VREF.
- Blank DOUT in the IP for a fixed time after the start-up latch releases, or state the window in the datasheet and leave it to the wake-up controller.

## Also seen

- In a run of the dip on 5 us steps at slow in the first circuit, the ladder's res_xhigh_po string fell into a false state (WN at 1.92 V with VDD at 1.1 V). DOUT never rose and the run read as quiet, so the bench checks WN - WP at the end of every case (benches-startup-dout.md).
