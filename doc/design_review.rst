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
     - idle bench at every corner (row idle_current); register part listed in signoff/pending (DR5_register)
   * - DR6
     - The first rf868 bench put the 1 MHz run behind the 868 MHz network and counted equal cycles, so the rectified current sat below the resolution.
     - medium
     - The 1 MHz run is driven straight from 50 Ohm, the 868 MHz run through the network (board_match868, Q = 30), both over the same 1 us window, and the rectified current is read from the current that holds X.
     - known-answer runs in tests/test_rf868.py: 1 MHz against 1 MHz gives 1.000, 10 mV against 5 mV gives 4.02, no carrier fails
   * - DR7
     - M1 is driven at its source, so its rectified current is n^2 times the gate-driven law, and a model on that law reads half the step.
     - medium
     - The plan states the source-driven law. The step bench prints the measured step over that law (law_ratio 0.83 at every corner): M1 at L 1 rectifies about 0.88 of the ideal law, and the loop's high-pass corner takes the rest by 5 ms.
     - step bench (law_ratio); model row model_step once the model exists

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
