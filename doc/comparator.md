# Comparator and trim ladder

The comparator decides whether OUTAMP (INN) lies below VREF (INP) by more than a threshold of about 9 mV. Its threshold is moved by the voltage between the n-wells of its two input devices, which the trim ladder sets from the code on SEL[4:0]. DOUT is high while a carrier is present.

## Circuit

arcwake_comp_pair holds the PMOS input pair, four fingers of pfet_01v8 (W 50, L 0.5) per side. It is drawn (layout/arcwake_comp_pair.tcl) as one row of six n-wells: a dummy finger, two wells of two INP fingers and two of INN fingers in the order A B B A, and a dummy finger. The two A wells are joined to WP and the two B wells to WN, and the dummies are shorted to WP on the left and WN on the right. The well of the INP device is WP and the well of the INN device is WN. Raising a well raises that device's threshold by (n_p - 1) times the step, with n_p - 1 near 0.25, so the comparator threshold moves by about a quarter of WP - WN.

The tail current runs from the stage's tail source through the ladder into the pair's common source (TAIL), so the ladder's taps and both wells ride on TAIL and not on VDD. A supply step therefore moves the wells with the pair's sources, and they no longer couple into INN.

arcwake_comp_stage contains the rest:

- a tail of six unit sources (3 nA) into TOP, the top of the ladder,
- PMOS cascodes with their gates on VSS, which keep the wide pair's drains off the gain node LN and need no bias,
- an NMOS mirror load (W 10, L 4) and a small clamp diode on LN (1/40 of the mirror), which set the first-stage gain near 30 and keep LN within 0.1 V above balance, so the stage recovers quickly from saturation,
- a second stage, one small lvt NMOS against three unit sources (1.5 nA), whose output X swings rail to rail,
- VBPS, the stage's own gate line, made from VBN by one unit diode on one unit sink (0.5 nA). The tail, the second stage's sources and the starved stage's source sit on it, so VBP carries only the bias core and I_det, and no DOUT edge or tail node loads it (notes/comparator-second-stage-kick.md),
- a current-starved stage (one unit source, one unit sink, 0.5 nA) whose limiting devices are bypassed once the buffer has switched, so its output snaps through the buffer's threshold. Its input devices are L 2, which keeps them off with X 30 mV from a rail at fast and halves the gate charge that X moves on an edge (notes/comparator-delay-slow.md),
- a buffer of two inverters that drives DOUT.

arcwake_ladder is a string of res_xhigh_po units (W 0.35, L 86, 0.63 MOhm each) carrying the 3 nA tail current from TOP down to TAIL. Thirty-three units hold the taps, 1.9 mV apart, and a foot of sixteen units' length (one device, L 1376) keeps every tap 25 mV or more above TAIL, where the body effect is still near linear. Each res_xhigh_po instance costs the simulator several transistors' time, so the foot, which needs no taps, is a single device. A five-level tree of PMOS pass devices puts tap SEL on WP (tap 0 is the lowest), and WN is tap 31, one unit below TOP. Each select line has its own inverter for its complement. The ladder's resistors are the reference resistor's type and its current is a reference current, so the step follows n V_T ln K and not the resistor corner.

At the reset code 10000b WP sits on tap 16, which with the pair's own systematic offset puts the threshold about 10 mV below INP at tt (Results). That distance is set by the detector's noise, not by the smallest step (false-wakeups.md, notes/ladder-reset-threshold.md). Code 31 puts WP on WN, at the top of the trim range (Results).

## Ports

| cell | ports, in order |
|---|---|
| arcwake_comp_pair | TAIL INP INN DP DN WP WN |
| arcwake_comp_stage | VDD VSS TOP DP DN VBN OUT |
| arcwake_ladder | VDD VSS TOP TAIL SEL4 SEL3 SEL2 SEL1 SEL0 WP WN |
| arcwake_comparator | VDD VSS INP INN SEL4 SEL3 SEL2 SEL1 SEL0 VBN OUT |

spice/arcwake_comparator.spice joins the pair, the ladder and the stage.

## Currents

| branch | current at tt |
|---|---|
| tail, through the ladder | 3 nA |
| second stage, DOUT high | 1.5 nA |
| second stage, DOUT low | leakage |
| VBPS line | 0.5 nA |
| starved stage and buffer, static | 1 to 3 pA |

The starved stage and the buffer draw current only on an edge. A rising edge of DOUT takes 0.47 to 0.57 pC from VDD including the 0.4 pF load, a falling edge 0.01 to 0.09 pC.

The stated maximum load on DOUT is one sky130_fd_sc_hd__inv_1 and 0.4 pF (board_dout).

## Results

The comparator's rows (offset_sigma, offset_sigma_corners, trim_range_low, trim_range_high, trim_step, tail_headroom and comparator_delay) are in the datasheet's table, from the CI run of commit 34b265b with the input pair extracted and the stage, the ladder and the bias block schematic. The delay there is 127.6, 137.6 and 121.5 us at tt, slow and fast on the detector's VREF. The trim bench reads the threshold on downward ramps, so it includes about 0.2 mV of lag, while the delay bench averages a downward and an upward ramp.

## Caveats

- The worst delay is the rising edge at the slow corner (137.6 us against 150 us, 145.3 us with the resistors' temperature coefficient). LN is clamped above balance only, so on that edge the mirror device first has to leave triode, and X then slews on the small excess of MG's current (notes/comparator-delay-slow.md).
- The wide pair puts about 160 fF on each of INP and INN (gate capacitance at the tt operating point, mostly to the well). The detector's follower drives INN and C_ext holds INP.
- ngspice drops the temperature coefficient of res_xhigh_po. The step depends on the product of the ladder resistance and the reference current, in which the coefficient cancels, so the trim figures should hold with it.
- The crossings of the corners are in crossings.md. Mismatch runs at tt, slow and fast, on the offset bench only.
