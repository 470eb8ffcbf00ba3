* model run: M1's rectified current at 1 MHz with X and VREF held, and OUTAMP's floor

.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vbpc vbnc arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* DETECTOR HELD AT ITS OPERATING POINT
* X and VREF sit on sources at the values of the loop run's operating point, so M1's rectified
* current flows into vx and the follower sees X alone.
xdet vdd 0 rfin vref outamp vbp vbn vbpc vbnc arcwake_detector
vx xdet.x 0 dc {x_op}
vhold vref 0 dc {vref_op}
vgen gen 0 dc 0 sin(0 {amp} {carrier} {onset})
rgen gen rfin 50

.control
set num_threads=1

* OUTAMP AGAINST X
* OUTAMP follows X down until the follower's sink, which also takes R_fb's current from the
* held VREF, runs out of voltage.
dc vx @x_op@ @x_low@ -2m
let slope = deriv(v(outamp)) / deriv(v(xdet.x))
wrdata follower_dc.txt v(outamp)
meas dc out_rest find v(outamp) at=@x_op@
meas dc slope_rest find slope at=@x_slope@
let half_slope = slope_rest / 2
meas dc out_floor find v(outamp) when slope=half_slope fall=1
print out_rest slope_rest out_floor

* RECTIFIED CURRENT
* Averages over whole carrier cycles, the quiet one before the carrier and the loaded one after
* 20 cycles of it.
option method=gear
tran 10n @stop@ 0 20n
meas tran i_quiet avg i(vx) from=@quiet_from@ to=@onset@
meas tran i_loaded avg i(vx) from=@loaded_from@ to=@stop@
meas tran pin_rms rms v(rfin) from=@loaded_from@ to=@stop@
let rect_pa = (i_quiet - i_loaded) * 1e12
let amp_v = @amp@
let krect = (i_quiet - i_loaded) / (amp_v * amp_v)
let pin_ratio = pin_rms * sqrt(2) / amp_v
meas tran iref avg i(v.xobserve.vsense) from=0 to=@onset@
let i_ref_na = iref * 1e9
print rect_pa krect pin_ratio i_ref_na
.endc
