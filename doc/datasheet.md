# arcwake datasheet

arcwake is a nanowatt wake-up receiver front end for 868 MHz OOK on SKY130. It turns a carrier of a few millivolts at RFIN into a 1 kbit/s bitstream at DOUT, which is high while a carrier is present, and draws 16.6 nA at 1.2 V and 27 C, its trim register included. It needs one external capacitor on VREF and the antenna's matching network.

An active low-pass envelope detector rectifies the carrier in a common-gate NMOS (M1, driven at its source), follows it onto OUTAMP and low-passes OUTAMP through R_fb into the external capacitor, which biases M1's gate and serves as the threshold reference VREF. A continuous-time comparator slices OUTAMP against VREF. Its PMOS input devices sit in n-wells of their own, driven from two taps of a resistor ladder, and the well difference sets the threshold. A five-bit trim register picks the ladder tap, and a beta-multiplier reference of 2 nA a branch biases every block.

```
          VDD 1.1-1.3 V
 RFIN ---> detector ---- OUTAMP ----> comparator ----> DOUT
 (M1 source) |  ^                       ^  ^   ^
             |  +---- VREF --------------+  |   |
             |        |                     WP  WN
           C_ext   VBP VBN              ladder <--- SEL[4:0] <--- trim register <--- TRIM[4:0], TRIM_LD, RST_N
                      ^                     ^
                      +---- bias (beta multiplier + start-up) ----+
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| RFIN | input | source of M1; needs a DC path to VSS outside the IP, which the matching network's shunt inductor gives |
| VREF | inout | threshold reference and M1's gate; C_ext to VSS |
| DOUT | output | high while a carrier is present; at most one sky130_fd_sc_hd__inv_1 and 0.4 pF |
| TRIM[4:0] | input | trim code, loaded on a rising TRIM_LD |
| TRIM_LD | input | load strobe, 10 MHz at most, low when idle |
| RST_N | input | asynchronous reset to the untrimmed code 10000b, active low; must be asserted after every power-up, before DOUT is used |

The analog top arcwake_afe (spice/arcwake_afe.spice) takes SEL[4:0] directly. The trim register (rtl/arcwake_trim.sv) sits beside it on the same supply, and its host timing is in doc/trim-register.md.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.1 to 1.3 V |
| temperature | 0 to 70 C |
| data rate | 1 kbit/s OOK; runs of up to 16 equal bits at every corner (model, with noise) |
| C_ext | 47 nF X7R, ESR 50 mOhm, ESL 0.5 nH, insulation at least 3.7 GOhm at 70 C |
| DOUT load | one sky130_fd_sc_hd__inv_1 and 0.4 pF |
| trim code | 10000b once RST_N has been asserted after power-up; the register's flip-flops power up in any state. Where the threshold must be moved, a code is written after that reset |

## Application circuit

```
 antenna 50 Ohm --- 0.418 pF ---+--- RFIN           VREF ---+
                                |                           |
                             23.8 nH (Q = 30)             47 nF
                                |                           |
                               VSS                         VSS
