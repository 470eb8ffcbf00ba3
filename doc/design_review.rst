Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and again later by a second reading of the plan. Each finding below gives the case that failed, how serious it was, what we changed, and the bench or run that now covers it. Figures are from the schematic; the run that made each one is named in the README's results table or in the note cited.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - An input pair on pfet_01v8_lvt at W L = 25 um^2 gives 10.89 mV um x sqrt(2/25) = 3.1 mV of offset sigma against the 2 mV row.
     - high
     - The pair is pfet_01v8, four fingers of W 50, L 0.5 per side (100 um^2), and the detector uses lvt NMOS so that the tail keeps its headroom. The NMOS load adds about 0.7 mV. Sigma is 1.14 mV over 30 samples at tt.
     - offset bench, 30 fixed-seed samples at tt (row offset_sigma); tail headroom printed by the trim bench at every corner (row tail_headroom, 169 mV at slow)
   * - DR2
     - With R_fb near 5 MOhm the follower drives R_fb into C_ext and its gain falls to about 0.2, so the step for 5 mV drops under 3 mV.
     - high
     - R_fb is 52 MOhm (four res_xhigh_po of L 1770 at W 0.35) against I_fol = 3 nA. The follower gain is 0.70 at every corner.
     - step bench at every corner (row rect_step); follower gain printed by the loop bench (row follower_gain)
   * - DR3
     - A series filter on the gate lines puts kT/C noise in band and holds the lines off their value for tens of milliseconds after power-up.
     - high
     - No series filter. The reference noise is its own line in the noise budget. The bias block carries a 12 pF MIM from VBP to VDD instead (case R2-1 below), which adds no noise source.
     - noise bench with the bias block, each source printed (vn_m1_uv, vn_idet_uv, vn_bias_uv, vn_fol_uv, vn_rfb_uv); startup bench watching VBP and VBN through their voltages and through one unit device on each
   * - DR4
     - At the slow corner with a 0.8 kHz output pole and a 3 mV comparator budget, DOUT falls near 800 us after a 1-to-0 edge, after the 750 us sample.
     - high
     - Output pole 1.11 kHz at slow (C_o MIM on X), reset threshold 3.5 mV below VREF, comparator clamped so that it leaves saturation quickly, and a timing budget on both edges.
     - delay bench, exponential input to a 1.5 mV final overdrive (row comparator_delay); packet bench printing edge delays (rows packet_rise, packet_fall); output pole from the loop bench (row output_pole)
   * - DR5
     - The fast-corner current grows 1.49 times once the resistor's temperature coefficient is counted, and the trim register leaks up to 6 nA there. An idle bench without either reads low.
     - medium
     - Analog total held near 16 nA at tt. The fast-corner idle current is given simulated and with the coefficient completed by hand. The register's kit cells join the idle bench when the register exists.
     - idle bench at every corner with the register's five flip-flops as kit transistors (row idle_current, figure i_trim_na); the routed clock tree's share estimated in doc/trim-register.md
   * - DR6
     - The first rf868 bench put the 1 MHz run behind the 868 MHz network and counted equal cycles, so the rectified current sat below the resolution.
     - medium
     - The 1 MHz run is driven straight from 50 Ohm, the 868 MHz run through the network (board_match868, Q = 30), both over the same 1 us window, and the rectified current is read from the current that holds X.
     - known-answer runs in tests/test_rf868.py: 1 MHz against 1 MHz gives 1.000, 10 mV against 5 mV gives 4.02, no carrier fails
   * - DR7
     - M1 is driven at its source, so its rectified current is n^2 times the gate-driven law, and a model on that law reads half the step.
     - medium
     - The plan states the source-driven law. The step bench prints the measured step over that law (law_ratio 0.81 to 0.82 at every corner). With X held, M1 rectifies 0.93 of the ideal law (model bench, K_RECT), and the loop's high-pass droop over 5 ms takes the rest.
     - step bench (law_ratio); model bench (row model_step, rect_law_ratio)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R2-1
     - The VBP diode's shot noise, copied twice into I_det, puts the reference at two to three times its 12 uV share, and the 5 pF limit on the lines forbids the cure. The case held: with no filter the bias block gives 38.9 uV at M1's gate at the fast corner.
     - high
     - A 12 pF MIM from VBP to VDD brings the bias block to 22.4 uV in its own bench and 16.3 uV in the detector's noise bench (which uses the detector's real gain). 15 pF gave only 20.8 uV, because the diodes' flicker noise is not filtered, so the share is rebudgeted to 20 uV. Start-up stays at 1.5 ms for the bias block alone and 2.6 ms for the whole circuit at slow, under the 5 ms row.
     - noise bench (row reference_noise, row sensitivity); bias bench (vn_ref_uv, not a row); startup bench (row bias_startup)
   * - R2-2
     - DOUT comes straight from a 0.5 nA stage, so 0.4 pF of wire and gates takes over 0.5 ms to reach mid-supply. The case held: with the buffer removed, the delay case took 561 us at tt.
     - high
     - A two-inverter buffer follows the starved stage inside arcwake_comp_stage, and the starved stage is bypassed once the buffer switches. The stated maximum DOUT load is one sky130_fd_sc_hd__inv_1 plus 0.4 pF, and every bench with DOUT uses it.
     - delay bench (row comparator_delay, 120 us at slow); packet bench (rows packet_rise, packet_fall)

