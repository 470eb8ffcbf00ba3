# Bias reference resistor

R1-R3 are three res_xhigh_po instances of 1500 um at W 0.35 in series, 12,900 drawn squares and 33.2 MOhm in the kit's model. The K = 8 pair is NMOS with its bulk on VSS, so the drop across the resistor is V_T ln K rather than n V_T ln K, plus a little for moderate inversion. It measures 65.6 mV at tt for 2 nA (v(xbias.res_top) in benches/bias.sp).

## Sizing from V_T ln K / R

The first core, with the pair on the PMOS side, was sized from V_T ln K / R (27 MOhm for 2 nA) and ran at 3.4 nA per branch. The unit PMOS (W 1, L 16) at 0.5 nA sits at an inversion coefficient near 1, so the drop needed 92 mV. We now size the resistor by simulation. At W 0.35 the model also narrows the body for current crowding (effective width 0.271 um), so one drawn square is 2.58 kOhm, not 2 kOhm.

## No body noise in .noise

The body of res_xhigh_po is a behavioural element. In .noise only its two head resistors make noise, and the 33 MOhm body is silent. Checked by listing the noise contributions of R1-R3 in a .noise run, where only rend1 and rend2 appear.

Fix in benches/bias.sp: a linear resistor of the body's value (rbody_copy, following the sheet-resistance corner) is shorted through a 0 V source, and a current-controlled source injects its noise current across the string. It adds 20 uV at M1's gate at the fast corner with no filter and 11 uV with the 12 pF filter (bias-noise.md). Every bench that puts res_xhigh_po in a noise path needs the same treatment.

## Operating point against the transient

The operating point agreed with the settled transient to within 4 uV on VBP and VBN at tt, slow and fast (op_error_mv in `signoff sim signoff/arcwake.toml bias`, schematic). No false operating point of hundreds of volts was seen.

## Missing temperature coefficient

ngspice drops the body's temperature coefficient (the same resistance was read at 27 C and 70 C). The model's own coefficient is tc1 = -1.47e-3 - 5e-7 R_sheet per kelvin and tc2 = 2.7e-6, referred to 25 C. We counted it by hand by scaling the resistor length in plain ngspice runs of the bench (0.995 at tt, 1.067 at slow, 0.901 at fast).

| corner | i_ref_na, as simulated | i_ref_na, coefficient counted |
|---|---|---|
| tt | 1.99 | 2.00 |
| slow | 1.54 | 1.44 |
| fast | 2.74 | 3.05 |

The simulated column is from `signoff sim signoff/arcwake.toml bias --corner X`, schematic. The current grows 1.38 times from tt to fast as simulated and 1.53 times with the coefficient counted, a little above the 1.34 and 1.49 that the current budget assumes. The bias block's own supply current at fast is 5.5 nA as simulated and 6.1 nA with the coefficient counted.
