* arcwake bench parts: the board around the IP

* EXTERNAL FILTER CAPACITOR ON VREF
* 47 nF X7R 0402 with its ESR, ESL and leakage, reached through pin and package.
* The insulation resistance is 10 GOhm at 27 C and falls a decade per 100 C, as the typical
* insulation resistance against temperature curves of X7R datasheets do (1.01^tce = 10^-0.01),
* so it is 18.6 GOhm at 0 C and 3.7 GOhm at 70 C.
.subckt board_cext PIN VSS
lpin PIN pad 1.5n
resr pad esl 0.05
lesl esl top 0.5n
cext top VSS 47n
rleak top VSS 10g tce=-2.314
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

* REFERENCE CURRENT OBSERVER
* A copy of one reference branch (four lvt unit sources on VBP) fed from its own supply, so that
* the IP's supply current is unchanged. i(v.NAME.vsense) is the branch current, 2 nA at tt.
.subckt board_observer VBP SUPPLY
xunit1 drain VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2 drain VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3 drain VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4 drain VBP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense drain mid 0
bmid mid 0 v = v(SUPPLY) / 2
.ends board_observer

* COMPARATOR COPY FOR THE THRESHOLD
* A copy of the comparator, with its own ladder on the IP's SEL lines, on the IP's VREF and a
* buffered copy of the IP's VBN. Its INN sits at VREF plus the value of voffset, which the bench
* moves by bisection until the second stage sits at mid-supply; INN - VREF is then the threshold
* of the code, and ACIN drives INN for the small-signal response about that point. Near its trip
* point the copy's second stage swings with all its gain, and on the IP's own gate line it would
* put that noise into the detector, so it sees VBN only through the buffer.
.subckt board_threshold VDD VREF VBN SEL4 SEL3 SEL2 SEL1 SEL0 ACIN
bvbn vbn_copy 0 v = v(VBN)
xcomp VDD 0 VREF INN SEL4 SEL3 SEL2 SEL1 SEL0 vbn_copy OUT arcwake_comparator
xload OUT VDD 0 board_dout
voffset offset 0 0
binn INN 0 v = v(VREF) + v(offset) + v(ACIN)
.ends board_threshold