Review of the first circuit
---------------------------

The first circuit was read as netlists and benches and its CI run repeated. Then the changed plan (threshold set by noise, layout, model and logic) was read once more. R3-9 concerns the model and is answered with it. Figures are from the CI run named in the README unless a note is cited.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R3-1
     - The reset threshold sat 3.5 mV below VREF while OUTAMP carries 1.2 to 1.6 mV rms of detector noise, so noise alone would wake the controller tens of times a second. The packet bench passed only because ngspice's devices are silent in transient.
     - high
     - WN moves from tap 19 to tap 29, which puts the reset threshold 8.3, 8.8 and 10.3 mV below VREF at slow, tt and fast. The trim still spans more than 8 mV on each side in steps under 0.75 mV (doc/notes/ladder-reset-threshold.md).
     - noise bench, false wake-up estimate at the reset code (row false_wakeups, at most one an hour, labelled an estimate); packet bench with a seeded noise source at the generator sized from its own .noise (rows packet, packet_typical, packet_extra_edges)
   * - R3-2
     - The offset and trim benches held INP at 0.3 V while VREF sits at 0.14 to 0.26 V, and the offset bench subtracted a typed-in nominal.
     - low
     - Both benches take INP from the VREF of a detector with its C_ext in the same deck. The offset bench prints the trip point against VREF and the sigma statistic removes the mean.
     - offset bench (rows offset_sigma, offset_sigma_corners); trim bench (rows trim_range_low, trim_range_high, trim_step, tail_headroom)
   * - R3-3
     - Benches that start from an operating point could land on the start-up latch's balance point, with two to five times the current, and report wrong gains and noise.
     - medium
     - The balance point stays in the circuit. Every bench that starts from an operating point carries a copy of one reference branch on VBP and prints its current, bounded to 1.2 to 3 nA (1.5 to 2.7 nA at the corners).
     - rows reference_current_idle, _step, _rf868_a, _rf868_b, _noise, _packet, _offset, _trim, _loop, _delay and _bias
   * - R3-4
     - Start-up was shown from one 100 us ramp only. A latched start-up must also re-arm after a brown-out and start on very slow and very fast ramps.
     - low
     - The startup bench adds a dip to 0.3 V for 1 ms, a 20 ms ramp and a 1 us ramp. All three start at every corner.
     - startup bench (rows startup_dip, startup_ramp_20ms, startup_ramp_1us)
   * - R3-5
     - The board's 10 GOhm leakage on C_ext was the same at every temperature, while an X7R part's insulation falls several times by 70 C and moves the threshold by I_leak R_fb.
     - low
     - The board part's insulation resistance now falls a decade per 100 C from 10 GOhm at 27 C (3.7 GOhm at 70 C). The README states the leakage that the part tolerates at 70 C.
     - settle, noise and packet benches at the fast corner; README
   * - R3-6
     - The noise bench named the detector's devices, which extraction renumbers, so it would have failed once the layout went in.
     - high
     - The bench names no detector device. The bias block's share is the difference between two noise runs, one with the gate lines shorted to their rails at AC, and the detector's share is what remains after the named board and R_fb copies. It ran on the extracted detector before the layout went into signoff/arcwake.toml.
     - noise bench on the extracted detector at every corner (rows sensitivity, reference_noise, false_wakeups)
   * - R3-7
     - The false wake-up estimate had no defined band, the old fixed tap gave 8.3 mV at slow, and the board's leakage offset flattered the estimate.
     - high
     - The estimate weights OUTAMP's spectrum against VREF (0.1 Hz to 1 MHz) by the comparator's small-signal response from INN to its second stage, measured on a copy held at its trip point, whose band is 2.0 to 3.7 kHz. Leakage is removed for the estimate. A counted noise-only run at the first code whose estimate falls to 300 a second checks it within a factor of 5 below and 2 above, and found 0.32 to 0.70 of the estimate (doc/false-wakeups.md).
     - noise bench (rows false_wakeups, wakeup_check_code, wakeup_count); tests/test_wakeups.py
   * - R3-8
     - Timing every start-up record from its first sample makes a 20 ms ramp or a dip fail 5 ms whatever the circuit does.
     - medium
     - Each added case is timed from the moment the supply reaches its final value again. The locked row stays on the 100 us ramp, timed from its start.
     - startup bench; tests/test_settling.py
   * - R3-9
     - A model scaled by its ratio to the step that it is judged against reads 0% for any circuit, and a fault that halves I_fol would vanish into the fitted ratio.
     - medium
     - Every model parameter comes from its own block run at the corner (the loop's .ac, the rectifier with X held, the comparator's ramps and step), never from the step. The model carries M1's 0.93 and the loop's droop and lands within 3% of the transistors' step (doc/model.md).
     - model bench (rows model_step, model_packet); planted fault tests/faults/comparator_wells_swapped.patch, caught by model_packet
   * - R3-10
     - Every res_xhigh_po segment of the extracted R_fb is a behavioural element, so a finely cut R_fb would slow the rf868 and packet benches past CI's time.
     - low
     - R_fb is drawn as 32 equal segments of 221.25 um, eight a schematic device, and LVS merges them back. Run alone at tt, the rf868 bench took 5.4 minutes on the extracted detector against 2.1 on the schematic, and CI stays near 17 minutes.
     - CI time of the rf868 and packet benches, in the README

