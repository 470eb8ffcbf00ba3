# arcwake

arcwake is a nanowatt 868 MHz OOK wake-up front end for SKY130. It turns a millivolt carrier at RFIN into a 1 kbit/s bitstream at DOUT and draws about 16.5 nA from a single 1.1 to 1.3 V supply. An active low-pass envelope detector rectifies the carrier and makes its own threshold reference VREF. A continuous-time comparator, whose threshold is set through the n-wells of its PMOS input pair, slices the detector's output. A five-bit resistor ladder trims that threshold, and a nanoamp beta-multiplier reference biases everything.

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

The figures below come from the CI run of commit 34b265b: `.ci/run` on a clean clone, which ran the measurement tests and `signoff run` on each configuration in signoff/ at the three corners, with the detector and the comparator input pair extracted (capacitance only) and the bias block, the comparator stage and the ladder schematic with estimated wire loads. signoff/arcwake_detector.toml and signoff/arcwake_comp_pair.toml ended SIGNOFF PASS. signoff/arcwake.toml ended SIGNOFF OPEN, with 84 of 87 rows met and the three planted faults caught; the three rows missed are listed in signoff/pending: startup_dip (6.47 ms at slow against 5 ms), and wakeup_check_code (84 a second at tt against 100 to 300) and wakeup_count (2.03 at tt against 0.2 to 2), where the noise bench's threshold search lands its comparator copy on a second operating state at code 29 (doc/notes/benches-noise-threshold-hold.md). doc/datasheet.md holds every row of that run at every corner with its source. The second CI run of commit ce8c3e6 gave the same figure in every row at every corner (doc/datasheet_table.py, run on it, wrote a table identical to the datasheet's); the first was compared on its three missed rows alone, which were the same.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| supply current, no input, trim register included (idle) | at most 40 nA | 15.37 nA | 11.89 nA | 21.63 nA | schematic, detector and pair extracted |
| 50 mV supply step, swing of OUTAMP - VREF (supply) | at most 1 mV | 0.52 mV | 0.57 mV | 0.50 mV | schematic, detector and pair extracted |
| 50 mV supply step, DOUT edges (supply) | 0 | 0 | 0 | 0 | schematic, detector and pair extracted |
| 7 mV packet across a step down and up, bit errors and extra edges (packet) | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, detector and pair extracted |
| comparator delay on the detector's VREF (delay) | at most 150 us | 127.6 us | 137.6 us | 121.5 us | schematic, detector and pair extracted |
| last DOUT edge after a dip to 0.3 V for 1 ms (startup) | at most 5000 ms | 4.43 ms | 8.25 ms | 0.03 ms | schematic, detector and pair extracted |

The run took 23.6 minutes on 8 cores and 133.7 core-minutes (user 132.8 and system 1.0 minutes of every process under `/usr/bin/time` on .ci/run), within the plan's 25 minutes and 200 core-minutes. `make check` gives signoff/arcwake.toml six cores and each block configuration one core beside it; on a machine with fewer than five cores the three run one after another on every core, so that no simulation waits for a core and nears its 30-minute time-out (doc/notes/benches-ci-core-sharing.md). Each bench's share, from every process's CPU time read from /proc while that run went on (129.1 core-minutes seen in all), all three corners together:

| bench | core-minutes | what it runs |
|---|---|---|
| packet | 37.6 | a 17 ms transient with a 1 MHz carrier at each corner, and the 9-bit supply-step case as a 10 ms run of its own |
| noise | 18.4 | the threshold search with the comparator copy, then the 100 ms counted transient without it |
| model | 12.0 | the loop, rectifier and threshold runs at each corner, the transistor step at tt, and the same for the planted comparator fault |
| rf868 (detector configuration) | 8.6 | the 868 MHz and 1 MHz runs on the extracted detector |
| supply | 8.2 | two 50 mV steps 50 ms apart |
| rf868 | 8.2 | the same runs in the whole-circuit configuration |
| offset (input pair configuration) | 8.0 | 30 mismatch samples at each corner |
| step | 8.0 | 5.5 ms of 1 MHz carrier |
| trim | 6.2 | one transient through the 32 codes |
| startup | 4.5 | four supply ramps and a dip |
| offset | 4.1 | 30 mismatch samples at tt |
| delay | 2.0 | threshold ramp and two steps |
| faults, flow, idle, settle, loop, bias, logic and the tests | under 3 each | |

The CPU times vary from run to run with the machine's load: the CI run of commit 63c4d29 (which ended SIGNOFF FAIL only because two rows listed in signoff/pending passed there), with the same benches but for the noise bench's search, took 173.3 core-minutes and 31 minutes, the step bench 14.9 core-minutes in it against 8.0 here. The 17 ms packet is the longest single run, 11 CPU-minutes a corner in the slower of the two. Two CI runs of commit ce8c3e6, whose benches and decks are those of commit fd2c921 (124.0 core-minutes), took 35.3 and 38.1 minutes and 202.9 and 216.0 core-minutes, above the plan's 200, and the 17 ms packet 12.7 minutes of wall time at tt in the second. In the same hour the step bench at tt took 193 s of CPU time alone on one thread (`signoff sim`), which points to the machine's speed, not the benches; at that speed a 2-core machine would need about 110 minutes of CI's 120 (an estimate, not run). The budget is listed in signoff/pending.

