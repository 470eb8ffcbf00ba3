noise: detector sensitivity estimate from .noise over 1 Hz to 10 kHz
.include benches/board.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn arcwake_bias

* The bias cell's start-up latch has an unstable balance point, with about twice the current,
* which the operating point can land on. The gate lines are started near the wanted state.
.nodeset v(vbp)={vdd-0.8} v(vbn)=0.4

* DETECTOR WITH ITS BOARD
xdet vdd 0 rfin vref outamp vbp vbn arcwake_detector
xcext vref 0 board_cext
vgen gen 0 dc 0 ac 0
rgen gen rfin 50
iref 0 vref dc 0 ac 0

* R_FB THERMAL NOISE
* The body of res_xhigh_po is a behavioural element and makes no noise in .noise. A linear
* resistor of the measured R_fb, shorted by vfb_noise, supplies 4kT/R_fb, and ffb_noise
* puts that current across R_fb. Both carry no signal or bias.
rfb_noise fb_noise 0 50meg
vfb_noise fb_noise 0 0
ffb_noise outamp vref vfb_noise 1

* BIAS RESISTOR THERMAL NOISE
* The same for R1-R3 of arcwake_bias (3 x 1500 um at W = 0.35, RES_TOP to VSS), at the kit's
* sheet resistance of the corner. This follows the bias cell's drawn size.
rbias_noise bias_noise 0 {sw_sky130_fd_pr__res_xhigh_po_rs*3*(1500-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
vbias_noise bias_noise 0 0
fbias_noise xbias.res_top 0 vbias_noise 1

* THERMAL VOLTAGE
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1

* R_fb from a 100 pA test current into VREF
op
let offset_rest = v(vref) - v(outamp)
set rest = $&offset_rest
alter @iref[dc] = 100e-12
op
let rfb_ohm = (v(vref) - v(outamp) - ($rest)) / 100e-12
let rfb_mohm = rfb_ohm / 1e6
let rfb_cext_s = rfb_ohm * 47e-9
print rfb_mohm rfb_cext_s
alter @iref[dc] = 0
alter rfb_noise = $&rfb_ohm

op
let vt = v(thermal)
set thermal_voltage = $&vt
let vref_v = v(vref)
let x_v = v(xdet.x)
let outamp_v = v(outamp)
print vref_v x_v outamp_v

* The plots are cleared so that the two AC runs below are ac1 and ac2.
destroy all

* GAINS
* x = p vref + q rfin and outamp = f x + c vref, solved from a run that drives VREF and one that
* drives the pin. g_m1 R_o = |p|, n = |q/p| (common gate over common source), and the in-band
* gain from M1's gate to OUTAMP is |p f|, the follower loaded by R_fb into a held VREF.
alter @iref[acmag] = 1
ac dec 20 1 10k
let x_a = v(xdet.x)
let vref_a = v(vref)
let rfin_a = v(rfin)
let out_a = v(outamp)
alter @iref[acmag] = 0
alter @vgen[acmag] = 1
ac dec 20 1 10k
let det = ac1.vref_a * v(rfin) - ac1.rfin_a * v(vref)
let p = (ac1.x_a * v(rfin) - ac1.rfin_a * v(xdet.x)) / det
let q = (ac1.vref_a * v(xdet.x) - ac1.x_a * v(vref)) / det
let follower = (ac1.out_a * v(vref) - v(outamp) * ac1.vref_a) / (ac1.x_a * v(vref) - v(xdet.x) * ac1.vref_a)
let gm1ro_mag = mag(p)
let n_ratio = mag(q / p)
let gain_mag = mag(p * follower)
meas ac gm1ro find gm1ro_mag at=10
meas ac n_slope find n_ratio at=10
meas ac gain_in find gain_mag at=10
set gain = $&gain_in
set slope = $&n_slope

* NOISE
noise v(outamp) vgen dec 50 1 10k 1
let vrms_out_uv = onoise_total * 1e6
let vn_total_uv = vrms_out_uv / $gain

* contributions, squared, at OUTAMP
let m1_sq = onoise_total.m.xdet.xm1.msky130_fd_pr__nfet_01v8_lvt^2
let m1_flicker_sq = onoise_total.m.xdet.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf^2
let idet_sq = onoise_total.m.xdet.xmdet1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdet.xmdet2.msky130_fd_pr__pfet_01v8^2
let idet_sq = idet_sq + onoise_total.m.xdet.xmdet3.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdet.xmdet4.msky130_fd_pr__pfet_01v8^2
let idet_sq = idet_sq + onoise_total.m.xdet.xmdet5.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdet.xmdet6.msky130_fd_pr__pfet_01v8^2
let idet_sq = idet_sq + onoise_total.m.xdet.xmdet7.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdet.xmdet8.msky130_fd_pr__pfet_01v8^2
let idet_flicker_sq = onoise_total.m.xdet.xmdet1.msky130_fd_pr__pfet_01v8.1overf^2 + onoise_total.m.xdet.xmdet2.msky130_fd_pr__pfet_01v8.1overf^2
let idet_flicker_sq = idet_flicker_sq + onoise_total.m.xdet.xmdet3.msky130_fd_pr__pfet_01v8.1overf^2 + onoise_total.m.xdet.xmdet4.msky130_fd_pr__pfet_01v8.1overf^2
let idet_flicker_sq = idet_flicker_sq + onoise_total.m.xdet.xmdet5.msky130_fd_pr__pfet_01v8.1overf^2 + onoise_total.m.xdet.xmdet6.msky130_fd_pr__pfet_01v8.1overf^2
let idet_flicker_sq = idet_flicker_sq + onoise_total.m.xdet.xmdet7.msky130_fd_pr__pfet_01v8.1overf^2 + onoise_total.m.xdet.xmdet8.msky130_fd_pr__pfet_01v8.1overf^2
let fol_sq = onoise_total.m.xdet.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let fol_sq = fol_sq + onoise_total.m.xdet.xmfol1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdet.xmfol2.msky130_fd_pr__nfet_01v8^2
let fol_sq = fol_sq + onoise_total.m.xdet.xmfol3.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdet.xmfol4.msky130_fd_pr__nfet_01v8^2
let fol_sq = fol_sq + onoise_total.m.xdet.xmfol5.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdet.xmfol6.msky130_fd_pr__nfet_01v8^2
let rfb_kit_sq = onoise_total_r.xdet.xrfb1.rend1^2 + onoise_total_r.xdet.xrfb1.rend2^2 + onoise_total_r.xdet.xrfb2.rend1^2 + onoise_total_r.xdet.xrfb2.rend2^2
let rfb_kit_sq = rfb_kit_sq + onoise_total_r.xdet.xrfb3.rend1^2 + onoise_total_r.xdet.xrfb3.rend2^2 + onoise_total_r.xdet.xrfb4.rend1^2 + onoise_total_r.xdet.xrfb4.rend2^2
let rfb_sq = onoise_total_rfb_noise^2 + rfb_kit_sq
let board_sq = onoise_total_rgen^2 + onoise_total_r.xcext.resr^2 + onoise_total_r.xcext.rleak^2

* The bias block is what is left: its devices and its resistor's copy are the only other sources.
let bias_sq = onoise_total^2 - m1_sq - idet_sq - fol_sq - rfb_sq - board_sq

* input-referred at M1's gate by the in-band gain
let vn_m1_uv = sqrt(m1_sq) * 1e6 / $gain
let vn_m1_flicker_uv = sqrt(m1_flicker_sq) * 1e6 / $gain
let vn_idet_uv = sqrt(idet_sq) * 1e6 / $gain
let vn_idet_flicker_uv = sqrt(idet_flicker_sq) * 1e6 / $gain
let vn_fol_uv = sqrt(fol_sq) * 1e6 / $gain
let vn_rfb_uv = sqrt(rfb_sq) * 1e6 / $gain
let vn_rfb_kit_uv = sqrt(rfb_kit_sq) * 1e6 / $gain
let vn_board_uv = sqrt(board_sq) * 1e6 / $gain
let vn_bias_uv = sqrt(bias_sq) * 1e6 / $gain
print vrms_out_uv vn_total_uv vn_m1_uv vn_m1_flicker_uv vn_idet_uv vn_idet_flicker_uv vn_bias_uv vn_fol_uv vn_rfb_uv vn_rfb_kit_uv vn_board_uv

* SENSITIVITY ESTIMATE
* v_M = sqrt(SNR_in v_RMS,out 4 n V_T / (g_m1 R_o)) with SNR_in = 5, where g_m1 R_o is the
* in-band gain from M1's gate to OUTAMP. An estimate from .noise, not a measured sensitivity.
let vm_min_mv = sqrt(5 * onoise_total * 4 * $slope * $thermal_voltage / $gain) * 1e3
print vm_min_mv
.endc
.end
