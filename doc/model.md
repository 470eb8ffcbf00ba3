# Real-number model

rtl/arcwake_model.sv is a SystemVerilog model of the front end from the carrier's envelope at RFIN to DOUT, for Icarus Verilog. It steps every TIME_STEP (2 us in the benches) and follows the equations of the detector and comparator directly, with the loop closed in time.

## Equations

With x the shift of X from rest, v_r the shift of VREF and v the carrier amplitude of the 50 Ohm generator:

- M1 rectifies at its source and is steered at its gate: i = K_RECT v^2 + g_m1 n V_T (exp(v_r / (n V_T)) - 1), with g_m1 = GM1_RO / R_O.
- X settles to -R_O i through the output pole F_POLE.
- OUTAMP follows X with GAIN_FOL, until the follower's sink runs out of voltage near OUT_FLOOR. The sink is a softplus over one V_T, whose slope is half at OUT_FLOOR.
- VREF follows OUTAMP through R_fb C_ext (TAU_FB). Because VREF is M1's gate, this closes the loop, and its high-pass corner GM1_RO GAIN_FOL / (2 pi TAU_FB) makes a long run of ones droop.
- The comparator low-passes OUTAMP - VREF (plus the noise input) with TAU_COMP, and DOUT is high while that is below the trip level of the code on SEL. The trip level is linear in the code between the levels at 00000b, 10000b and 11111b.

The noise input adds detector noise at the comparator's input, for records that need it. An unknown SEL makes DOUT unknown.

## Parameters

benches/model.py is the command bench `model`. At each corner it simulates the blocks through signoff's header and netlist (the detector and input pair extracted, the other blocks schematic) and takes every parameter from a run of its own. None comes from the step, so the model can disagree with the transistors.

| parameter | run | how |
|---|---|---|
| GM1_RO, F_POLE | loop bench's deck (.ac, loop closed) | gain from M1's gate to X at 10 Hz, and its -3 dB point |
| TAU_FB | loop | -3 dB point of VREF over OUTAMP with OUTAMP driven, 1 / (2 pi f) |
| GAIN_FOL | loop | X to OUTAMP at 10 Hz with the pin driven, VREF's share removed |
| N_SLOPE | loop | pin-to-X over gate-to-X gain at 10 Hz |
| R_O | loop | X over a current into X at 10 Hz, VREF's share removed |
| OUT_REST, VREF_REST | loop (.op) | operating point with C_ext's leakage |
| K_RECT | rectifier (tran) | X and VREF held at rest, 5 mV at 1 MHz from 50 Ohm, change of the current into X averaged over 40 whole cycles, over 5 mV squared |
| OUT_FLOOR | rectifier (.dc) | X swept down with VREF held, OUTAMP where its slope has halved |
| TRIP_0, TRIP_16, TRIP_31 | threshold (tran) | INN ramped 40 mV each way around INP at 8 mV/ms, mean of the down and up trip points |
| TAU_COMP | threshold (tran) | mean delay for a 5 mV step across the trip point each way, over ln 2 |

The loop and step runs are the loop and step benches' own decks (benches/loop.sp, benches/step.sp), so the model reads the same circuit as those rows. At tt, where row model_step is specified, the bench then runs the step deck for the transistors' step; at slow and fast it leaves that 5.5 ms carrier transient to the step bench and prints no step_error_pct. It runs the model testbench benches/model_tb.sv in Icarus at every corner. It prints the parameters, step_error_pct (the model's step for 5 mV against the transistors', tt), bit_errors (the 16-bit 1-0-1-0 packet at 7 mV on the model, project row model_packet at every corner) and max_run_bits (the longest run of ones and zeros, from 8 bits up in steps of about 1.4, received without error).

## Results

From the model bench in the CI run of commit b0a2d57 (.ci/run on a clean clone), the same figures as single `signoff sim` runs of the bench. The parameters are figures of the extracted detector and pair with the schematic bias, stage and ladder.

| figure | tt | slow | fast |
|---|---|---|---|
| K_RECT (pA/mV^2) | 1.305 | 1.217 | 1.378 |
| R_O (MOhm) | 667 | 834 | 502 |
| GM1_RO | 78.6 | 83.5 | 71.3 |
| N_SLOPE | 1.228 | 1.226 | 1.231 |
| F_POLE (Hz) | 1517 | 1094 | 2250 |
| GAIN_FOL | 0.707 | 0.708 | 0.702 |
| TAU_FB (s) | 2.44 | 2.81 | 2.06 |
| OUT_FLOOR (mV) | 81 | 141 | 41 |
| TRIP_16 (mV) | -8.94 | -8.35 | -10.31 |
| TAU_COMP (us) | 70 | 91 | 56 |
| K_RECT over the source-driven law n g_m1 / (4 V_T) | 0.933 | 0.934 | 0.932 |
| step, transistors (mV) | 13.27 | 15.79 | 10.65 |
| step, model (mV) | 13.65 | 16.10 | 10.37 |
| step_error_pct | 2.8 | 1.9 | 2.7 |
| bit_errors, 7 mV packet | 0 | 0 | 0 |
| max_run_bits | 32 | 48 | 24 |

The step is 0.81 to 0.82 of the ideal source-driven law. M1's own rectification gives 0.93 of it (K_RECT against n g_m1 / (4 V_T)), and the loop's high-pass droop over the 5 ms of carrier, about 0.89 at tt, gives the rest. The model carries both, which is why it lands within 3% at every corner.

A run of ones longer than max_run_bits is lost because VREF droops towards OUTAMP until the step no longer clears the trip level. It is shortest at the fast corner, where the loop's corner is highest and the trip level farthest.

## Planted fault

tests/faults/comparator_wells_swapped.patch swaps WP and WN at the input pair. The model bench's threshold run then finds trip levels of +15.2, +5.9 and -2.7 mV, the model's DOUT is high at rest, and its 7 mV packet loses all 8 zeros (tt), which fails row model_packet. The model's step still agrees with the transistors, since the fault is in the comparator.

## Limits of the model

- The rectifier is the square law fitted at 5 mV. The exponential law adds to it above about 2 V_T, so the model reads low there, and it knows nothing of the pin's protection.
- The comparator is one pole. Its delay does not grow as the overdrive shrinks, as the transistors' does (doc/comparator.md).
- Leakage into VREF enters only through VREF_REST at rest.
- The long records on the model are in doc/model-records.md.
