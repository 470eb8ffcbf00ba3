# arcwake

arcwake is a nanowatt 868 MHz OOK wake-up front end for SKY130. It turns a millivolt carrier at RFIN into a 1 kbit/s bitstream at DOUT and draws about 16 nA from a single 1.1 to 1.3 V supply. An active low-pass envelope detector rectifies the carrier and makes its own threshold reference VREF. A continuous-time comparator, whose threshold is set through the n-wells of its PMOS input pair, slices the detector's output. A five-bit resistor ladder trims that threshold, and a nanoamp beta-multiplier reference biases everything.

```
          VDD 1.1-1.3 V
 RFIN ---> detector ---- OUTAMP ----> comparator ----> buffer ----> DOUT
 (M1 source) |  ^                       ^  ^   ^
             |  +---- VREF --------------+  |   |
             |        |                     WP  WN
           C_ext   VBP VBN              ladder <--- SEL[4:0]
                      ^                     ^
                      +---- bias (beta multiplier + start-up) ----+
```

## Results

All figures below come from the schematic (no block is drawn yet), in the CI run of commit 7f7d781, repeated with the same figures on 5ef5c70: `make check` on a clean clone, which ran `signoff run signoff/arcwake.toml` at the three corners. That run ended SIGNOFF OPEN, with only the rows of signoff/pending failing. No figure here comes from an extracted layout or from the model.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| supply current, no input (idle) | at most 40 nA | 16.0 nA | 12.4 nA | 22.2 nA |
| rectified step, 5 mV at 1 MHz (step) | at least 3 mV | 13.6 mV | 15.9 mV | 10.8 mV |
| 868 MHz over 1 MHz rectified current (rf868) | at least 0.7 | 1.018 | 1.018 | 1.017 |
| sensitivity estimate (noise) | at most 6 mV | 4.09 mV | 3.68 mV | 4.74 mV |
| packet bit errors, 16 bits at 7 mV (packet) | 0 | 0 | 0 | 0 |
| offset sigma, 30 samples (offset) | at most 2 mV | 1.14 mV | | |
| trim range below the reset threshold (trim) | at least 6 mV | 9.63 mV | 8.98 mV | 11.07 mV |
| trim range above the reset threshold (trim) | at least 6 mV | 8.92 mV | 8.31 mV | 10.25 mV |
| largest trim step (trim) | at most 1 mV | 0.63 mV | 0.64 mV | 0.76 mV |
| reference start-up (startup) | at most 5 ms | 1.89 ms | 2.58 ms | 1.35 ms |
| detector start-up with C_ext (settle) | at most 5 s | 0.85 s | 1.54 s | 0.40 s |
| detector loop phase margin (loop) | at least 45 deg | 90.9 deg | 90.8 deg | 91.1 deg |

The project's own rows, from the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| comparator delay to 1.5 mV final overdrive (delay) | at most 150 us | 93 us | 120 us | 82 us |
| latest DOUT rise in the packet (packet) | at most 300 us | 75 us | 96 us | 61 us |
| latest DOUT fall in the packet (packet) | at most 600 us | 211 us | 290 us | 147 us |
| bias noise at M1's gate (noise) | at most 20 uV | 13.9 uV | 12.4 uV | 16.3 uV |
| follower gain X to OUTAMP (loop) | at least 0.6 | 0.707 | 0.708 | 0.701 |
| detector output pole (loop) | at least 1 kHz | 1.55 kHz | 1.11 kHz | 2.31 kHz |
| g_m1 R_o (loop) | at least 30 | 78.6 | 83.6 | 71.3 |
| detector source headroom (loop) | at least 100 mV | 206 mV | 257 mV | 138 mV |
| comparator tail headroom (trim) | at least 100 mV | 312 mV | 169 mV | 486 mV |

The step is 0.83 of the source-driven law at every corner (law_ratio, step bench). The fast-corner supply current, 22.2 nA as simulated, becomes about 24.6 nA once the reference resistor's temperature coefficient, which ngspice drops, is completed by hand (1.53 against the simulated 1.38 from tt to fast, doc/notes/bias-resistor.md), and the trim register's leakage of up to 6 nA at that corner is still to be added. The packet bench took 8.7 minutes at tt on one thread with one other simulation beside it, and 9 to 12 minutes a corner inside the CI run, where eight simulations share the machine. The whole CI run took 15 minutes on 8 cores.

The rows on the model, the trim register and its flow are not measured yet, and the packet and rf868 rows, which the specification states on the extracted core, are met on the schematic only. Both are listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells and runs the main job, the packet bench at tt, printing the bits sent and received |
| `make check` | runs the measurement tests and `signoff run signoff/arcwake.toml` |

