delay: comparator switching time from saturation for an input settling to a 1.5 mV overdrive
.include spice/arcwake_comparator.spice
.include benches/board.spice
.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice
.include benches/nodesets_comparator.spice

* Each edge starts from 2 ms of saturation (13.5 mV beyond the threshold) and steps through an RC of
* 200 us towards 1.5 mV beyond it on the other side. The delay runs from INN crossing the threshold
* to DOUT crossing mid-supply. The threshold is found first by a ramp down and up at 2 mV/ms, whose
* two trip points are averaged to cancel the comparator's lag. Every level is taken from VREF.
.param vth=0 mode=0

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS
xbias vdd 0 vbp vbn vbpc vbnc arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* DETECTOR WITH ITS BOARD
* INP is the detector's own VREF, held by C_ext, as in the IP.
xdet vdd 0 rfin vref outamp vbp vbn vbpc vbnc arcwake_detector
xcext vref 0 board_cext
rgen rfin 0 50

* COMPARATOR AT 10000B
xcomp vdd 0 vref inn sel4 sel3 sel2 sel1 sel0 vbn dout arcwake_comparator
xsel4 sel4 0 board_sel level={vdd}
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0
xload dout vboard 0 board_dout

* INN
* mode 0 ramps INN from 4 mV to 18 mV below VREF and back for the threshold, mode 1 steps it
* with 1 us edges into 200 kOhm and 1 nF. LEVEL is VREF plus the threshold, for the crossings.
vramp ramp 0 pwl(0 -4m 0.5m -4m 7.5m -18m 8m -18m 15m -4m)
vstep step 0 pwl(0 {vth+13.5m} 1m {vth+13.5m} 1.001m {vth-1.5m}
+ 3m {vth-1.5m} 3.001m {vth-13.5m} 5m {vth-13.5m} 5.001m {vth+1.5m})
bsource drive 0 v = v(vref) + (mode > 0.5 ? v(step) : v(ramp))
rsource drive inn 200k
csource inn 0 1n
blevel level 0 v = v(vref) + vth

* CHARGE METER
* The supply current charges 1 pF, so 1 V on QM is 1 pC. Its 1 GOhm leak (1 ms) carries the steady
* current, so only the charge of an edge shows as a step.
fmeter qm 0 vdd 1
cmeter qm 0 1p
rmeter qm 0 1g

.control
set num_threads=1

* THRESHOLD
tran 5u 15m
let half = v(vdd)[0] / 2
meas tran tdown when v(dout)=$&half rise=1
meas tran tup when v(dout)=$&half fall=1
meas tran vdown find v(inn) at=tdown
meas tran vref_down find v(vref) at=tdown
meas tran vup find v(inn) at=tup
meas tran vref_up find v(vref) at=tup
let vth_mv = ((vdown - vref_down) + (vup - vref_up)) / 2 * 1000
let lag_mv = ((vup - vref_up) - (vdown - vref_down)) / 2 * 1000
let vth = vth_mv / 1000
set vth_text = "$&vth"
set half_text = "$&half"
meas tran iref avg i(v.xobserve.vsense) from=0.1m to=0.5m
meas tran vref_v avg v(vref) from=0.1m to=0.5m
let i_ref_na = iref * 1e9
print vth_mv
print lag_mv
print i_ref_na
print vref_v

* EDGES
alterparam mode = 1
alterparam vth = $vth_text
reset
tran 1u 7m
meas tran tin_rise when v(inn)=v(level) fall=1 from=1m to=3m
meas tran tout_rise when v(dout)=$half_text rise=1 from=1m to=3m
meas tran tin_fall when v(inn)=v(level) rise=1 from=5m to=7m
meas tran tout_fall when v(dout)=$half_text fall=1 from=5m to=7m
let t_rise_us = (tout_rise - tin_rise) * 1e6
let t_fall_us = (tout_fall - tin_fall) * 1e6
let t_delay_us = t_rise_us
if t_fall_us > t_rise_us
  let t_delay_us = t_fall_us
end
print t_rise_us
print t_fall_us
print t_delay_us

* CHARGE PER EDGE
* Rise of QM from 3 us before to 3 us after each DOUT edge. The rising edge includes the 0.48 pC
* that charges the load.
let b = tout_rise - 3u
let c = tout_rise + 3u
meas tran qb_rise find v(qm) at=$&b
meas tran qc_rise find v(qm) at=$&c
let b = tout_fall - 3u
let c = tout_fall + 3u
meas tran qb_fall find v(qm) at=$&b
meas tran qc_fall find v(qm) at=$&c
let q_rise_pc = qc_rise - qb_rise
let q_fall_pc = qc_fall - qb_fall
print q_rise_pc
print q_fall_pc
.endc
.end
