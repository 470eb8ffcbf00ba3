step: rectified step at OUTAMP for 5 mV at 1 MHz, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice
.include benches/nodesets.spice

.param amp=5m carrier=1meg onset=0.5m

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

* REFERENCE OBSERVER
xobserve xafe.vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout
vgen gen 0 dc 0 ac 1 sin(0 {amp} {carrier} {onset})
rgen gen rfin 50

* THERMAL VOLTAGE
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1

* common-gate gain from the pin to OUTAMP, in band
ac dec 20 10 1k
let gain_cg = abs(v(xafe.outamp) / v(rfin))
meas ac cg_gain max gain_cg from=30 to=300
set cg_value = "$&cg_gain"

* step after 5 ms of carrier
* Gear integration, because the trapezoidal rule rings on the stiff RF pin and reads the step
* 4% high even at 50 ns. With Gear the step moves 0.2% from 200 ns to 50 ns.
option method=gear
tran 100n 5.5m 0 200n
meas tran vt find v(thermal) at=0
let drop = v(vref) - v(xafe.outamp)
meas tran rest avg drop from=0.1m to=0.5m
meas tran loaded avg drop from=5.4m to=5.5m
meas tran iref avg i(v.xobserve.vsense) from=0.1m to=0.5m
let i_ref_na = iref * 1e9
echo "i_ref_na = $&i_ref_na"
let vstep_mv = (loaded - rest) * 1e3
meas tran pin_rms rms v(rfin) from=5m to=5.5m
let law_mv = $cg_value * 2 * pin_rms * pin_rms / (4 * vt) * 1e3
let law_ratio = vstep_mv / law_mv
echo "vstep_mv = $&vstep_mv"
echo "law_mv = $&law_mv"
echo "law_ratio = $&law_ratio"
echo "cg_gain = $cg_value"
.endc
.end
