trim: comparator threshold at each of the 32 codes, with its headroom
.include spice/arcwake_comparator.spice
.include benches/board.spice
.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice
.include benches/nodesets_comparator.spice

* Every code period holds INN 8 mV above the expected threshold for 0.5 ms, then ramps it down
* by 16 mV in 6.4 ms. The expected threshold moves 0.6 mV per code from -11 mV at 10000b. The
* window is that wide because code 0 trips near -16 mV at slow and near -25 mV at fast.
.param period=6.9m hold=0.5m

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

* COMPARATOR
* SEL counts from 0 to 31, one code per period, from 1 kOhm logic drivers with 10 ns edges.
xcomp vdd 0 vref inn sel4 sel3 sel2 sel1 sel0 vbn dout arcwake_comparator
xsel4 sel4 0 board_sel_bit high={vdd} half={16*period}
xsel3 sel3 0 board_sel_bit high={vdd} half={8*period}
xsel2 sel2 0 board_sel_bit high={vdd} half={4*period}
xsel1 sel1 0 board_sel_bit high={vdd} half={2*period}
xsel0 sel0 0 board_sel_bit high={vdd} half={period}
xload dout vboard 0 board_dout

* CODE 0 AT THE OPERATING POINT
* The block nodesets hold the tree at 10000b. The count starts at code 0, with WP on the bottom
* tap, so these two nodes are set again here.
.nodeset v(xcomp.wp)={0.7717-1.4594*(vdd-1.2)-2.5755*(vdd-1.2)**2} v(xcomp.xladder.sel4_b)={vdd}

* INN RAMPS
bsaw saw 0 v = v(vref) + 0.6m * (floor(time / period) - 16) - 11m
+ + 8m - 16m * max(0, time - period * floor(time / period) - hold) / (period - hold)
rsaw saw inn 1meg

.control
set num_threads=1
tran 10u 220.8m
let half = v(vdd)[0] / 2
let period = 6.9m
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

* RESET CODE, DURING ITS HOLD
* The tail source MT1-MT6 runs from VDD to TOP, the top of the ladder.
let start = 16 * period + 0.1m
let stop = start + 0.3m
meas tran isupply avg i(vdd) from=$&start to=$&stop
meas tran vtop avg v(xcomp.top) from=$&start to=$&stop
meas tran iref avg i(v.xobserve.vsense) from=$&start to=$&stop
meas tran vref_v avg v(vref) from=$&start to=$&stop
let i_supply_na = -isupply * 1e9
let i_ref_na = iref * 1e9
let v_tail_headroom_mv = (v(vdd)[0] - vtop) * 1000

if missed = 0
  print thresholds
  print vth_reset_mv
  print range_low_mv
  print range_high_mv
  print step_max_mv
  print step_min_mv
  print v_tail_headroom_mv
  print i_supply_na
  print i_ref_na
  print vref_v
else
  echo "trim: $&missed codes did not trip, so no figure is given"
end
.endc
.end
