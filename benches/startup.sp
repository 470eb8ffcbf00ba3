startup: reference start-up from supply ramps of 100 us, 20 ms and 1 us and after a dip to 0.3 V, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

* SUPPLIES
* The dip stays beyond the end of the run until a case moves it in. The supply starts at
* start times its final value: 0 for the ramps, 1 for the dip and the tails.
.param ramp=100u dip_start=10 dip_level=0.3 start=0
vdd vdd 0 pwl(0 {start*vdd} {ramp} {vdd} {dip_start} {vdd} {dip_start+5u} {dip_level}
+ {dip_start+1.005m} {dip_level} {dip_start+1.01m} {vdd})
vboard vboard 0 pwl(0 {start*vdd} {ramp} {vdd} {dip_start} {vdd} {dip_start+5u} {dip_level}
+ {dip_start+1.005m} {dip_level} {dip_start+1.01m} {vdd})

* IP AT THE RESET CODE
* The trim register's output rises with the supply.
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe
rsel4 vdd sel4 1k
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* OPERATING POINTS AT THE FULL SUPPLY
* The dip and the tails start from an operating point at the full supply, which for the dip
* holds C_ext as charged as the detector loop leaves it. The settled nodes of the whole circuit
* keep that operating point off the latch's balance point and the ladder's false states. The
* ramps start from zero supply, where the nodesets release to the one solution.
.include benches/nodesets.spice

* VREF HELD FOR A TAIL'S START
* A tail starts from the operating point at the full supply with VREF held, through 1 Ohm,
* where its case's own run ended, and the hold lets go within 1 ns. Elsewhere hold is 0 and
* the element carries nothing.
.param hold=0 vref_hold=0
vhold hold_on 0 pwl(0 {hold} 1n 0)
bhold vref 0 i = v(hold_on) * (v(vref) - vref_hold)

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout
rgen rfin 0 50

* LINE OBSERVERS
* One unit source on VBP and one unit sink on VBN show the current that every consumer copies.
* VBPC and VBNC are gate lines and are watched as voltages.
xobserve_p drain_p xafe.vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vobserve_p drain_p mid 0
xobserve_n drain_n xafe.vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vobserve_n mid drain_n 0
bmid mid 0 v = v(vdd) / 2
.save v(vdd) v(xafe.vbp) v(xafe.vbn) v(xafe.vbpc) v(xafe.vbnc) i(vobserve_p) i(vobserve_n)
+ v(dout) v(xafe.outamp) v(vref) v(xafe.xcomp.wp) v(xafe.xcomp.wn)

.control
set num_threads=1
set wr_singlescale

* DOUT WATCH
* Every case also writes v(vdd), DOUT, OUTAMP - VREF, VREF and WN - WP for benches/dout_watch.py.
* After a ramp the detector loop takes up to about 2 s at slow to charge C_ext through R_fb,
* so each ramp case gets a tail that shows where the loop ends. A tail starts where its case's
* run ends, from the operating point at the full supply with VREF held at that run's last
* value, and runs 3 s on steps of up to 5 ms. Its clock starts at the run's end. Ten ms after
* the supply arrives the bias lines and the ladder have settled and OUTAMP follows VREF within
* microseconds, so that operating point is the run's last state, which dout_watch.py checks.
* A tail does not simulate the ramp again: the ladder's res_xhigh_po string falls into false
* states (WN - WP of hundreds of mV, WN above VDD) through a ramp taken on long steps, and at
* slow after the dip on steps of 5 us, where DOUT cannot rise (doc/notes/benches-startup-dout.md).

* RAMP OF 100 US
* Gear integration, because the trapezoidal rule rings in the currents of capacitive nodes.
option method=gear
tran 1u 10m
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
let vsg_vbpc = v(vdd) - v(xafe.vbpc)
let vgs_vbnc = v(xafe.vbnc)
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup.txt i_vbp_na i_vbn_na vsg_vbp vgs_vbn vsg_vbpc vgs_vbnc
wrdata startup_dout.txt v(vdd) v(dout) ovr v(vref) taps

