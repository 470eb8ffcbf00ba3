# Trim register

rtl/arcwake_trim.sv holds the threshold trim code. It is five flip-flops that load TRIM[4:0] on a rising TRIM_LD and drive SEL[4:0] into the ladder. RST_N low clears it at once to 10000b, the untrimmed code. The flip-flops have no power-on reset and power up in any state, so RST_N must be asserted after every power-up. TRIM_LD is its clock and only toggles while a host writes, so the register draws leakage alone in operation.

| port | direction | function |
|---|---|---|
| clk | input | TRIM_LD, 10 MHz at most |
| rst_n | input | RST_N, asynchronous, active low |
| trim[4:0] | input | code to load |
| sel[4:0] | output | code held, to the ladder |

## Host timing

The host writes from a GPIO or a serial port. flow/arcwake_trim.sdc assumes:

- TRIM_LD at 10 MHz at most, 50 ns high and 50 ns low.
- TRIM changes only while TRIM_LD is low, from its falling edge on, and has settled 25 ns before the next rising edge.
- RST_N is released while TRIM_LD is low, with the same window. Its fall is not timed.
- SEL reaches the ladder within one TRIM_LD period (the ladder's tree settles in microseconds).

The 25 ns window covers the cells at 1.1 V, which no Liberty view of sky130_fd_sc_hd reaches. At ss and -40 C the kit's cells are about four times slower at 1.1 V than at 1.28 V in ngspice runs of single cells, which were not kept in the project.

## Flow

flow/run.sh takes the register through the kit's stock OpenROAD flow for sky130hd (`make flow`, or the command bench `flow` in signoff/arcwake.toml) and flow/slack.tcl reads the routed result.

| setting | value |
|---|---|
| slow corner | sky130_fd_sc_hd__ss_n40C_1v28 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v56 |
| derate | 0.95 early, 1.05 late, on cells and nets |
| die | 50 x 50 um, core 40 x 40 um |
| seed | OR_SEED 7 |
| port buffers | none (DONT_BUFFER_PORTS), because every buffer adds leakage to a block that is idle |

The slow view is the lowest supply the kit's Liberty offers and does not bound 1.1 V, which the input window above covers instead. The fast view lies above the 1.3 V maximum, so it bounds hold from the safe side. The flow builds a clock tree of three clkbuf_8 and one clkbuf_1 for the five flip-flops. In the CI run of commit b0a2d57 the setup slack is 24.20 ns at the slow corner and 24.78 ns at the fast one, the hold slack 3.19 and 0.58 ns, and the router left no DRC or antenna violation.

## Leakage

The idle bench holds the five flip-flops of the synthesised netlist (flow/synth.tcl onto the typical Liberty, build/logic/arcwake_trim.spice by flow/netlist_spice.py) as transistors on the IP's supply, reset to 10000b and then left with TRIM_LD low. Their current is printed as i_trim_na. The clock tree of the routed block is not in that netlist. Its Liberty leakage at ff, 100 C, 1.65 V is 0.38 of the flip-flops' (OpenROAD's report_power on the routed block), so the register's share at the fast corner grows by about that fraction.

The kit's Liberty gives 20.8 nW for a dfrtp_1 at ff, 100 C, 1.65 V (12.6 nA), while the combined SPICE models that signoff simulates give 0.48 nA for the same cell and state, and the kit's other ngspice model set gives 2.4 nA. At the fast corner of this IP (70 C, 1.3 V) the two SPICE sets give about 0.3 and 1.9 nA for the whole register. Both stay inside the 6 nA budget of the plan.

## Testbench

benches/logic_tb.sv runs the register around the real-number model at its default (typical) parameters, once on the RTL and once on the synthesised netlist with the kit's Verilog cell models (command bench `logic`, benches/logic.py). It checks:

- with RST_N low and TRIM and TRIM_LD unknown, SEL is 10000b and nothing at the outputs is unknown, and it stays so after the release while TRIM is still unknown;
- a 7 mV carrier at the reset code raises DOUT, which falls after it;
- every code loads on the rising edge, in ascending, descending and a fixed pseudo-random order, and is kept after the falling edge;
- TRIM is not taken while TRIM_LD is high, on its falling edge or while it is low;
- RST_N falling clears the register within 5 ns and an edge of TRIM_LD during reset is ignored;
- the model's trip level rises with every code by at most 1 mV, and spans at least 6 mV each side of 10000b.

It prints failures (row logic_bench) and reset_unknowns, the output samples that were unknown after reset (row logic_reset). The planted fault tests/faults/trim_load_falling_edge.patch loads on the falling edge instead, and fails logic_bench (161 failures on the RTL view in a run of the bench on a patched copy).
