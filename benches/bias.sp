arcwake bias: reference with copies of its consumers, start-up and noise
.include benches/nodesets_bias.spice

* REFERENCE
xbias VDD VSS VBP VBN VBPC VBNC arcwake_bias
vdd VDD 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
vss VSS 0 0

* CONSUMER COPIES
* The copies have their own supply so that vdd carries the bias block's current alone.
vload LOAD_VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* detector I_det, 8 lvt units under the MCAS cascode, X held near its operating point
xidet1 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet2 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet3 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet4 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet5 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet6 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet7 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet8 CAS VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcas DET VBPC CAS LOAD_VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
vdet DET 0 0.5

* detector follower, M2 on the held X with MFC above it and 6 sinks on VBN below it
xfc LOAD_VDD VBNC FD VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xfollower FD DET FOL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xfol1 FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xfol2 FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xfol3 FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xfol4 FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xfol5 FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xfol6 FOL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* comparator, the VBPS sink (MGK) and the starved stage's sink (MON) on VBN
xsnk1 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk2 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vsnk SNK 0 0.4

* NOISE PROBES
hdet DET_NOISE 0 vdet 1
* Short VBP and VBPC to the copies' supply at AC only while the copies' own noise is measured.
cshort VBP LOAD_VDD 1e-30
cshort_cas VBPC LOAD_VDD 1e-30
btemp TEMP_C 0 v=temper
rtemp TEMP_C 0 1k

* RESISTOR BODY NOISE
* The kit's res_xhigh_po body is a behavioural element and is silent in .noise.
* rbody_copy carries the thermal noise of R1-R3 (3 x 1500 um at W 0.35), and
* fbody injects it across the string. Its value follows the sheet corner.
rbody_copy BODY_NOISE 0 {sw_sky130_fd_pr__res_xhigh_po_rs*3*(1500-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
vbody BODY_NOISE 0 0
fbody xbias.res_top 0 vbody 1

.control
set num_threads=1

* OPERATING POINT
op
let i_det_op = i(vdet)
let i_ref_op_na = i_det_op / 2 * 1e9
print i_ref_op_na
let temp_c = v(temp_c)
let vbp_op = v(vbp)
let vbn_op = v(vbn)
let vbpc_op = v(vbpc)
let vbnc_op = v(vbnc)
set vbp_op_s = "$&vbp_op"
set vbn_op_s = "$&vbn_op"
set vbpc_op_s = "$&vbpc_op"
set vbnc_op_s = "$&vbnc_op"
set i_det_s = "$&i_det_op"
set temp_s = "$&temp_c"

* NOISE OF THE I_DET COPY
noise v(det_noise) vdd dec 50 1 10k
setplot noise1
let weight = 1/(1 + (frequency/2000)^2)
let area = integ(onoise_spectrum^2 * weight)
let band = integ(weight)
let total_a2 = area[length(area) - 1]
let band_hz = band[length(band) - 1]
set total_s = "$&total_a2"
set band_s = "$&band_hz"

alter cshort c=1
alter cshort_cas c=1
noise v(det_noise) vdd dec 50 1 10k
setplot noise3
let weight = 1/(1 + (frequency/2000)^2)
let area = integ(onoise_spectrum^2 * weight)
let own_a2 = area[length(area) - 1]
set own_s = "$&own_a2"
alter cshort c=1e-30
alter cshort_cas c=1e-30

* SUPPLY RAMP
tran 2u 8m 0 10u
linearize v(vdd) v(vbp) v(vbn) v(vbpc) v(vbnc) v(xbias.res_top) v(xbias.n2) v(xbias.p2) i(vdd) i(vdet)
let last = length(time) - 1
let window = last - 500
let vdd_end = v(vdd)[last]
let vbp_end = v(vbp)[last]
let vbn_end = v(vbn)[last]
let vbpc_end = v(vbpc)[last]
let vbnc_end = v(vbnc)[last]
let out_p = abs(v(vbp)/vbp_end - 1) gt 0.05
let out_n = abs(v(vbn)/vbn_end - 1) gt 0.05
let out_pc = abs(v(vbpc)/vbpc_end - 1) gt 0.05
let out_nc = abs(v(vbnc)/vbnc_end - 1) gt 0.05
let t_out = vecmax(time*out_p)
if vecmax(time*out_n) > t_out
  let t_out = vecmax(time*out_n)
end
if vecmax(time*out_pc) > t_out
  let t_out = vecmax(time*out_pc)
end
if vecmax(time*out_nc) > t_out
  let t_out = vecmax(time*out_nc)
end
let supply = -i(vdd)
let i_supply = mean(supply[window,last])
let i_det = mean(i(vdet)[window,last])

* A line still moving over the last millisecond has no settled value.
let t_start = t_out
let drift = abs(vbp_end - v(vbp)[window])/vbp_end
let drift_c = abs(vbpc_end - v(vbpc)[window])/vbpc_end
if drift > 0.002
  let t_start = 8m
end
if drift_c > 0.002
  let t_start = 8m
end

* CORE HEADROOM
* the least drain-source voltage of MP2, MPC, MNC and MN2
let headroom = vdd_end - v(xbias.p2)[last]
let across_mpc = v(xbias.p2)[last] - vbn_end
let across_mnc = vbp_end - v(xbias.n2)[last]
let across_mn2 = v(xbias.n2)[last] - v(xbias.res_top)[last]
if across_mpc < headroom
  let headroom = across_mpc
end
if across_mnc < headroom
  let headroom = across_mnc
end
if across_mn2 < headroom
  let headroom = across_mn2
end

* OPERATING POINT AGAINST THE SETTLED RAMP
let op_error = abs($vbp_op_s - vbp_end)
if abs($vbn_op_s - vbn_end) > op_error
  let op_error = abs($vbn_op_s - vbn_end)
end
if abs($vbpc_op_s - vbpc_end) > op_error
  let op_error = abs($vbpc_op_s - vbpc_end)
end
if abs($vbnc_op_s - vbnc_end) > op_error
  let op_error = abs($vbnc_op_s - vbnc_end)
end

* FIGURES
let i_ref_na = i_det/2*1e9
let vbp_v = vbp_end
let vbn_v = vbn_end
let vbpc_v = vbpc_end
let vbnc_v = vbnc_end
let i_bias_na = i_supply*1e9
let t_start_ms = t_start*1e3
let nvt = 1.3*8.617333e-5*($temp_s + 273.15)
let gm1 = 4e-9/nvt
let ref_a2 = $total_s - $own_s
let vn_ref_uv = sqrt(ref_a2)/gm1*1e6
let vn_own_uv = sqrt($own_s)/gm1*1e6
let vn_shot_uv = sqrt(2*1.602177e-19*abs($i_det_s)*$band_s)/gm1*1e6
let i_det_na = i_det*1e9
let op_error_mv = op_error*1e3
let headroom_mv = headroom*1e3
echo "i_ref_na = $&i_ref_na"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "i_bias_na = $&i_bias_na"
echo "t_start_ms = $&t_start_ms"
echo "vn_ref_uv = $&vn_ref_uv"
echo "vn_own_uv = $&vn_own_uv"
echo "vn_shot_uv = $&vn_shot_uv"
echo "i_det_na = $&i_det_na"
echo "op_error_mv = $&op_error_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