* its tail
* Gear is set again after every reset, because reset drops the options set in this block.
let vref_run = v(vref)
let vref_end = vref_run[length(vref_run) - 1]
alterparam vref_hold = $&vref_end
alterparam hold = 1
alterparam start = 1
reset
option method=gear
tran 1m 3 0 5m
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_dout_tail.txt v(vdd) v(dout) ovr v(vref) taps

* DIP FROM THE SETTLED STATE
* The run starts from the operating point at the full supply, because only that holds C_ext
* at the charge that the detector loop settles to: a run from a ramp would need seconds. The
* lines are within 0.1% of their final values by 6 ms at slow, and every case runs on for
* at least 10 ms after the supply arrives, as long as the first, which settling.py checks.
* This one runs 63 ms after the supply returns, until OUTAMP - VREF has come back from below
* the threshold to within 5 mV of VREF at every corner. Steps of 20 us time DOUT's edges
* within 0.5 ms of runs at 2 us and 5 us.
alterparam hold = 0
alterparam dip_start = 1m
reset
option method=gear
tran 20u 65m 0 20u
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
let vsg_vbpc = v(vdd) - v(xafe.vbpc)
let vgs_vbnc = v(xafe.vbnc)
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_dip.txt v(vdd) i_vbp_na i_vbn_na vsg_vbp vgs_vbn vsg_vbpc vgs_vbnc
wrdata startup_dout_dip.txt v(vdd) v(dout) ovr v(vref) taps

* its tail
let vref_run = v(vref)
let vref_end = vref_run[length(vref_run) - 1]
alterparam vref_hold = $&vref_end
alterparam hold = 1
alterparam dip_start = 10
reset
option method=gear
tran 1m 3 0 5m
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_dout_dip_tail.txt v(vdd) v(dout) ovr v(vref) taps

* RAMP OF 20 MS
* Recorded from the start, because the core can start well before the end of the ramp.
alterparam hold = 0
alterparam start = 0
alterparam ramp = 20m
reset
option method=gear
tran 5u 30m 0 5u
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
let vsg_vbpc = v(vdd) - v(xafe.vbpc)
let vgs_vbnc = v(xafe.vbnc)
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_long_ramp.txt v(vdd) i_vbp_na i_vbn_na vsg_vbp vgs_vbn vsg_vbpc vgs_vbnc
wrdata startup_dout_long_ramp.txt v(vdd) v(dout) ovr v(vref) taps

* its tail
let vref_run = v(vref)
let vref_end = vref_run[length(vref_run) - 1]
alterparam vref_hold = $&vref_end
alterparam hold = 1
alterparam start = 1
reset
option method=gear
tran 1m 3 0 5m
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_dout_long_ramp_tail.txt v(vdd) v(dout) ovr v(vref) taps

* RAMP OF 1 US
alterparam hold = 0
alterparam start = 0
alterparam ramp = 1u
reset
option method=gear
tran 5u 10.001m 0 5u
let i_vbp_na = i(vobserve_p) * 1e9
let i_vbn_na = i(vobserve_n) * 1e9
let vsg_vbp = v(vdd) - v(xafe.vbp)
let vgs_vbn = v(xafe.vbn)
let vsg_vbpc = v(vdd) - v(xafe.vbpc)
let vgs_vbnc = v(xafe.vbnc)
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_short_ramp.txt v(vdd) i_vbp_na i_vbn_na vsg_vbp vgs_vbn vsg_vbpc vgs_vbnc
wrdata startup_dout_short_ramp.txt v(vdd) v(dout) ovr v(vref) taps

* its tail
let vref_run = v(vref)
let vref_end = vref_run[length(vref_run) - 1]
alterparam vref_hold = $&vref_end
alterparam hold = 1
alterparam start = 1
reset
option method=gear
tran 1m 3 0 5m
let ovr = v(xafe.outamp) - v(vref)
let taps = v(xafe.xcomp.wn) - v(xafe.xcomp.wp)
wrdata startup_dout_short_ramp_tail.txt v(vdd) v(dout) ovr v(vref) taps
.endc
.end
