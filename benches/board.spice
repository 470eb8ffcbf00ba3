* arcwake bench parts: the board around the IP

* EXTERNAL FILTER CAPACITOR ON VREF
* 47 nF X7R 0402 with its ESR, ESL and leakage, reached through pin and package
.subckt board_cext PIN GND
lpin PIN pad 1.5n
resr pad esl 0.05
lesl esl top 0.5n
cext top GND 47n
rleak top GND 10g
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
