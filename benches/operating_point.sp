operating_point: settled node voltages of the whole circuit at the reset code, for benches/nodesets.py
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

* A 100 us supply ramp from zero needs no operating point, and a 10 pF capacitor in place of
* C_ext lets VREF settle within the run. Capacitance does not change the settled voltages.
vdd vdd 0 pwl(0 0 100u {vdd})
vboard vboard 0 {vdd}

* IP AT THE RESET CODE
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe
rsel4 vdd sel4 1k
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* BOARD
cref vref 0 10p
xload dout vboard 0 board_dout
rgen rfin 0 50

.control
set num_threads=1
set filetype=ascii
option method=gear
* Every node is kept, over the last 0.1 ms only.
tran 10u 30m 29.9m
write operating_point.raw
let settled = abs(v(vref)[length(vref) - 1] - v(xafe.outamp)[length(vref) - 1]) * 1e3
echo "outamp_offset_mv = $&settled"
.endc
.end