## Layout

The detector and the comparator input pair are drawn by layout/arcwake_detector.tcl and layout/arcwake_comp_pair.tcl, which place the kit's devices with Magic's generators and draw every wire themselves. `make layouts` builds them into build/layout. Both pass Magic's full DRC and the kit's KLayout deck with no error and match their schematics in netgen (signoff's drc and lvs checks in the CI run of commit 34b265b).

| cell | size | area | wiring capacitance | arrangement |
|---|---|---|---|---|
| arcwake_detector | 80 x 227 um | 18,075 um^2 | 344 fF | R_fb as 32 equal res_xhigh_po segments of 221.25 um in one array, M1, M2 and MFC in one substrate ring, I_det (8) and I_fol (6) units in rows with a dummy at each end, the cascode MCAS along the top of the I_det row in its n-well, C_o and the bypass (four 17 x 17 um) as MIMs with their bottom plates on VSS |
| arcwake_comp_pair | 25 x 58 um | 1,443 um^2 | 252 fF | dummy, A, B, B, A, dummy over six n-wells, two fingers of W 50, L 0.5 in each active well, the A wells joined to WP and the B wells to WN, equal straps to TAIL, DP and DN |

The detector's row is its layout with the cascodes MCAS and MFC, which passed DRC in both decks and LVS in the CI run above (signoff/arcwake_detector.toml). X is wired clear of the n-well and of CAS, so its wiring couples 0.6 fF in all to VDD and to the nets that follow it (CAS, VBP and VBPC), where the layout without cascodes had 4.5 fF.

X, CAS, FD and FB1 to FB3 are labelled in the detector's top cell as well as every port, so the benches probe them by name. doc/img holds a picture of each layout, made by layout/render.py (`make images`).

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, builds the layouts and runs the main job, the packet bench at tt, printing the bits sent and received |
| `make check` | runs the measurement tests and `signoff run` on every configuration in signoff/ |
| `make layouts` | draws the detector and the input pair into build/layout |
| `make images` | renders doc/img from the built layouts |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make false-wakeups` | runs the noise bench at tt with its counted code forced to 31 down to 28, outside CI (doc/false-wakeups.md) |
| `make logic-netlist` | synthesises the trim register onto sky130_fd_sc_hd and writes its SPICE netlist for the idle bench |
| `make flow` | takes the trim register through the kit's OpenROAD flow into build/flow and prints its slack and violations |
| `make model-records` | runs the long records on the real-number model, outside CI (doc/model-records.md) |
| `make curves` | runs the step bench over the carrier amplitude at the three corners, outside CI |
| `make tempco` | runs the idle, bias, loop and delay benches at slow and fast with and without res_xhigh_po's temperature coefficient, outside CI (doc/tempco.md) |
| `make nodesets` | runs the whole circuit's operating point at the three corners and writes benches/nodesets*.spice from it |
| `make plots` | installs matplotlib in build/venv and draws the datasheet's curves into doc/img from a signoff run (RUNS=folder) |

The project needs `signoff`, the sign-off command installed on the design machine, together with xschem, ngspice, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `make check` ends with signoff's verdict for each configuration. Only SIGNOFF PASS is signed off. A row that is missed or a part not yet built ends a run SIGNOFF OPEN and must stand in signoff/pending, which CI prints. Two items of the plan that no row judges stand there now: the bias block's own 2 ms start-up target and the plan's 2 to 3 s window for R_fb C_ext. `.ci/run` is what CI calls.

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
| arcwake_bias | xschem/arcwake_bias.sch | beta multiplier, K = 8, 2 nA a branch, cascoded core with lvt units on VBP, cascode lines VBPC and VBNC, latched start-up, 18 pF filter from VBP to VDD |
| arcwake_detector | xschem/arcwake_detector.sch, layout/arcwake_detector.tcl | M1 and M2 (nfet_01v8_lvt), I_det 4 nA under one cascode (MCAS on VBPC), I_fol 3 nA with M2's drain cascoded (MFC on VBNC), R_fb 52 MOhm, C_o and RF bypass MIMs |
| arcwake_comp_pair | xschem/arcwake_comp_pair.sch, layout/arcwake_comp_pair.tcl | pfet_01v8 input pair, 100 um^2 a side, two n-wells a side in A B B A, with a dummy at each end |
| arcwake_comp_stage | xschem/arcwake_comp_stage.sch | tail source, cascodes, clamped NMOS load, second stage, starved stage and DOUT buffer, all on the stage's own gate line VBPS made from VBN |
| arcwake_ladder | xschem/arcwake_ladder.sch | res_xhigh_po string in the comparator's tail (33 tap units over a foot of 16 units' length), five-level PMOS tree for WP, WN on tap 31 |
| arcwake_comparator | spice/arcwake_comparator.spice | pair, ladder and stage |
| arcwake_afe | spice/arcwake_afe.spice | the four blocks |
| arcwake_trim | rtl/arcwake_trim.sv | five flip-flops loaded on TRIM_LD, reset to 10000b by RST_N, which must be asserted after every power-up (doc/trim-register.md) |
| arcwake_model | rtl/arcwake_model.sv | real-number model of arcwake_afe for Icarus Verilog (doc/model.md) |

Every current is a whole number of unit devices (W 1, L 16) on VBP, VBPS or VBN, each carrying 0.5 nA at tt. The units on VBP are pfet_01v8_lvt, so that the cascodes on VBPC fit under them at slow. doc/comparator.md describes the comparator and the ladder, and doc/notes/ holds a short note on each design failure met so far.

## Benches

The benches are plain ngspice decks in benches/, run by signoff at three corners: tt (1.2 V, 27 C), slow (ss, 1.1 V, 0 C, high resistors and capacitors) and fast (ff, 1.3 V, 70 C, low resistors and capacitors). The board parts are in benches/board.spice: the 47 nF C_ext with 50 mOhm ESR, 0.5 nH ESL, 1.5 nH of pin and package and an insulation resistance of 10 GOhm at 27 C that falls a decade per 100 C; the 868 MHz matching network (series 0.418 pF, shunt 23.8 nH of Q = 30, 1 pF of pin and pad); a 50 Ohm generator; SEL drivers of 1 kOhm; DOUT's maximum load; a copy of one reference branch whose current every bench that starts from an operating point prints; and a copy of the comparator, with its own ladder on the SEL lines, whose offset the noise bench sweeps on held copies of the IP's VREF and VBN to find a code's threshold. Packet benches use a 1 MHz carrier from the settled operating point.

ngspice's devices are silent in transient, so the noise of the detector enters the packet and noise benches as a seeded Gaussian sequence (trrandom) in series with the generator, whose density each deck sets from its own .noise so that OUTAMP carries the noise that .noise gives there (doc/false-wakeups.md).

Three simulator settings matter:
- The transient benches with a carrier use Gear integration with a 200 ns step limit. The trapezoidal rule rings on the stiff RF pin and reads the rectified step 4% high even at 50 ns, while Gear moves it by 0.2% between 200 ns and 50 ns (doc/notes/benches-integration.md).
- The bias block's start-up latch has an unstable balance point that an operating point can land on, and the ladder's res_xhigh_po string has false operating points (doc/notes/ladder-reset-threshold.md). Every deck that starts from an operating point therefore includes .nodeset files with the settled nodes of the blocks that it holds, and bounds the reference current that it runs on. `make nodesets` writes them (benches/nodesets*.spice) from operating points at the three corners, each node as a quadratic in the supply. A deck includes only the files whose nodes it has all of, because ngspice stops at a .nodeset on a missing node whose value is an expression (doc/notes/benches-nodeset-missing-node.md).

The Python measurements (benches/packet.py, settling.py, dout_watch.py, rf868.py and wakeups.py) have their own tests in tests/, which `make check` runs first.

## Estimated wire loads

Every internal net of the schematic leaf cells (bias, comparator stage, ladder) carries a capacitor to VSS named Cw_NET: 0.1 fF per um of route, where the route is taken as the half-perimeter of the net's devices laid side by side, plus 1 fF for each via stack, and 2 fF for a net with fewer than three devices, rounded to 1 fF. The detector and the input pair carry none, because they are simulated from their extracted layouts.

## Known limits

- ngspice drops res_xhigh_po's temperature coefficient. `make tempco` reruns the idle, bias, loop and delay benches at slow and fast on netlist copies whose resistor lengths carry it (doc/tempco.md). With it, on the schematic, the fast reference current is 3.08 nA and the idle current 24.0 nA, and the slow comparator delay is 145.3 us against 150 us.
- A leakage I_leak from VREF to VSS moves the threshold by I_leak R_fb, so C_ext must keep its insulation. The board part has 3.7 GOhm at 70 C, 37 pA at the fast corner's VREF of 0.137 V, which moves the threshold by 1.6 mV with R_fb at 44 MOhm, and the fast-corner packet bench receives every bit with it. C_ext must therefore keep at least 3.7 GOhm at 70 C. A leakier part has not been simulated.
- The kit's res_xhigh_po body makes no noise in .noise, so the noise bench adds the thermal noise of R_fb and of the reference resistor back through copies (doc/notes/detector-rfb-noise.md). In weak inversion the kit's pfet_01v8 reads 0.4 to 0.5 of 2qI in .noise and its nfet_01v8 about 1.6 times (doc/notes/bias-noise.md).
- The sensitivity and the false wake-up rate are estimates from .noise, not bit-error or event measurements. The counted check at a code near 200 crossings a second found 0.32 to 0.70 of the estimate, so the estimate is an upper bound there.
- The start-up latch's balance point is still in the circuit. Benches avoid it with a .nodeset and the reference current rows would catch an operating point on it.
