trim: comparator threshold at each of the 32 codes, with its headroom
.include spice/arcwake_comparator.spice
.include benches/board.spice

* Every code period holds INN 5 mV above the expected threshold for 0.5 ms, then ramps it down
* by 10 mV in 4 ms. The expected threshold moves 0.6 mV per code from -9.6 mV at 10000b.
.param period=4.5m hold=0.5m

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS AND LADDER
* SEL counts from 0 to 31, one code per period, from 1 kOhm logic drivers with 10 ns edges.
xbias vdd 0 vbp vbn arcwake_bias
xladder vdd 0 vbn sel4 sel3 sel2 sel1 sel0 wp wn arcwake_ladder
xsel4 sel4 0 board_sel_bit high={vdd} half={16*period}
xsel3 sel3 0 board_sel_bit high={vdd} half={8*period}
xsel2 sel2 0 board_sel_bit high={vdd} half={4*period}
xsel1 sel1 0 board_sel_bit high={vdd} half={2*period}
xsel0 sel0 0 board_sel_bit high={vdd} half={period}

* LADDER STARTED NEAR ITS TAPS
* The string has false operating points (doc/notes/ladder-reset-threshold.md).
.nodeset v(wp)={vdd-0.072} v(wn)={vdd-0.007}

* DETECTOR WITH ITS BOARD
* INP is the detector's own VREF, held by C_ext, as in the IP.
xdet vdd 0 rfin vref outamp vbp vbn arcwake_detector
xcext vref 0 board_cext
rgen rfin 0 50
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* COMPARATOR
xcomp vdd 0 vref inn wp wn vbp vbn dout arcwake_comparator
xload dout vboard 0 board_dout

* INN RAMPS
bsaw saw 0 v = v(vref) + 0.6m * (floor(time / period) - 16) - 9.6m
+ + 5m - 10m * max(0, time - period * floor(time / period) - hold) / (period - hold)
rsaw saw inn 1meg

.control
set num_threads=1
tran 10u 144m
let half = v(vdd)[0] / 2
let period = 4.5m
let thresholds = vector(32)

* A failed measure keeps its old value, so every trip time is cleared first and checked to lie
* inside its own period. A missed trip withholds every figure, so the rows get no value.
let code = 0
let missed = 0
while code < 32
  let start = code * period
  let stop = start + period
  let ttrip = -1
  meas tran ttrip when v(dout)=$&half rise=1 from=$&start to=$&stop
  if (ttrip > start) & (ttrip < stop)
    meas tran vtrip find v(inn) at=$&ttrip
    meas tran vref_trip find v(vref) at=$&ttrip
    let thresholds[code] = (vtrip - vref_trip) * 1000
  else
    echo "no trip at code $&code"
    let missed = missed + 1
  end
  let code = code + 1
end

let vth_reset_mv = thresholds[16]
let range_low_mv = vth_reset_mv - vecmin(thresholds)
let range_high_mv = vecmax(thresholds) - vth_reset_mv
let steps = thresholds[1,31] - thresholds[0,30]
let step_max_mv = vecmax(abs(steps))
let step_min_mv = vecmin(steps)
meas tran isupply avg i(vdd) from=72.1m to=72.4m
meas tran vtail avg v(xcomp.tail) from=72.1m to=72.4m
meas tran vsink avg v(xladder.t0) from=72.1m to=72.4m
meas tran iref avg i(v.xobserve.vsense) from=72.1m to=72.4m
meas tran vref_v avg v(vref) from=72.1m to=72.4m
let i_supply_na = -isupply * 1e9
let i_ref_na = iref * 1e9
let v_tail_headroom_mv = (v(vdd)[0] - vtail) * 1000
let v_sink_headroom_mv = vsink * 1000
if missed = 0
  print thresholds
  print vth_reset_mv
  print range_low_mv
  print range_high_mv
  print step_max_mv
  print step_min_mv
  print v_tail_headroom_mv
  print v_sink_headroom_mv
  print i_supply_na
  print i_ref_na
  print vref_v
else
  echo "trim: $&missed codes did not trip, so no figure is given"
end
.endc
.end
