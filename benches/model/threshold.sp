* model run: comparator trip points at codes 0, 16 and 31, and its response to a 5 mV step
.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice
.include benches/nodesets_comparator.spice

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS
.param mode=0 trip=0
xbias vdd 0 vbp vbn vbpc vbnc arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* DETECTOR WITH ITS BOARD
* INP is the detector's own VREF, held by C_ext, as in the IP.
xdet vdd 0 rfin vref outamp vbp vbn vbpc vbnc arcwake_detector
xcext vref 0 board_cext
rgen rfin 0 50

* COMPARATOR
* SEL steps 0, 10000b, 11111b, each held for one ramp period, from 1 kOhm logic drivers with
* 10 ns edges. The step mode holds 10000b.
xcomp vdd 0 vref inn sel4 sel3 sel2 sel1 sel0 vbn dout arcwake_comparator
bcode4 code4 0 v = {vdd} * (mode > 0.5 ? 1 : min(1, max(0, (time - period) / 10n)))
bcode3 code3 0 v = {vdd} * (mode > 0.5 ? 0 : min(1, max(0, (time - 2 * period) / 10n)))
rsel4 code4 sel4 1k
rsel3 code3 sel3 1k
rsel2 code3 sel2 1k
rsel1 code3 sel1 1k
rsel0 code3 sel0 1k
xload dout vboard 0 board_dout

* CODE AT THE OPERATING POINT
* The block nodesets hold the tree at 10000b. The ramps start at code 0, with WP on the bottom
* tap, so these two nodes are set again for them.
.nodeset v(xcomp.wp)={mode > 0.5 ? 0.8018-1.4194*(vdd-1.2)-2.6083*(vdd-1.2)**2 : 0.7717-1.4594*(vdd-1.2)-2.5755*(vdd-1.2)**2}
.nodeset v(xcomp.xladder.sel4_b)={mode > 0.5 ? 0 : vdd}

* INN
* In each code period INN ramps from 40 mV above VREF to 40 mV below it and back at 8 mV/ms,
* wide enough for a trip point of either sign at any code; the mean of the two trip points
* cancels the comparator's lag. The step mode then moves INN from 5 mV above the reset trip
* point to 5 mV below it and back. LEVEL is VREF plus that trip point, for the crossings.
bramp ramp 0 v = 40m - 80m * min(1, (time - period * floor(time / period)) / (period / 2))
+ + 80m * max(0, (time - period * floor(time / period)) / (period / 2) - 1)
vstep step 0 pwl(0 {trip+5m} 2m {trip+5m} 2.00001m {trip-5m} 4m {trip-5m} 4.00001m {trip+5m})
bdrive drive 0 v = v(vref) + (mode > 0.5 ? v(step) : v(ramp))
rdrive drive inn 1k
blevel level 0 v = v(vref) + trip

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
    meas tran vref_down find v(vref) at=$&tdown
    meas tran vup find v(inn) at=$&tup
    meas tran vref_up find v(vref) at=$&tup
    let trips[index] = ((vdown - vref_down) + (vup - vref_up)) / 2 * 1000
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
alterparam trip = $trip_text
reset
tran 1u 6m
meas tran tin_rise when v(inn)=v(level) fall=1 from=1.9m to=2.1m
meas tran tout_rise when v(dout)=$half_text rise=1 from=1.9m to=4m
meas tran tin_fall when v(inn)=v(level) rise=1 from=3.9m to=4.1m
meas tran tout_fall when v(dout)=$half_text fall=1 from=3.9m to=6m
let t_rise_us = (tout_rise - tin_rise) * 1e6
let t_fall_us = (tout_fall - tin_fall) * 1e6
print t_rise_us t_fall_us
.endc
