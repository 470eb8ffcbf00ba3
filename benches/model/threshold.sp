* model run: comparator trip points at codes 0, 16 and 31, and its response to a 5 mV step

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS AND LADDER
* SEL steps 0, 10000b, 11111b, each held for one ramp period, from 1 kOhm logic drivers with
* 10 ns edges. The step mode holds 10000b.
.param mode=0 trip=0
xbias vdd 0 vbp vbn arcwake_bias
xladder vdd 0 vbn sel4 sel3 sel2 sel1 sel0 wp wn arcwake_ladder
bcode4 code4 0 v = {vdd} * (mode > 0.5 ? 1 : min(1, max(0, (time - period) / 10n)))
bcode3 code3 0 v = {vdd} * (mode > 0.5 ? 0 : min(1, max(0, (time - 2 * period) / 10n)))
rsel4 code4 sel4 1k
rsel3 code3 sel3 1k
rsel2 code3 sel2 1k
rsel1 code3 sel1 1k
rsel0 code3 sel0 1k
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* LADDER STARTED NEAR ITS TAPS
* The string has false operating points (doc/notes/ladder-reset-threshold.md).
.nodeset v(wp)={vdd-0.072} v(wn)={vdd-0.007}

* COMPARATOR ON THE DETECTOR'S REST LEVEL
xcomp vdd 0 inp inn wp wn vbp vbn dout arcwake_comparator
xload dout vboard 0 board_dout
vinp inp 0 {vref_op}

* INN
* In each code period INN ramps from 40 mV above VREF's rest level to 40 mV below it and back at
* 8 mV/ms, wide enough for a trip point of either sign at any code; the mean of the two trip
* points cancels the comparator's lag. The step mode then moves INN from 5 mV above the reset
* trip point to 5 mV below it and back.
bramp ramp 0 v = vref_op + 40m - 80m * min(1, (time - period * floor(time / period)) / (period / 2))
+ + 80m * max(0, (time - period * floor(time / period)) / (period / 2) - 1)
vstep step 0 pwl(0 {vref_op+trip+5m} 2m {vref_op+trip+5m} 2.00001m {vref_op+trip-5m}
+ 4m {vref_op+trip-5m} 4.00001m {vref_op+trip+5m})
bdrive drive 0 v = mode > 0.5 ? v(step) : v(ramp)
rdrive drive inn 1k

.control
set num_threads=1

* TRIP POINTS
tran 10u @span@
let half = v(vdd)[0] / 2
set half_text = "$&half"
let trips = vector(3)
let index = 0
let missed = 0
while index < 3
  let start = index * @period@
  let middle = start + @period@ / 2
  let stop = start + @period@
  let tdown = -1
  let tup = -1
  meas tran tdown when v(dout)=$half_text rise=1 from=$&start to=$&middle
  meas tran tup when v(dout)=$half_text fall=1 from=$&middle to=$&stop
  if (tdown > start) & (tdown < middle) & (tup > middle) & (tup < stop)
    meas tran vdown find v(inn) at=$&tdown
    meas tran vup find v(inn) at=$&tup
    let trips[index] = ((vdown + vup) / 2 - @vref_op@) * 1000
  else
    echo "no trip in code period $&index"
    let missed = missed + 1
  end
  let index = index + 1
end
meas tran iref avg i(v.xobserve.vsense) from=0.1m to=0.5m
let i_ref_na = iref * 1e9
if missed > 0
  echo "threshold: $&missed code periods did not trip"
  quit 1
end
let trip0_mv = trips[0]
let trip16_mv = trips[1]
let trip31_mv = trips[2]
print trip0_mv trip16_mv trip31_mv i_ref_na

* STEP RESPONSE AT 10000B
alterparam mode = 1
let trip_v = trip16_mv / 1000
set trip_text = "$&trip_v"
let level = @vref_op@ + trip_v
set level_text = "$&level"
alterparam trip = $trip_text
reset
tran 1u 6m
meas tran tin_rise when v(inn)=$level_text fall=1 from=1.9m to=2.1m
meas tran tout_rise when v(dout)=$half_text rise=1 from=1.9m to=4m
meas tran tin_fall when v(inn)=$level_text rise=1 from=3.9m to=4.1m
meas tran tout_fall when v(dout)=$half_text fall=1 from=3.9m to=6m
let t_rise_us = (tout_rise - tin_rise) * 1e6
let t_fall_us = (tout_fall - tin_fall) * 1e6
print t_rise_us t_fall_us
.endc
