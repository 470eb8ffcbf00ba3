startup: reference start-up from a 100 us supply ramp, whole circuit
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

* LINE OBSERVERS
* One unit source on each bias line shows the current that every consumer copies.
xobserve_p drain_p xafe.vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vobserve_p drain_p mid 0
xobserve_n drain_n xafe.vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vobserve_n mid drain_n 0
bmid mid 0 v = v(vdd) / 2

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings in the currents of capacitive nodes.
option method=gear
set wr_singlescale
tran 1u 10m
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
wrdata startup.txt i_vbp_na i_vbn_na vsg_vbp vgs_vbn
.endc
.end
