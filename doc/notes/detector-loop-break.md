# Breaking the detector loop

The loop bench was first planned with the usual break at M1's gate: a large inductor carrying the DC bias and a large capacitor carrying the test signal. That cannot be done from a bench, because the cell ties M1's gate, R_fb and the RF bypass to VREF internally.

## Fix

benches/loop.sp leaves the loop closed and takes its gain from two AC runs. The first drives a current into VREF and gives the forward gain a = OUTAMP/VREF. The second drives a current into OUTAMP and gives the return b = VREF/OUTAMP. T = -a b. Eliminating every other node, the closed loop's determinant is the product of the two self-admittances times 1 + T, so 1 + T has the closed loop's poles as its zeros. The operating point is the circuit's own.

A third run drives the pin. With the first run it solves OUTAMP = gain_fol X + c VREF, which gives the follower gain at a held VREF, as in the budget.

## Check against a real break

A copy of the schematic netlist with M1's gate on its own node, a 1 TH inductor to VREF and a 1 F capacitor to an AC source, gave at tt (plain ngspice, stand-in bias):

| method | crossover (Hz) | phase margin (deg) |
|---|---|---|
| L/C break in a modified copy | 3.607 | 90.73 |
| two closed-loop runs, benches/loop.sp | 3.597 | 90.89 |

The two differ at DC (65 against 55), because with the real break R_fb no longer loads the follower into the gate's own signal. The crossover is far above the R_fb C_ext pole, where C_ext holds VREF and both methods see the same follower load.

## Board part

A first attempt drove VREF with a source in series with C_ext's ground pin. The AC response was exactly zero. board_cext names its second port GND, and ngspice treats a node called GND as ground even inside a subcircuit, so the source was shorted. VREF is now driven with a current instead.