A further failure was met while the noisy packet was brought up: the comparator's second-stage sources kicked VBP on every DOUT edge and, through I_det, pushed OUTAMP back towards the threshold. It was not a review finding. The fix and its run are in doc/notes/comparator-second-stage-kick.md, and the rows packet_extra_edges and wakeup_count cover it.

Review of the drawn core, model and logic
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R4-1
     - The false wake-up row holds for the nominal part only. A part at 3 sigma of offset reaches about 370 an hour at slow, and the datasheet lets parts run untrimmed.
     - high
     - Not answered here. A reset code that holds one an hour at 3 sigma of offset, and a calibration mode that sets each part's code from its own counted noise crossings, are the next stage of the IP.
     - listed in signoff/pending until the calibration mode is built
   * - R4-2
     - With no carrier a 50 mV supply step in 10 us moved OUTAMP - VREF by about 14 mV and DOUT rose at every corner.
     - high
     - I_det and the follower are cascoded, VBP comes from a cascoded core over a VDD shield, and the ladder sits in the comparator's tail (doc/notes/detector-supply-step.md). The same step now moves OUTAMP - VREF by 0.5 to 0.6 mV with no DOUT edge.
     - supply bench at every corner (rows supply_step_dout, supply_step_swing, supply_step_wakeups); packet bench across the steps (rows packet_step_errors, packet_step_edges)
   * - R4-3
     - The delay bench held INP at 0.3 V, a common mode that the part never sees.
     - low
     - INP is the VREF of a detector with its C_ext in the same deck, as in the offset and trim benches.
     - delay bench (row comparator_delay)
   * - R4-4
     - The bias block's filter capacitors were 38.5 um MIMs, beyond the kit generator's 30 um.
     - medium
     - The VBP filter is now ten MIMs of 30 x 29.7 um in the schematic, so every part can be drawn at its simulated size. The bias block's layout is later work.
     - noise and startup benches on the split capacitors; the bias block's drawn configuration once it exists
   * - R4-5
     - No bench watched DOUT while the supply dipped or ramped.
     - medium
     - The startup bench records DOUT in its 100 us, dip, 20 ms and 1 us cases and prints the last DOUT edge after the supply reaches its final value. The datasheet states how long DOUT is invalid after power-up and after a dip.
     - startup bench (rows dout_startup, dout_dip, dout_ramp_20ms, dout_ramp_1us); benches/dout_watch.py with its tests
   * - R4-6
     - ngspice drops res_xhigh_po's temperature coefficient, and the hand-completed fast reference current reached 3.05 nA against the 3 nA bound.
     - medium
     - `make tempco` reruns the idle, bias, loop and delay benches at slow and fast on netlist copies whose resistor lengths carry the kit's coefficient (doc/tempco.md). The reference-current rows have a band for each corner around its own current, with the tempco run's currents inside and the start-up latch's balance point outside.
     - `make tempco` record; reference_current rows at each corner

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R5-1
     - A replica detector and a filtered supply do not fit, a cascode on I_det can raise R_o, and the path of the supply error was not known.
     - high
     - The supply bench measured the path first (VDD - VBP, X, OUTAMP - VREF, the wells and the comparator's own threshold). The cure keeps g_m1 R_o, the output pole and the weighted noise within 10% of the first circuit's, because the extra R_o of the cascode is small next to M1's own.
     - supply bench; loop bench (rows detector_gain, output_pole); noise bench
   * - R5-2
     - No DOUT edge is too loose for a calibrated part, which sits at its one-an-hour level.
     - high
     - The swing of OUTAMP - VREF is budgeted at 1 mV, and the expected false wake-ups a step, Rice's rate integrated along the simulated OUTAMP - VREF with the threshold at the one-an-hour level of the same deck's weighted noise, at 0.01 (an estimate). The packet runs across a step down and a step up at the reset code.
     - supply bench (rows supply_step_swing, supply_step_wakeups); packet bench (rows packet_step_errors, packet_step_edges)
   * - R5-3
     - The planned calibration scan reads a DOUT held high as quiet.
     - high
     - Answered with the calibration mode, the next stage of the IP.
     - listed in signoff/pending
   * - R5-4
     - A code found at one temperature is not safe at another.
     - high
     - Answered with the calibration mode, the next stage of the IP.
     - listed in signoff/pending
   * - R5-5
     - CI could not absorb the new benches within 120 minutes on a 2-core machine.
     - high
     - The rf868 bench runs one detector with its two carriers in transients of their own, the packet's supply-step case is a 9-bit run of its own, the noise bench counts on the circuit without its comparator copy, the model bench runs the transistor step at tt alone, the ladder's untapped foot is one device, and the long records stay make targets. `make check` shares the cores among the configurations, and runs them one after another on fewer than five cores, so that no run nears its time-out. The CI run of commit 34b265b took 23.6 minutes on 8 cores and 133.7 core-minutes; the README gives each bench's share (doc/notes/benches-ci-core-sharing.md).
     - CI time on a clean clone, in the README

Reading of the documents
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DS1
     - Documents never said the trim flip-flops power up in any state, so a part could run with RST_N tied high at any code.
     - medium
     - Datasheet, README and trim register note require RST_N after every power-up.
     - documents only
