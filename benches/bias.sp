arcwake bias: reference with its consumers' unit loads, start-up and noise

* REFERENCE
xbias VDD VSS VBP VBN arcwake_bias
vdd VDD 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
vss VSS 0 0

* CONSUMER LOADS
* The loads have their own supply so that vdd carries the bias block's current alone.
vload LOAD_VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* detector I_det, 8 units, drain held near X
xidet1 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet2 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet3 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet4 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet5 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet6 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet7 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xidet8 DET VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vdet DET 0 0.5

* comparator tail (6), second stage (3) and output (1) on VBP
xsrc1 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc2 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc3 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc4 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc5 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc6 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc7 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc8 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc9 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsrc10 SRC VBP LOAD_VDD LOAD_VDD sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vsrc SRC 0 0.5

* detector follower (6), ladder (4) and comparator output (1) on VBN
xsnk1 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk2 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk3 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk4 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk5 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk6 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk7 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk8 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk9 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk10 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsnk11 SNK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vsnk SNK 0 0.5

* NOISE PROBES
hdet DET_NOISE 0 vdet 1
* Shorts VBP to the loads' supply at AC only while the loads' own noise is measured.
cshort VBP LOAD_VDD 1e-30
btemp TEMP_C 0 v=temper
rtemp TEMP_C 0 1k

* RESISTOR BODY NOISE
* The kit's res_xhigh_po body is a behavioural element and is silent in .noise.
* rbody_copy carries the thermal noise of R1-R3 (3 x 1500 um at W 0.35), and
* fbody injects it across the string. Its value follows the sheet corner.
rbody_copy BODY_NOISE 0 {sw_sky130_fd_pr__res_xhigh_po_rs*3*(1500-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
vbody BODY_NOISE 0 0
fbody xbias.res_top 0 vbody 1

* Start the operating point with the start-up latch released, to avoid its balance point.
.nodeset v(xbias.sense)={vdd} v(xbias.start)=0 v(xbias.start_n)={vdd}

.control
set num_threads=1

* OPERATING POINT
op
let vbp_op = v(vbp)
let vbn_op = v(vbn)
let i_det_op = i(vdet)
let i_ref_op_na = i_det_op / 2 * 1e9
print i_ref_op_na
let temp_c = v(temp_c)
set vbp_op_s = "$&vbp_op"
set vbn_op_s = "$&vbn_op"
set i_det_s = "$&i_det_op"
set temp_s = "$&temp_c"

* NOISE OF THE I_DET LOADS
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
noise v(det_noise) vdd dec 50 1 10k
setplot noise3
let weight = 1/(1 + (frequency/2000)^2)
let area = integ(onoise_spectrum^2 * weight)
let own_a2 = area[length(area) - 1]
set own_s = "$&own_a2"
alter cshort c=1e-30

* SUPPLY RAMP
tran 2u 8m 0 10u
linearize v(vdd) v(vbp) v(vbn) v(xbias.res_top) i(vdd) i(vdet)
let last = length(time) - 1
let window = last - 500
let vbp_end = v(vbp)[last]
let vbn_end = v(vbn)[last]
let out_p = abs(v(vbp)/vbp_end - 1) gt 0.05
let out_n = abs(v(vbn)/vbn_end - 1) gt 0.05
let t_out = vecmax(time*out_p)
if vecmax(time*out_n) > t_out
  let t_out = vecmax(time*out_n)
end
let supply = -i(vdd)
let i_supply = mean(supply[window,last])
let i_det = mean(i(vdet)[window,last])
let res_top_end = v(xbias.res_top)[last]

* A line still moving over the last millisecond has no settled value.
let t_start = t_out
if abs(vbp_end - v(vbp)[window]) > 0.002*vbp_end
  let t_start = 8m
end

* FIGURES
let i_ref_na = i_det/2*1e9
let vbp_v = vbp_end
let vbn_v = vbn_end
let i_bias_na = i_supply*1e9
let t_start_ms = t_start*1e3
let nvt = 1.3*8.617333e-5*($temp_s + 273.15)
let gm1 = 4e-9/nvt
let ref_a2 = $total_s - $own_s
let vn_ref_uv = sqrt(ref_a2)/gm1*1e6
let vn_own_uv = sqrt($own_s)/gm1*1e6
let vn_shot_uv = sqrt(2*1.602177e-19*abs($i_det_s)*$band_s)/gm1*1e6
let i_det_na = i_det*1e9
let op_error_mv = 1e3*abs($vbp_op_s - vbp_end)
if abs($vbn_op_s - vbn_end) > abs($vbp_op_s - vbp_end)
  let op_error_mv = 1e3*abs($vbn_op_s - vbn_end)
end
let headroom_mv = 1e3*(v(vdd)[last] - vbn_end)
if vbp_end - res_top_end < v(vdd)[last] - vbn_end
  let headroom_mv = 1e3*(vbp_end - res_top_end)
end
echo "i_ref_na = $&i_ref_na"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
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