The project needs `signoff`, the sign-off command installed on the design machine, together with xschem, ngspice and the sky130A PDK under `$PDK_ROOT`. `make check` ends with signoff's verdict. Only SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and everything that is not yet met or not yet built is listed in signoff/pending, which CI prints. `.ci/run` is what CI calls.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V |
| RFIN | input | source of M1; needs a DC path to VSS outside the IP (the matching network's shunt inductor) |
| VREF | inout | threshold reference and M1's gate; carries C_ext (47 nF) to VSS outside the IP |
| DOUT | output | high while a carrier is present; maximum load one sky130_fd_sc_hd__inv_1 plus 0.4 pF |
| SEL4 to SEL0 | input | threshold trim code, SEL4 the MSB; 10000b is the untrimmed code |

## Blocks

| cell | source | contents |
|---|---|---|
| arcwake_bias | xschem/arcwake_bias.sch | beta multiplier, K = 8, 2 nA a branch, latched start-up, 12 pF filter from VBP to VDD |
| arcwake_detector | xschem/arcwake_detector.sch | M1 and M2 (nfet_01v8_lvt), I_det 4 nA, I_fol 3 nA, R_fb 52 MOhm, C_o and RF bypass MIMs |
| arcwake_comp_pair | xschem/arcwake_comp_pair.sch | pfet_01v8 input pair, 100 um^2 a side, one n-well each, with dummies |
| arcwake_comp_stage | xschem/arcwake_comp_stage.sch | tail, cascodes, clamped NMOS load, second stage, starved stage, DOUT buffer |
| arcwake_ladder | xschem/arcwake_ladder.sch | 32 res_xhigh_po units fed with 2 nA, five-level PMOS tree for WP, WN at tap 19 |
| arcwake_comparator | spice/arcwake_comparator.spice | pair and stage |
| arcwake_afe | spice/arcwake_afe.spice | the four blocks |

Every current is a whole number of unit devices on VBP (pfet_01v8, W 1, L 16) or VBN (nfet_01v8, W 1, L 16), each carrying 0.5 nA at tt. doc/comparator.md describes the comparator and the ladder, and doc/notes/ holds a short note on each design failure met so far.

## Benches

The benches are plain ngspice decks in benches/, run by signoff at three corners: tt (1.2 V, 27 C), slow (ss, 1.1 V, 0 C, high resistors and capacitors) and fast (ff, 1.3 V, 70 C, low resistors and capacitors). The board parts are in benches/board.spice: the 47 nF C_ext with 50 mOhm ESR, 0.5 nH ESL, 1.5 nH of pin and package and 10 GOhm leakage; the 868 MHz matching network (series 0.418 pF, shunt 23.8 nH of Q = 30, 1 pF of pin and pad); a 50 Ohm generator; SEL drivers of 1 kOhm; and DOUT's maximum load. Packet benches use a 1 MHz carrier from the settled operating point.

Two simulator settings matter:
- The transient benches with a carrier use Gear integration with a 200 ns step limit. The trapezoidal rule rings on the stiff RF pin and reads the rectified step 4% high even at 50 ns, while Gear moves it by 0.2% between 200 ns and 50 ns (doc/notes/benches-integration.md).
- The bias block's start-up latch has an unstable balance point that an operating point can land on, so the whole-circuit decks start it released with a .nodeset.

The Python measurements (benches/packet.py, settling.py and rf868.py) have their own tests in tests/, which `make check` runs first.

## Estimated wire loads

Every internal net of a leaf cell carries a capacitor to VSS named Cw_NET: 0.1 fF per um of route, where the route is taken as the half-perimeter of the net's devices laid side by side, plus 1 fF for each via stack, and 2 fF for a net with fewer than three devices, rounded to 1 fF. They will be removed once the blocks are drawn and extracted.

## Known limits

- ngspice drops res_xhigh_po's temperature coefficient, so the reference current grows 1.38 times from tt to fast instead of 1.53 times. The fast-corner idle current is therefore also given with the coefficient completed by hand.
- The kit's res_xhigh_po body makes no noise in .noise, so the noise bench adds the thermal noise of R_fb and of the reference resistor back through copies (doc/notes/detector-rfb-noise.md). In weak inversion the kit's pfet_01v8 reads 0.4 to 0.5 of 2qI in .noise and its nfet_01v8 about 1.6 times (doc/notes/bias-noise.md).
- The sensitivity figure is an estimate from .noise by the specification's formula, not a bit-error measurement.
