# Supply steps and the first detector

With no carrier, a 50 mV supply step in 10 us moved OUTAMP - VREF by about 14 mV in the first circuit, and DOUT rose at every corner. A node's own loads step its supply like this, so each step was a false wake-up.

| first circuit, supply bench | tt (1.2 to 1.15 V) | slow (1.1 to 1.15 V) | fast (1.3 to 1.25 V) |
|---|---|---|---|
| swing of OUTAMP - VREF | -13.8 mV | +15.7 mV | -14.1 mV |
| swing of VDD - VBP | -0.41 mV | +0.43 mV | -0.45 mV |
| swing of X | -19.5 mV | +21.8 mV | -20.3 mV |
| DOUT edges | 2 | 2 | 4 |
| expected false wake-ups a step | 46 | 46 | 65 |
| gain VDD to OUTAMP - VREF at 10 Hz / 1 kHz | 0.22 / 0.26 | 0.30 / 0.25 | 0.29 / 0.27 |

These come from the supply bench on the schematic at commit 0a5b502 (`signoff sim signoff/arcwake.toml supply --schematic`). An earlier try of the same step, with the reference observer on a fixed supply, read about -27 mV at tt. The observer's four gates then hold about 124 fF from VBP to a node that does not step, which doubles the error on VBP, so every bench now feeds the observer from the IP's own supply where that supply moves.

## Cause

OUTAMP - VREF moves by 1.77 V times the relative change of I_det (tt), because C_ext holds VREF for seconds while the loop keeps X where M1 carries I_det. Three paths changed I_det or OUTAMP with the supply:
- The filter on VBP holds VDD - VBP against VDD, but VBP also had about 108 fF to VSS (75 fF of wiring under the line, the start-up device's gate and the comparator's units). That divider moved VSG by about 2% of the step, and MN2's drain moved with VDD, which the beta multiplier passes on as 0.6% of the step (NMOS Early voltage near 7 V at any length).
- The I_det units ran from X to VDD, so their Early effect turned the step into a lasting current change.
- The ladder tied the comparator's wells to VDD, so the wells of the input pair followed the step and coupled into INN, a spike of about 5 mV at OUTAMP.

## Fix

- I_det is cascoded (MCAS, pfet_01v8_lvt W = 0.42 L = 16 on VBPC), so its drain voltage no longer reaches the units. The follower has a cascode on VBNC as well (MFC), so M2's drain voltage is fixed.
- VBP comes from a cascoded core with lvt units, whose lower VSG keeps the cascode inside the headroom at slow. The line runs over a VDD shield, so its wiring couples to VDD instead of VSS. The comparator no longer loads VBP.
- The ladder sits in the comparator's tail, between the tail source and the pair, so the wells follow the tail and not VDD.

In the CI run of commit ecb13e1 (schematic, detector and input pair extracted) the same step moves OUTAMP - VREF by 0.52, 0.57 and 0.50 mV at tt, slow and fast, with no DOUT edge and an estimated 2e-5 to 5e-5 false wake-ups a step. g_m1 R_o is 83.8, 90.0 and 75.4 against the first circuit's 78.6, 83.5 and 71.3 (+6 to +8%), and the output pole 1505, 1082 and 2262 Hz against 1517, 1094 and 2250 Hz (within 1%). The weighted noise at OUTAMP came out lower than before (sigma 1.09 mV at tt against 1.27 mV), and the reset threshold and the trim were derived again on the new ladder (doc/comparator.md, doc/notes/ladder-check-code-fast.md). The datasheet's supply section gives the figures by row.