```

The series capacitor and shunt inductor match the 50 Ohm antenna at 868 MHz into the pin's 1 pF of pad and protection capacitance. The inductor's loss is 4.33 Ohm in series (Q = 30). The network raises the pin voltage above the antenna's, so the pin amplitudes of this datasheet are the ones to compare with other receivers only through that gain. The benches model this network in benches/board.spice and drive the 1 MHz benches straight from 50 Ohm.

A leakage I_leak from VREF to VSS shifts the threshold by I_leak R_fb, so C_ext must hold its insulation. The benches give it 10 GOhm at 27 C, falling a decade per 100 C (3.7 GOhm at 70 C, 37 pA at the fast corner's VREF of 0.137 V, which moves the threshold by 1.6 mV), and the fast-corner packet is received with it. A leakier part has not been simulated.

## Supply steps

With no carrier, a 50 mV supply step in 10 us inside 1.1 to 1.3 V, towards mid-range from each corner's supply and back 50 ms later, moves OUTAMP - VREF by 0.52 mV at tt, 0.57 mV at slow and 0.50 mV at fast, and DOUT has no edge (supply bench, rows supply_step_dout, supply_step_swing and supply_step_wakeups). A 9-bit 7 mV packet with the detector's noise and a step down in a 0 bit and back up in a 1 bit 3 ms later is received with no bit error and no extra DOUT edge at every corner (rows packet_step_errors and packet_step_edges). I_det and the follower are cascoded, VBP comes from a cascoded core under an 18 pF filter to VDD, and the comparator's wells ride on its tail, which is how the first circuit's 14 mV swings were removed (doc/notes/detector-supply-step.md). The figures are from the CI run named below the table, schematic with the detector and the input pair extracted.

## DOUT after power-up and after a dip

After a supply ramp from zero (100 us, 20 ms or 1 us) DOUT has its last edge at most 0.18 ms after VDD has reached its final value, at any corner. It cannot see a carrier until C_ext has charged, because VREF starts at zero with M1 off (detector_startup).

After a dip from the settled state to 0.3 V for 1 ms, DOUT goes high with no carrier until 4.43 ms (tt), 8.25 ms (slow) and 0.03 ms (fast) after VDD returns, and then stays low, because the bias block restarts slowly (doc/notes/detector-dip-false-wakeup.md, doc/notes/bias-dip-restart.md). The wake-up controller must ignore DOUT for 10 ms after VDD returns from a dip, and until the detector has started after a ramp from zero. These are figures without noise. The window that also covers noise has not been estimated for this circuit. The rows are dout_startup, dout_dip, dout_ramp_20ms and dout_ramp_1us (startup bench, at most 5000 ms) in the table below.

## Electrical characteristics

<!-- table: generated by doc/datasheet_table.py -->
Figures of the CI run of commit 34b265b (.ci/run on a clean clone, which ended SIGNOFF OPEN on signoff/arcwake.toml with only the rows listed in signoff/pending missed, startup_dip at slow and wakeup_check_code and wakeup_count at tt, and SIGNOFF PASS on the other two configurations).

| row | limit | unit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| idle_current_typical: supply current with no input, whole circuit on transistors, from a transient | at most 40 | nA | 15.37 |  |  | schematic, drawn blocks extracted where present |
| idle_current: supply current with no input over 1.1 to 1.3 V and 0 to 70 C | at most 40 | nA | 15.37 | 11.89 | 21.63 | schematic, drawn blocks extracted where present |
| rect_step: rectified output step for a 5 mV carrier at 1 MHz, on transistors | at least 3 | mV | 14.25 | 16.72 | 11.12 | schematic, drawn blocks extracted where present |
| rf_ratio: average rectified current of M1 at 868 MHz over its value at 1 MHz, same 5 mV amplitude, extracted core | at least 0.7 |  | 1.004 | 1.004 | 1.004 | schematic, drawn blocks extracted where present |
| sensitivity: estimate: sqrt(SNR_in * v_RMS,out * 4nV_T / (g_m1 R_o)), SNR_in = 5, from .noise over 1 Hz to 10 kHz | at most 6 | mV | 4.059 | 3.622 | 4.708 | schematic, drawn blocks extracted where present |
| packet_typical: 16-bit 1-0-1-0 packet, 1 kbit/s, 7 mV, 1 MHz carrier, whole circuit on transistors | at most 0 | bits | 0 |  |  | schematic, drawn blocks extracted where present |
| packet: 16-bit 1-0-1-0 packet, 1 kbit/s, 7 mV, 1 MHz carrier, whole circuit with the core extracted | at most 0 | bits | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| offset_sigma: comparator input-referred offset before trim, fixed-seed mismatch | at most 2 (sigma, 30 samples) | mV | 1.041 |  |  | schematic, drawn blocks extracted where present |
| trim_range_low: largest threshold shift below the untrimmed threshold that a code reaches, at the comparator input | at least 6 | mV | 8.586 | 7.32 | 10.86 | schematic, drawn blocks extracted where present |
| trim_range_high: largest threshold shift above the untrimmed threshold that a code reaches, at the comparator input | at least 6 | mV | 7.888 | 6.693 | 9.901 | schematic, drawn blocks extracted where present |
| trim_step: largest threshold change between adjacent codes, at the comparator input | at most 1 | mV | 0.6067 | 0.5048 | 0.8449 | schematic, drawn blocks extracted where present |
| bias_startup: reference start-up from a supply ramp until every bias output is within 5% of its settled value | at most 5 | ms | 2.292 | 3.17 | 1.648 | schematic, drawn blocks extracted where present |
| detector_startup: detector start-up with the external capacitor, from a supply ramp until V_ref is within 1 mV of its settled value | at most 5 | s | 1.811 | 2.564 | 1.058 | schematic, drawn blocks extracted where present |
| detector_loop: phase margin of the M1, M2 and RC feedback loop | at least 45 | deg | 90.83 | 90.72 | 91.01 | schematic, drawn blocks extracted where present |
| model_step: real-number model's rectified step against the transistors for a 5 mV carrier | at most 15 | % | 0.716 |  |  | model, fitted to the schematic |
| model_longest_run: longest run of identical bits received without error, on the model | at least 8 | bits | 32 |  |  | model, fitted to the schematic, stretch row |
| logic_bench: self-checking bench of the trim logic around the model, in Icarus | at most 0 |  | 0 |  |  | RTL and synthesised gates |
| logic_reset: outputs that are unknown after reset, in Icarus | at most 0 |  | 0 |  |  | RTL and synthesised gates |
| flow_setup_slow: worst setup slack at the slow Liberty corner with a 5% derate, routed | at least 0 | ns | 24.2 |  |  | routed layout |
| flow_hold_slow: worst hold slack at the slow Liberty corner with a 5% derate, routed | at least 0 | ns | 3.192 |  |  | routed layout |
| flow_setup_fast: worst setup slack at the fast Liberty corner with a 5% derate, routed | at least 0 | ns | 24.78 |  |  | routed layout |
| flow_hold_fast: worst hold slack at the fast Liberty corner with a 5% derate, routed | at least 0 | ns | 0.582 |  |  | routed layout |
| flow_violations: detailed-routing DRC and antenna violations of the routed trim logic | at most 0 |  | 0 |  |  | routed layout |
| supply_step_dout: DOUT edges through a 50 mV supply step in 10 us and the step back, no carrier | at most 0 |  | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| supply_step_swing: largest move of OUTAMP - VREF from its settled value through the supply step and the step back | at most 1 | mV | 0.5222 | 0.5741 | 0.4997 | schematic, drawn blocks extracted where present |
| supply_step_wakeups: estimate: false wake-ups that one supply step adds, Rice's rate above the quiet one integrated along the simulated OUTAMP - VREF, with the threshold at the one-an-hour level of the same deck's weighted noise, the larger of the step and the step back | at most 0.01 |  | 3.154e-05 | 2.135e-05 | 4.225e-05 | schematic, drawn blocks extracted where present |
| packet_step_errors: bit errors in a 9-bit 7 mV packet with a 50 mV supply step down in 10 us in the middle of a 0 bit and back up in the middle of a 1 bit 3 ms later, a run of its own | at most 0 |  | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| packet_step_edges: DOUT edges beyond the packet's own in the same packet across the two supply steps | at most 0 |  | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| comparator_delay: comparator switching time from the opposite saturated state for an input that settles exponentially to a 1.5 mV final overdrive, DOUT at its stated maximum load | at most 150 | us | 127.6 | 137.6 | 121.5 | schematic, drawn blocks extracted where present |
| packet_rise: latest DOUT rise after a 0-to-1 bit edge in the 7 mV packet, DOUT at its stated maximum load | at most 300 | us | 136.5 | 152.6 | 160.5 | schematic, drawn blocks extracted where present |
| packet_fall: latest DOUT fall after a 1-to-0 bit edge in the 7 mV packet, DOUT at its stated maximum load | at most 600 | us | 173.5 | 311.5 | 88.5 | schematic, drawn blocks extracted where present |
| reference_noise: noise of the bias block through VBP and VBN, referred to M1's gate over 1 Hz to 10 kHz | at most 20 | uV | 12.87 | 11.26 | 15.11 | schematic, drawn blocks extracted where present |
| follower_gain: in-band gain from X to OUTAMP with C_ext holding VREF | at least 0.6 |  | 0.7024 | 0.7044 | 0.6978 | schematic, drawn blocks extracted where present |
| output_pole: detector output pole at X, from the loop bench | at least 1000 | Hz | 1505 | 1082 | 2262 | schematic, drawn blocks extracted where present |
| detector_gain: g_m1 R_o, in-band gain from M1's gate to X | at least 30 |  | 83.8 | 89.98 | 75.41 | schematic, drawn blocks extracted where present |
| detector_headroom: voltage across the I_det and I_fol sources, the smaller of the two | at least 100 | mV | 206.1 | 256.5 | 138.7 | schematic, drawn blocks extracted where present |
| tail_headroom: voltage across the comparator's tail source at the reset code | at least 100 | mV | 371.3 | 160.3 | 628.5 | schematic, drawn blocks extracted where present |
| startup_dip: reference start-up after a supply dip from its final value to 0.3 V for 1 ms with 5 us edges, from the settled state, until every bias output is within 5% of its settled value, timed from the supply's return to its final value | at most 5 | ms | 3.037 | 6.469 | 1.558 | schematic, drawn blocks extracted where present |
| startup_ramp_20ms: reference start-up from a 20 ms supply ramp until every bias output is within 5% of its settled value, timed from the end of the ramp, zero where the outputs settle during the ramp | at most 5 | ms | 0 | 0.5395 | 0 | schematic, drawn blocks extracted where present |
| startup_ramp_1us: reference start-up from a 1 us supply ramp until every bias output is within 5% of its settled value, timed from the end of the ramp | at most 5 | ms | 2.201 | 3.069 | 1.557 | schematic, drawn blocks extracted where present |
| dout_startup: last DOUT edge with no carrier after a 100 us supply ramp from zero, timed from the end of the ramp, zero where none follows it | at most 5000 | ms | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| dout_dip: last DOUT edge with no carrier after a supply dip from its final value to 0.3 V for 1 ms with 5 us edges, from the settled state, timed from the supply's return to its final value | at most 5000 | ms | 4.434 | 8.253 | 0.03231 | schematic, drawn blocks extracted where present |
| dout_ramp_20ms: last DOUT edge with no carrier after a 20 ms supply ramp from zero, timed from the end of the ramp, zero where none follows it | at most 5000 | ms | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| dout_ramp_1us: last DOUT edge with no carrier after a 1 us supply ramp from zero, timed from the end of the ramp, zero where none follows it | at most 5000 | ms | 0.0294 | 0.1807 | 0.009999 | schematic, drawn blocks extracted where present |
| false_wakeups: estimate: DOUT rises an hour from detector noise alone at the reset code, by Rice's formula on OUTAMP's .noise spectrum against VREF weighted by the comparator's measured small-signal response, OUTAMP at VREF | at most 1 | 1/h | 3.143e-09 | 0.0161 | 2.077e-24 | schematic, drawn blocks extracted where present |
| wakeup_check_code: estimate by the same formula at the code that the noise bench counts, the first from 31 down whose coarse estimate falls to 300 a second | at least 100, at most 300 | Hz | 83.85 | 204.1 | 205.8 | schematic, drawn blocks extracted where present |
| wakeup_count: DOUT rises counted over 100 ms of a seeded noise-only transient at that code, board leakage removed, over the estimate there; the estimate must lie within a factor of 5 above and 2 below the count | at least 0.2, at most 2 |  | 2.027 | 1.029 | 1.992 | schematic, drawn blocks extracted where present |
| packet_extra_edges: DOUT edges beyond the packet's own in the 7 mV packet with a seeded noise source at the generator sized from the same deck's .noise | at most 0 |  | 0 | 0 | 0 | schematic, drawn blocks extracted where present |
| model_packet: 16-bit 1-0-1-0 packet at 7 mV received by the real-number model with the parameters fitted at the corner | at most 0 | bits | 0 | 0 | 0 | model, fitted to the schematic |
| reference_current_idle_tt: reference branch current that the idle bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_idle_slow: reference branch current that the idle bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_idle_fast: reference branch current that the idle bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_step_tt: reference branch current that the step bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_step_slow: reference branch current that the step bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_step_fast: reference branch current that the step bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_rf868_a_tt: reference branch current that the rf868 bench's run A runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_rf868_a_slow: reference branch current that the rf868 bench's run A runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_rf868_a_fast: reference branch current that the rf868 bench's run A runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_rf868_b_tt: reference branch current that the rf868 bench's run B runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_rf868_b_slow: reference branch current that the rf868 bench's run B runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_rf868_b_fast: reference branch current that the rf868 bench's run B runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_noise_tt: reference branch current that the noise bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_noise_slow: reference branch current that the noise bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_noise_fast: reference branch current that the noise bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_packet_tt: reference branch current that the packet bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_packet_slow: reference branch current that the packet bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_packet_fast: reference branch current that the packet bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_offset_tt: reference branch current that the offset bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_offset_slow: reference branch current that the offset bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_offset_fast: reference branch current that the offset bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_trim_tt: reference branch current that the trim bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_trim_slow: reference branch current that the trim bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_trim_fast: reference branch current that the trim bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_loop_tt: reference branch current that the loop bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_loop_slow: reference branch current that the loop bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_loop_fast: reference branch current that the loop bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_delay_tt: reference branch current that the delay bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_delay_slow: reference branch current that the delay bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_delay_fast: reference branch current that the delay bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_supply_tt: reference branch current that the supply bench runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_supply_slow: reference branch current that the supply bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_supply_fast: reference branch current that the supply bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_model_tt: reference branch current that the model's loop run runs on, at tt | at least 1.6, at most 2.5 | nA | 2.008 |  |  | schematic, drawn blocks extracted where present |
| reference_current_model_slow: reference branch current that the model's loop run runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.574 |  | schematic, drawn blocks extracted where present |
| reference_current_model_fast: reference branch current that the model's loop run runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.771 | schematic, drawn blocks extracted where present |
| reference_current_bias_tt: reference branch current that the bias bench runs on, at tt | at least 1.6, at most 2.5 | nA | 1.972 |  |  | schematic, drawn blocks extracted where present |
| reference_current_bias_slow: reference branch current that the bias bench runs on, at slow | at least 1.2, at most 1.9 | nA |  | 1.539 |  | schematic, drawn blocks extracted where present |
| reference_current_bias_fast: reference branch current that the bias bench runs on, at fast | at least 2.2, at most 3.5 | nA |  |  | 2.73 | schematic, drawn blocks extracted where present |
| rf_ratio: average rectified current of M1 at 868 MHz over its value at 1 MHz, same 5 mV amplitude, on the drawn and extracted detector | at least 0.7 |  | 1.004 | 1.004 | 1.004 | extracted layout |
| offset_sigma: comparator input-referred offset before trim, fixed-seed mismatch, with the input pair drawn and extracted | at most 2 (sigma, 30 samples) | mV | 1.294 |  |  | extracted layout |
| offset_sigma_corners: comparator input-referred offset before trim, fixed-seed mismatch, drawn and extracted pair, at the slow and fast corners | at most 2 (sigma, 30 samples) | mV |  | 1.272 | 1.318 | extracted layout |
<!-- end of table -->

Sources: "schematic, drawn blocks extracted where present" is the whole-circuit configuration signoff/arcwake.toml, in which the bias block, comparator stage and ladder are schematics with estimated wire loads and the detector and input pair are their extracted layouts (capacitance only); "extracted layout" is a row of a drawn block's own configuration; "model" is the real-number model with the parameters fitted at that corner. The sensitivity and false wake-up rows are estimates from .noise, as labelled.

ngspice drops res_xhigh_po's temperature coefficient. `make tempco` reruns the idle, bias, loop and delay benches at slow and fast with it put back (doc/tempco.md, schematic): the fast reference current becomes 3.08 nA, the fast idle current 24.0 nA and the slow comparator delay 145.3 us, all inside their rows.

## Curves

All curves come from the benches' own output and are drawn by doc/plots.py (`make plots`), and each names its source and run folder. The packet, trim, noise and start-up curves are from the CI run of commit 34b265b (its run folder is named in each footer). The step curve is from `make curves` and the false wake-up curve adds the counted runs of `make false-wakeups`, both outside CI and both on the first circuit (doc/false-wakeups.md); neither has been rerun on the current cells.

![Rectified step against carrier amplitude](img/step_amplitude.png)

![Packet with DOUT](img/packet.png)

![Threshold against trim code](img/trim.png)

![Noise spectrum at OUTAMP](img/noise_spectrum.png)

![False wake-ups against trim code](img/false_wakeups.png)

![Reference start-up](img/startup.png)

![Detector layout](img/arcwake_detector.png)

![Input pair layout](img/arcwake_comp_pair.png)

## Changes from the 90 nm BCD design

The technique and the topology are those of the reference design ("Design and Characterization of an Active Low-Pass Envelope Detector for Wake-Up Radio Receivers", Elgani et al., sections II and III). What changed, and why:

- Supply. The reference runs at 0.6 V. SKY130's 1.8 V devices need about 0.97 V for the reference at ss and 0 C, and the detector stack needs two gate-source voltages, so arcwake runs from 1.1 to 1.3 V. M1 and M2 use the low-threshold NMOS for headroom, while the input pair stays on the regular PMOS for matching.
- M1 is driven at its source with its bulk on VSS, so its rectified current per v^2 is n^2 times the gate-driven law of the reference's equation (1). We measure 0.93 of that ideal source-driven law (model bench).
- Bias currents. The reference biases the detector with 1 nA and 1 nA. arcwake uses I_det = 4 nA and I_fol = 3 nA, because the sensitivity estimate at the fast corner, where n V_T is largest, needs the lower shot noise, and because the follower gain R_fb / (R_fb + V_T / I_fol) must stay above 0.6 with a smaller R_fb. The whole chain with its reference, comparator, ladder and register draws 16.6 nA at tt against the reference detector's 4.5 nA.
- R_fb and C_ext. The reference integrates R = 75 MOhm and uses C = 500 nF off chip, 37.5 s, which would break the 5 s start-up row. arcwake keeps R_fb large for the follower's sake and cuts C_ext to 47 nF, for R_fb C_ext near 2.4 s. Start-up is then about one R_fb C_ext at the slow corner, and a run of equal bits droops through the loop's high-pass corner faster than in the reference (see the longest run in the table and doc/model-records.md).
- Threshold. The reference sets its comparator threshold through the bulks of its input pair. arcwake does the same with each PMOS input device in its own n-well and drives the wells from a five-bit ladder whose current comes from the same reference, so a trim step follows (n_p - 1) V_T and not the resistor corner. The reset threshold sits 8 to 10 mV below VREF, where detector noise alone crosses it less than once an hour (estimate).
- Layout. The detector and the input pair are drawn in Magic (doc/img), the input pair in A B B A order over four wells with end dummies.

## R_fb

R_fb is res_xhigh_po, 0.35 um wide, drawn as 32 equal straight segments of 221.25 um joined by metal (layout/arcwake_detector.tcl), which LVS merges back into the schematic's four devices. That is about 20,200 drawn squares. At this width the kit's model narrows the body for current crowding, so a square is about 2.58 kOhm and R_fb is 52 MOhm at tt.

| corner | R_fb C_ext without the coefficient | R_fb C_ext with it |
|---|---|---|
| slow (0 C, high resistors) | 2.81 s | 3.00 s |
| fast (70 C, low resistors) | 2.06 s | 1.86 s |

Both columns are from `make tempco` on commit 5277be1 (doc/tempco.md, loop bench, schematic), the second with the res_xhigh_po lengths scaled to carry the kit's temperature coefficient, which ngspice drops. tt (27 C, body factor 0.995) is not part of that record. R_fb C_ext thus spreads from 1.86 to 3.00 s with a 47 nF C_ext, 1.61 to 1, while the plan's window of 2 to 3 s is 1.5 to 1, so no single C_ext holds it, and signoff/pending keeps that item open. The follower gain stays at 0.70 or more at every corner.

## Model

rtl/arcwake_model.sv is a real-number model for Icarus Verilog, fitted at each corner from block runs (doc/model.md). Its longer records are in doc/model-records.md beside the reference design's figures. The receiver figures below come from the model with the detector's noise spectrum at the reset code, from `make model-records` at tt and the same driver run by hand at slow and fast.

| figure (model) | slow | tt | fast | reference design, Table II |
|---|---|---|---|---|
| input for a bit error rate of 1e-3 | 4.40 mV (-37.1 dBm) | 4.98 mV (-36.1 dBm) | 6.18 mV (-34.2 dBm) | -35.5 dBm |
| longest 1-0-1-0 packet at 7 mV, with noise | 400 bits or more | 400 bits or more | 48 bits | 400 bits |
| longest run of equal bits at 7 mV, with noise | 48 | 32 | 16 | not given |

Levels in dBm are P = v^2 / (2 x 50 Ohm) for the amplitude v at the pin, the reference design's 50 Ohm convention. The model's interferer ratio (10 to 11 dB at -27 dBm, against 22 dB) and largest input (35 mV to 0.66 V, against +15 dBm) follow from its square-law rectifier and its X without a rail, so they are not figures of the part (doc/model-records.md).

## Known limits

- The sensitivity and the false wake-up rate are estimates from .noise. The counted check at a code near 200 crossings a second found 0.32 to 0.70 of the estimate (doc/false-wakeups.md).
- The start-up latch of the reference has an unstable balance point. Every bench steers its operating point away from it and bounds the reference current, but a power-up on it has not been excluded.
- The register's Liberty leakage at the fast corner is far above what the kit's SPICE models give (doc/trim-register.md). The idle figure is from the SPICE models.
- The step bench does not resolve the step below 2 mV. At 1 mV it reads -0.11 mV at tt with its 200 ns step limit and default tolerances, while a 50 ns limit gives 0.52 mV and tighter tolerances 0.57 mV (0.80 and 0.84 of the law), in single runs of copies of the deck. The step curve marks those points open. The 5 mV row and the packets are not affected.
- The sky130_fd_sc_hd Liberty does not reach 1.1 V. The register's timing at 1.1 V rests on the host window of doc/trim-register.md.
