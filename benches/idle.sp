idle: supply current with no input, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice
.include benches/nodesets.spice
.include build/logic/arcwake_trim.spice

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* IP AT THE RESET CODE
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe

* TRIM REGISTER
* It shares the IP's supply through a zero-volt source of its own, which reads its share.
vtrim vdd vdd_trim 0
xtrim vdd_trim 0 trim_ld rst_n trim4 trim3 trim2 trim1 trim0 sel4 sel3 sel2 sel1 sel0 arcwake_trim
xtrim_ld trim_ld 0 board_sel level=0
xtrim4 trim4 0 board_sel level=0
xtrim3 trim3 0 board_sel level=0
xtrim2 trim2 0 board_sel level=0
xtrim1 trim1 0 board_sel level=0
xtrim0 trim0 0 board_sel level=0

* RESET
* RST_N is low through the operating point and released at 0.2 ms, so the register holds
* 10000b from its reset whatever state the operating point gave its latches.
vrst_n rst_drv 0 pwl(0 0 0.2m 0 {0.2m+10n} {vdd})
rrst_n rst_drv rst_n 1k

* REFERENCE OBSERVER
xobserve xafe.vbp vobserve board_observer
vobserve vobserve 0 {vdd}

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
meas tran itrim avg i(vtrim) from=2m to=4m
meas tran sel4_v find v(sel4) at=4m
meas tran sel3_v find v(sel3) at=4m
meas tran sel2_v find v(sel2) at=4m
meas tran sel1_v find v(sel1) at=4m
meas tran sel0_v find v(sel0) at=4m
let ivdd_na = -isupply * 1e9
let i_ref_na = iref * 1e9
let i_trim_na = itrim * 1e9
echo "ivdd_na = $&ivdd_na"
echo "i_ref_na = $&i_ref_na"
echo "i_trim_na = $&i_trim_na"
.endc
.end
