startup: reference start-up from supply ramps of 100 us, 20 ms and 1 us and after a dip to 0.3 V, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

* SUPPLIES
* The dip stays beyond the end of the run until a case moves it in.
.param ramp=100u dip_start=1 dip_level=0.3
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start+5u} {dip_level}
+ {dip_start+1.005m} {dip_level} {dip_start+1.01m} {vdd})
vboard vboard 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start+5u} {dip_level}
+ {dip_start+1.005m} {dip_level} {dip_start+1.01m} {vdd})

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
.save v(vdd) v(xafe.vbp) v(xafe.vbn) i(vobserve_p) i(vobserve_n)

.control
set num_threads=1
set wr_singlescale

* RAMP OF 100 US
* Gear integration, because the trapezoidal rule rings in the currents of capacitive nodes.
option method=gear
tran 1u 10m
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
wrdata startup.txt i_vbp_na i_vbn_na vsg_vbp vgs_vbn

* DIP FROM THE SETTLED STATE
* Gear is set again after every reset, because reset drops the options set in this block.
* The lines are within 0.1% of their final values by 6 ms at slow. Every case runs on for
* 10 ms after the supply arrives, as long as the first, which settling.py checks.
alterparam dip_start=6m
reset
option method=gear
tran 5u 17.01m 5m 5u
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
wrdata startup_dip.txt v(vdd) i_vbp_na i_vbn_na vsg_vbp vgs_vbn

* RAMP OF 20 MS
* Recorded from the start, because the core can start well before the end of the ramp.
alterparam dip_start=1
alterparam ramp=20m
reset
option method=gear
tran 5u 30m 0 5u
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
wrdata startup_long_ramp.txt v(vdd) i_vbp_na i_vbn_na vsg_vbp vgs_vbn

* RAMP OF 1 US
alterparam ramp=1u
reset
option method=gear
tran 5u 10.001m 0 5u
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
wrdata startup_short_ramp.txt v(vdd) i_vbp_na i_vbn_na vsg_vbp vgs_vbn
.endc
.end
