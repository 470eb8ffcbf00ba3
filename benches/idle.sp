idle: supply current with no input, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* IP AT THE RESET CODE
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe
xsel4 sel4 0 board_sel level={vdd}
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* LADDER STARTED NEAR ITS TAPS
* The string has false operating points (doc/notes/ladder-reset-threshold.md).
.nodeset v(xafe.wp)={vdd-0.036} v(xafe.wn)={vdd-0.007}
xobserve xafe.vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* START-UP LATCH RELEASED
* The latch has an unstable balance point that an operating point can land on.
.nodeset v(xafe.xbias.sense)={vdd} v(xafe.xbias.start)=0

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout
rgen rfin 0 50

* The current is averaged over a transient because a failed operating point would pass unseen.
.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings in the currents of capacitive nodes.
option method=gear
tran 10u 4m
meas tran isupply avg i(vdd) from=2m to=4m
meas tran iref avg i(v.xobserve.vsense) from=2m to=4m
let ivdd_na = -isupply * 1e9
let i_ref_na = iref * 1e9
echo "ivdd_na = $&ivdd_na"
echo "i_ref_na = $&i_ref_na"
.endc
.end
