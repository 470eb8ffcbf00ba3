* model run: operating point and small-signal loop of the detector

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}
.nodeset v(vbp)={vdd-0.8} v(vbn)=0.4

* DETECTOR WITH ITS BOARD
vdet vdd det_supply 0
xdet det_supply 0 rfin vref outamp vbp vbn arcwake_detector
xcext vref 0 board_cext
vgen gen 0 dc 0 ac 0
rgen gen rfin 50

* TEST CURRENTS
* One closed-loop run for each source, as in the loop bench: VREF driven, OUTAMP driven, pin
* driven and X driven. The loop is never opened, so every transfer is solved from two runs.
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
let i_ref_na = i(v.xobserve.vsense) * 1e9
print vref_v x_v outamp_v idet_na i_ref_na

* GATE TO X
ac dec 50 1m 100k
let vref_a = v(vref)
let x_a = v(xdet.x)
let out_a = v(outamp)
let gate_to_x = mag(v(xdet.x) / v(vref))
meas ac gm1ro find gate_to_x at=10
let corner_level = gm1ro / sqrt(2)
meas ac fp_hz when gate_to_x=corner_level fall=1
echo "gm1ro = $&gm1ro"
echo "fp_hz = $&fp_hz"

* RETURN THROUGH R_FB AND C_EXT
alter @iref[acmag] = 0
alter @iout[acmag] = 1
ac dec 50 1m 100k
let return_mag = mag(v(vref) / v(outamp))
meas ac return_dc find return_mag at=1m
let return_level = return_dc / sqrt(2)
meas ac ffb_hz when return_mag=return_level fall=1
echo "ffb_hz = $&ffb_hz"

* PIN TO X AND OUTAMP
alter @iout[acmag] = 0
alter @vgen[acmag] = 1
ac dec 50 1m 100k
let pin_to_x = mag((v(xdet.x) - ac1.x_a / ac1.vref_a * v(vref)) / v(rfin))
let follower = mag((ac1.out_a * v(vref) - v(outamp) * ac1.vref_a) / (ac1.x_a * v(vref) - v(xdet.x) * ac1.vref_a))
meas ac gcg find pin_to_x at=10
meas ac gain_fol find follower at=10
let n_slope = gcg / ac1.gm1ro
echo "gain_fol = $&gain_fol"
echo "n_slope = $&n_slope"

* X DRIVEN
alter @vgen[acmag] = 0
alter @ix[acmag] = 1
ac dec 50 1m 100k
let x_impedance = mag(v(xdet.x) - ac1.x_a / ac1.vref_a * v(vref))
meas ac ro_ohm find x_impedance at=10
let ro_mohm = ro_ohm / 1e6
echo "ro_mohm = $&ro_mohm"
.endc
