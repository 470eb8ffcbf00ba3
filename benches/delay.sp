delay: comparator switching time from saturation for an input settling to a 1.5 mV overdrive
.include spice/arcwake_comparator.spice
.include benches/board.spice

* Each edge starts from 2 ms of saturation (13.5 mV beyond the threshold) and steps through an RC of
* 200 us towards 1.5 mV beyond it on the other side. The delay runs from INN crossing the threshold
* to DOUT crossing mid-supply. The threshold is found first by a ramp down and up at 2 mV/ms, whose
* two trip points are averaged to cancel the comparator's lag.
.param vth=0 mode=0

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS AND LADDER AT 10000B
xbias vdd 0 vbp vbn arcwake_bias
xladder vdd 0 vbn sel4 sel3 sel2 sel1 sel0 wp wn arcwake_ladder
xsel4 sel4 0 board_sel level={vdd}
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* LADDER STARTED NEAR ITS TAPS
* The string has false operating points (doc/notes/ladder-reset-threshold.md).
.nodeset v(wp)={vdd-0.036} v(wn)={vdd-0.007}
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* COMPARATOR
xcomp vdd 0 inp inn wp wn vbp vbn dout arcwake_comparator
xload dout vboard 0 board_dout

* INPUTS
* mode 0 ramps INN for the threshold; mode 1 steps it with 1 us edges into 200 kOhm and 1 nF.
vinp inp 0 0.3
vramp ramp 0 pwl(0 0.296 0.5m 0.296 6.5m 0.284 7m 0.284 13m 0.296)
vstep step 0 pwl(0 {0.3+vth+13.5m} 1m {0.3+vth+13.5m} 1.001m {0.3+vth-1.5m}
+ 3m {0.3+vth-1.5m} 3.001m {0.3+vth-13.5m} 5m {0.3+vth-13.5m} 5.001m {0.3+vth+1.5m})
bsource drive 0 v = mode > 0.5 ? v(step) : v(ramp)
rsource drive inn 200k
csource inn 0 1n

* CHARGE METER
* The supply current charges 1 pF, so 1 V on QM is 1 pC. Its 1 GOhm leak (1 ms) carries the steady
* current, so only the charge of an edge shows as a step.
fmeter qm 0 vdd 1
cmeter qm 0 1p
rmeter qm 0 1g

.control
set num_threads=1

* THRESHOLD
tran 5u 13m
let half = v(vdd)[0] / 2
meas tran vdown find v(inn) when v(dout)=$&half rise=1
meas tran vup find v(inn) when v(dout)=$&half fall=1
let vth_mv = (vdown + vup) / 2 * 1000 - 300
let lag_mv = (vup - vdown) / 2 * 1000
let vth = vth_mv / 1000
let vcross = 0.3 + vth
set vth_text = "$&vth"
set cross_text = "$&vcross"
set half_text = "$&half"
meas tran iref avg i(v.xobserve.vsense) from=0.1m to=0.5m
let i_ref_na = iref * 1e9
print vth_mv
print lag_mv
print i_ref_na

* EDGES
alterparam mode = 1
alterparam vth = $vth_text
reset
tran 1u 7m
meas tran tin_rise when v(inn)=$cross_text fall=1 from=1m to=3m
meas tran tout_rise when v(dout)=$half_text rise=1 from=1m to=3m
meas tran tin_fall when v(inn)=$cross_text rise=1 from=5m to=7m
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
