settle: detector start-up with the external capacitor from a 100 us supply ramp, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 100u {vdd})
vboard vboard 0 pwl(0 0 100u {vdd})

* IP AT THE RESET CODE
* The trim register's output rises with the supply.
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe
rsel4 vdd sel4 1k
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout
rgen rfin 0 50

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings in the currents of capacitive nodes.
option method=gear
set wr_singlescale
tran 1m 8 0 20m
wrdata settle.txt v(vref)
.endc
.end
