* arcwake bench parts: the board around the IP

* EXTERNAL FILTER CAPACITOR ON VREF
* 47 nF X7R 0402 with its ESR, ESL and leakage, reached through pin and package
.subckt board_cext PIN VSS
lpin PIN pad 1.5n
resr pad esl 0.05
lesl esl top 0.5n
cext top VSS 47n
rleak top VSS 10g
.ends board_cext

* DOUT LOAD
* one kit inverter at the wake-up controller's input plus the stated wire and gate load
.subckt board_dout DOUT VDD VSS
xload DOUT VSS VSS VDD VDD dout_b sky130_fd_sc_hd__inv_1
cwire DOUT VSS 0.4p
.ends board_dout

* TRIM CODE DRIVER
* a logic output holding one SEL pin through its 1 kOhm output resistance
.subckt board_sel PIN VSS level=0
vdrv drv VSS {level}
rdrv drv PIN 1k
.ends board_sel

* 868 MHZ MATCHING NETWORK
* A 50 Ohm generator behind a series C and a shunt L of Q = 30 (its loss as a series resistor),
* matched at 868 MHz into 1 pF of pin, pad and ESD capacitance. The inductor is the pin's DC path.
.subckt board_match868 GEN PIN
rsource GEN series 50
cseries series PIN 0.418p
lshunt PIN loss 23.8n
rloss loss 0 4.33
cpad PIN 0 1p
.ends board_match868

* DIRECT DRIVE
* the same pin and pad capacitance, driven straight from a 50 Ohm generator
.subckt board_direct GEN PIN
rsource GEN PIN 50
cpad PIN 0 1p
.ends board_direct

* TRIM CODE COUNTER BIT
* a logic output that toggles one SEL pin every half period through its 1 kOhm output resistance,
* low for the first half period; bit k of a counter has half = 2^k code periods
.subckt board_sel_bit PIN VSS high=1.2 half=1m
vdrv drv VSS pulse(0 {high} {half} 10n 10n {half-10n} {2*half})
rdrv drv PIN 1k
.ends board_sel_bit
