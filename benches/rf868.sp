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

* The bias cell's start-up latch has a balance point that an operating point can land on, so
* the bias block and the detector start at their settled nodes.
.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice

* DETECTOR AND BIAS
* Both runs drive this one detector, each in a transient of its own on 1/80 of its carrier's
* period. The run is voided unless both rest at the same X (1 mV) and reference current (0.1%).
xbias vdd 0 vbp vbn vbpc vbnc arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}
xdet vdd 0 rfin vref outamp vbp vbn vbpc vbnc arcwake_detector
xcext vref 0 board_cext

* PATHS TO THE PIN
* rsel_a and rsel_b are set between the runs, never during a transient: 1 mOhm joins a path
* and 1e15 Ohm leaves it off with its generator silent. An .if per run cannot be used, because
* it makes ngspice evaluate the kit's parameters before signoff's header defines them.
* run A, behind the 868 MHz matching network
xpath_a gen_a pin_a board_match868
vgen_a gen_a 0 dc 0 ac 0 sin(0 {pin_a} {freq_a} 0)
rsel_a pin_a rfin 1m
* run B, straight from 50 Ohm
xpath_b gen_b pin_b board_direct
vgen_b gen_b 0 dc 0 ac 0 sin(0 {pin_b} {freq_b} 0)
rsel_b pin_b rfin 1e15

* X HELD AT ITS OPERATING POINT
* The hold source carries M1's drain current less I_det. Over whole carrier cycles its mean is
* free of the displacement current that the pin couples into X (about 1 uA peak at 868 MHz).
* rhold leaves X free for each run's operating point and is then cut to 1 Ohm.
vhold xdet.x hold dc 0
rhold hold 0 1e15

* WINDOW
* 0.3 us to 1.3 us holds whole cycles of both carriers and starts long after the network
* settles (about 2 ns). Its edges are breakpoints. The mean is the window's integral over its
* length, because meas avg does not interpolate at the window's start and drops the first step
* there (doc/notes/detector-rf868-bench.md).
vedge edge 0 pwl(0 0 0.3u 0 0.3001u 1 1.3u 1 1.3001u 0)
redge edge 0 1k

.control
set num_threads=1

* carriers and set amplitudes
let carrier = @vgen_a[sin]
let value = carrier[1]
set set_a = $&value
let value = carrier[2]
set freq_a = $&value
let carrier = @vgen_b[sin]
let value = carrier[1]
set set_b = $&value
let value = carrier[2]
set freq_b = $&value

* RUN A
* the network joined (as the netlist stands), the 50 Ohm path left off and silent
alter @vgen_b[sin] = [ 0 0 $freq_b 0 0 0 ]
op
let i_ref_a_na = i(v.xobserve.vsense) * 1e9
print i_ref_a_na
let x_a = v(xdet.x)
set x_a = $&x_a
set i_ref_a = $&i_ref_a_na
alter vhold dc = $&x_a
alter rhold = 1
destroy all

* generator amplitude for the set amplitude at the pin
alter @vgen_a[acmag] = 1
ac lin 1 $freq_a $freq_a
let emf = $set_a / mag(v(rfin))
alter @vgen_a[acmag] = 0
alter @vgen_a[sin] = [ 0 $&emf $freq_a 0 0 0 ]

* The pin's RMS goes into the record too. Trapezoidal steps of 1/80 cycle shift the
* network's resonance a little, which leaves the pin about 0.5% short of its set amplitude.
let step = 1 / (80 * $freq_a)
set step = $&step
save i(vhold) v(rfin)
tran $step 1.3u 0 $step
meas tran rest_a find i(vhold) at=0
meas tran charge_a integ i(vhold) from=0.3u to=1.3u
let mean_a = charge_a / 1u
meas tran rms_a rms v(rfin) from=0.3u to=1.3u
echo "rest_a $&rest_a" > rf868.txt
echo "mean_a $&mean_a" >> rf868.txt
echo "set_a $set_a" >> rf868.txt
echo "rms_a $&rms_a" >> rf868.txt
destroy all

* RUN B
* The 50 Ohm path joined, the network left off and silent, and X free again for the operating
* point. delete drops the save list, so that the operating point keeps every node.
alter @vgen_a[sin] = [ 0 0 $freq_a 0 0 0 ]
alter rsel_a = 1e15
alter rsel_b = 1m
alter rhold = 1e15
delete all
op
let i_ref_b_na = i(v.xobserve.vsense) * 1e9
print i_ref_b_na
let x_b = v(xdet.x)
if abs(x_b - $x_a) > 1e-3
  echo "Error: the two runs rest at different X ($x_a V, $&x_b V)"
end
if abs(i_ref_b_na / $i_ref_a - 1) > 1e-3
  echo "Error: the two runs rest at different reference currents ($i_ref_a nA, $&i_ref_b_na nA)"
end
alter vhold dc = $&x_b
alter rhold = 1
destroy all

alter @vgen_b[acmag] = 1
ac lin 1 $freq_b $freq_b
let emf = $set_b / mag(v(rfin))
alter @vgen_b[acmag] = 0
alter @vgen_b[sin] = [ 0 $&emf $freq_b 0 0 0 ]

let step = 1 / (80 * $freq_b)
set step = $&step
save i(vhold) v(rfin)
tran $step 1.3u 0 $step
meas tran rest_b find i(vhold) at=0
meas tran charge_b integ i(vhold) from=0.3u to=1.3u
let mean_b = charge_b / 1u
meas tran rms_b rms v(rfin) from=0.3u to=1.3u
echo "rest_b $&rest_b" >> rf868.txt
echo "mean_b $&mean_b" >> rf868.txt
echo "set_b $set_b" >> rf868.txt
echo "rms_b $&rms_b" >> rf868.txt
.endc
.end
