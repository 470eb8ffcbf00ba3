rf868: rectified current of M1 at 868 MHz over its value at 1 MHz, 5 mV at the pin
.include benches/board.spice
* The bias cell, for the configuration in which only the detector is a cell. signoff drops this
* copy wherever it supplies the cells itself.
.include build/xschem/arcwake_bias.spice

* pin amplitude and carrier of each run
.param pin_a=5m freq_a=868meg pin_b=5m freq_b=1meg

* tolerances for a mean of 0.5 pA under 1 uA of displacement current
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=trap

* SUPPLY
vdd vdd 0 {vdd}

* The bias cell's start-up latch has an unstable balance point, with about twice the current,
* which the operating point can land on. The gate lines are started near the wanted state.
.nodeset v(vbp_a)={vdd-0.8} v(vbn_a)=0.4 v(vbp_b)={vdd-0.8} v(vbn_b)=0.4

* RUN A, BEHIND THE 868 MHZ MATCHING NETWORK
xbias_a vdd 0 vbp_a vbn_a arcwake_bias
xobserve_a vbp_a vobserve board_observer
xdet_a vdd 0 rfin_a vref_a outamp_a vbp_a vbn_a arcwake_detector
xcext_a vref_a 0 board_cext
xpath_a gen_a rfin_a board_match868
vgen_a gen_a 0 dc 0 ac 0 sin(0 {pin_a} {freq_a} 0)

* RUN B, STRAIGHT FROM 50 OHM
xbias_b vdd 0 vbp_b vbn_b arcwake_bias
xobserve_b vbp_b vobserve board_observer
vobserve vobserve 0 {vdd}
xdet_b vdd 0 rfin_b vref_b outamp_b vbp_b vbn_b arcwake_detector
xcext_b vref_b 0 board_cext
xpath_b gen_b rfin_b board_direct
vgen_b gen_b 0 dc 0 ac 0 sin(0 {pin_b} {freq_b} 0)

* X HELD AT ITS OPERATING POINT
* With X held, each hold source carries M1's drain current less the fixed I_det. Its mean
* over whole carrier cycles is free of the displacement current that the pin couples into
* X (about 1 uA peak at 868 MHz). rhold keeps the hold open for the first operating point,
* whose X then sets the source, and is cut to 1 Ohm after it.
vhold_a xdet_a.x hold_a dc 0
rhold_a hold_a 0 1e15
vhold_b xdet_b.x hold_b dc 0
rhold_b hold_b 0 1e15

* WINDOW
* 0.3 us to 1.3 us holds whole cycles of both carriers and starts long after the network
* settles (about 2 ns). Its edges are breakpoints, so that no mean is interpolated.
vedge edge 0 pwl(0 0 0.3u 0 0.3001u 1 1.3u 1 1.3001u 0)
redge edge 0 1k

.control
set num_threads=1

op
let i_ref_a_na = i(v.xobserve_a.vsense) * 1e9
let i_ref_b_na = i(v.xobserve_b.vsense) * 1e9
print i_ref_a_na i_ref_b_na
let x_a = v(xdet_a.x)
let x_b = v(xdet_b.x)
if abs(x_a - x_b) > 1e-3
  echo "Error: the two detectors rest at different X ($&x_a V, $&x_b V)"
end
alter vhold_a dc = $&x_a
alter vhold_b dc = $&x_b
alter rhold_a = 1
alter rhold_b = 1
destroy all

* generator amplitudes for the set amplitude at each pin
let carrier = @vgen_a[sin]
let pin_amplitude = carrier[1]
set set_a = $&pin_amplitude
let frequency = carrier[2]
let step_a = 1 / (80 * frequency)
alter @vgen_a[acmag] = 1
ac lin 1 $&frequency $&frequency
let emf = pin_amplitude / mag(v(rfin_a))
alter @vgen_a[acmag] = 0
alter @vgen_a[sin] = [ 0 $&emf $&frequency 0 0 0 ]
let carrier = @vgen_b[sin]
let pin_amplitude = carrier[1]
set set_b = $&pin_amplitude
let frequency = carrier[2]
let step_b = 1 / (80 * frequency)
set step = $&step_a
if step_b < step_a
  set step = $&step_b
end
alter @vgen_b[acmag] = 1
ac lin 1 $&frequency $&frequency
let emf = pin_amplitude / mag(v(rfin_b))
alter @vgen_b[acmag] = 0
alter @vgen_b[sin] = [ 0 $&emf $&frequency 0 0 0 ]

* both runs over one window
* The pin's RMS goes into the record too. Trapezoidal steps of 1/80 cycle shift the
* network's resonance a little, which leaves the pin about 0.5% short of its set amplitude.
tran $step 1.3u 0 $step
meas tran rest_a find i(vhold_a) at=0
meas tran mean_a avg i(vhold_a) from=0.3u to=1.3u
meas tran rms_a rms v(rfin_a) from=0.3u to=1.3u
meas tran rest_b find i(vhold_b) at=0
meas tran mean_b avg i(vhold_b) from=0.3u to=1.3u
meas tran rms_b rms v(rfin_b) from=0.3u to=1.3u
echo "rest_a $&rest_a" > rf868.txt
echo "mean_a $&mean_a" >> rf868.txt
echo "set_a $set_a" >> rf868.txt
echo "rms_a $&rms_a" >> rf868.txt
echo "rest_b $&rest_b" >> rf868.txt
echo "mean_b $&mean_b" >> rf868.txt
echo "set_b $set_b" >> rf868.txt
echo "rms_b $&rms_b" >> rf868.txt
.endc
.end
