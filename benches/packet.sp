packet: 16-bit 1-0-1-0 packet at 7 mV on a 1 MHz carrier with the detector's noise, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

.param amp=7m carrier=1meg bit=1m start=1m edge=1u step=20u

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

* LADDER STARTED NEAR ITS TAPS
* The string has false operating points (doc/notes/ladder-reset-threshold.md).
.nodeset v(xafe.wp)={vdd-0.036} v(xafe.wn)={vdd-0.007}
xobserve xafe.vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* START-UP LATCH RELEASED
* The latch has an unstable balance point that an operating point can land on.
.nodeset v(xafe.xbias.sense)={vdd} v(xafe.xbias.start)=0

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout

* OOK GENERATOR WITH ITS NOISE
* The envelope is a repeating 1-0 pulse; the run stops after sixteen bits. vgen is the input
* of the noise analysis. A seeded Gaussian sequence, held for one step and smoothed by 4 us, is
* in series; its gain is set below from this deck's own .noise, and it is zero before 0.2 ms.
venv env 0 pulse(0 {amp} {start-edge/2} {edge} {edge} {bit-edge} {2*bit})
bcarrier carrier 0 v = v(env) * sin(6.283185307179586 * carrier * time)
vgen gen carrier dc 0 ac 0
vsequence sequence 0 dc 0 trrandom(2 {step} 0.2m 1 0)
rsmooth sequence smooth 4k
csmooth smooth 0 1n
enoise noisy gen smooth 0 0
rgen noisy rfin 50

.control
set num_threads=1
set wr_singlescale

* NOISE AT THE GENERATOR
* White noise at the generator whose share at OUTAMP against VREF, over 0.1 Hz to 1 MHz,
* equals the total that .noise gives there. The held sequence has a one-sided density of
* 2 sigma^2 step at low frequency (step 20 us).
op
noise v(xafe.outamp, vref) vgen dec 20 0.1 1meg
let total = onoise_total
set total_text = "$&total"
alter @vgen[acmag] = 1
ac dec 20 0.1 1meg
let power = integ(mag(v(xafe.outamp) - v(vref))^2)
let generator_density = $total_text / sqrt(power[length(power) - 1])
let gain = generator_density / sqrt(2 * 20u)
alter @vgen[acmag] = 0
alter @enoise[gain] = $&gain
let outamp_noise_uv = $total_text * 1e6
print outamp_noise_uv generator_density

* Gear integration, because the trapezoidal rule rings on the stiff RF pin and reads the step
* 4% high even at 50 ns. With Gear the step moves 0.2% from 200 ns to 50 ns.
option method=gear
tran 1u 17m 0 200n
meas tran iref avg i(v.xobserve.vsense) from=0.2m to=0.45m
let i_ref_na = iref * 1e9
print i_ref_na
linearize v(dout) v(env) v(vdd)
wrdata packet.txt v(dout) v(env) v(vdd)
.endc
.end
