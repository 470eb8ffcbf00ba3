loop: detector loop gain at M1's gate, phase margin, follower gain and g_m1 R_o
.include benches/board.spice
.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vbpc vbnc arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* DETECTOR WITH ITS BOARD
vdet vdd det_supply 0
xdet det_supply 0 rfin vref outamp vbp vbn vbpc vbnc arcwake_detector
xcext vref 0 board_cext
vgen gen 0 dc 0 ac 0
rgen gen rfin 50

* TEST CURRENTS
* The cell ties M1's gate to VREF, so the loop is never opened. One closed-loop run drives
* VREF and gives the forward gain a = OUTAMP/VREF, a second drives OUTAMP and gives the
* return b = VREF/OUTAMP. The loop gain at the gate is T = -a b, whose return difference
* 1 + T has the closed loop's poles as its zeros, and the bias point is the real one.
* A third run drives the pin, so that OUTAMP = gain_fol X + c VREF can be solved with the first,
* and a fourth drives X for its resistance. The model bench fits its parameters from this deck.
iref 0 vref dc 0 ac 1
iout 0 outamp dc 0 ac 0
ix 0 xdet.x dc 0 ac 0

.control
set num_threads=1

op
let vref_v = v(vref)
let x_v = v(xdet.x)
let outamp_v = v(outamp)
let idet_na = i(vdet) * 1e9
let headroom_mv = 1e3 * min(v(vdd) - v(xdet.x), v(outamp))
let i_ref_na = i(v.xobserve.vsense) * 1e9
print vref_v x_v outamp_v idet_na headroom_mv i_ref_na

* forward path, VREF driven
ac dec 100 1m 1meg
let out_a = v(outamp)
let vref_a = v(vref)
let x_a = v(xdet.x)
let forward = v(outamp) / v(vref)
let gate_to_x = v(xdet.x) / v(vref)
let x_mag = mag(gate_to_x)
meas ac gm1ro find x_mag at=10
let corner_level = gm1ro / sqrt(2)
meas ac fp_hz when x_mag=corner_level fall=1

* return path, OUTAMP driven
alter @iref[acmag] = 0
alter @iout[acmag] = 1
ac dec 100 1m 1meg

let loop_gain = -ac1.forward * v(vref) / v(outamp)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac loop_dc find loop_mag at=1m
meas ac fc_hz when loop_mag=1 fall=1
meas ac phase_fc find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180 + phase_fc
print phase_margin_deg

* R_fb C_ext, from the return alone
let return_mag = mag(v(vref) / v(outamp))
meas ac return_dc find return_mag at=1m
let return_level = return_dc / sqrt(2)
meas ac ffb_hz when return_mag=return_level fall=1

* pin driven, for the follower gain at a held VREF
alter @iout[acmag] = 0
alter @vgen[acmag] = 1
ac dec 100 1m 1meg
let follower = (ac1.out_a * v(vref) - v(outamp) * ac1.vref_a) / (ac1.x_a * v(vref) - v(xdet.x) * ac1.vref_a)
let follower_mag = mag(follower)
meas ac gain_fol find follower_mag at=10

* slope factor, common-gate over common-source gain
let pin_to_x = mag((v(xdet.x) - ac1.x_a / ac1.vref_a * v(vref)) / v(rfin))
meas ac gcg find pin_to_x at=10
let n_slope = gcg / ac1.gm1ro
print n_slope

* X driven, for R_o
alter @vgen[acmag] = 0
alter @ix[acmag] = 1
ac dec 100 1m 1meg
let x_impedance = mag(v(xdet.x) - ac1.x_a / ac1.vref_a * v(vref))
meas ac ro_ohm find x_impedance at=10
let ro_mohm = ro_ohm / 1e6
print ro_mohm
.endc
.end
