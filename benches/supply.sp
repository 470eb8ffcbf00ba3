supply: supply steps of 50 mV in 10 us with no carrier, whole circuit at the reset code
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice
.include benches/nodesets.spice
.include benches/nodesets_copy.spice

* The supply steps towards mid-range and back: down at tt and fast, up at slow. 50 ms between the
* steps holds the whole swing of OUTAMP - VREF, which peaks within 1 ms of a step and then decays
* with about 30 ms; 0.12 mV of 0.52 mV is left at tt when the supply steps back.
.param change=50m edge=10u first=2m second=52m
.param direction={vdd < 1.19 ? 1 : -1}

* SUPPLIES
vdd vdd 0 dc {vdd} ac 0 pwl(0 {vdd} {first} {vdd} {first+edge} {vdd+direction*change}
+ {second} {vdd+direction*change} {second+edge} {vdd})
vboard vboard 0 {vdd}

* IP AT THE RESET CODE
* The trim register's outputs follow the IP's supply.
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe
rsel4 vdd sel4 1k
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* REFERENCE OBSERVER
* Its supply steps with the IP's, because a fixed one would hold its gate capacitance against
* VBP through the step.
xobserve xafe.vbp vdd board_observer

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout
iref 0 vref dc 0
vgen gen 0 dc 0 ac 0
rgen gen rfin 50

* COMPARATOR COPY FOR THE THRESHOLD
* The copy steps with the IP, on its code lines and a buffered copy of its VBN. Its offset is bisected at the reset code before
* the step, and through the step a servo moves its INN by v(servo) to hold its second stage at
* mid-supply, so that the offset plus v(servo) is the copy's threshold at every instant. The
* servo acts only after time zero, because in an operating point it would leave Newton's method a
* residual (doc/notes/benches-threshold-copy.md). It crosses over near 1 kHz, inside the copy's own
* band of 2 to 4 kHz, so it tracks the threshold that the comparator can act on.
xthreshold vdd vref xafe.vbn sel4 sel3 sel2 sel1 sel0 acin board_threshold
vacin acin servo dc 0 ac 0
bservo servo 0 i = time > 0 ? 3e-3 * (v(xthreshold.xcomp.xstage.x) - v(vdd) / 2) : 0
cservo servo 0 1m
rservo servo 0 1e12

* R_FB THERMAL NOISE
* The body of res_xhigh_po makes no noise in .noise, so a linear copy of the measured R_fb,
* shorted by vfb_noise, supplies 4kT/R_fb through ffb_noise (doc/notes/detector-rfb-noise.md).
rfb_noise fb_noise 0 50meg
vfb_noise fb_noise 0 0
ffb_noise xafe.outamp vref vfb_noise 1

* BIAS RESISTOR THERMAL NOISE
* The same for R1-R3 of arcwake_bias (3 x 1500 um at W = 0.35) at the corner's sheet resistance.
rbias_noise bias_noise 0 {sw_sky130_fd_pr__res_xhigh_po_rs*3*(1500-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
vbias_noise bias_noise 0 0
fbias_noise xafe.xbias.res_top 0 vbias_noise 1

.control
set num_threads=1
set wr_singlescale

* The board's leakage is removed throughout, so that OUTAMP rests at VREF as in the false
* wake-up estimate. The swings below are taken from the settled state before the first step.
alter @r.xcext.rleak[resistance] = 1e15

* R_fb from a 100 pA test current into VREF
op
let offset_rest = v(vref) - v(xafe.outamp)
set rest = $&offset_rest
alter @iref[dc] = 100e-12
op
let rfb_ohm = (v(vref) - v(xafe.outamp) - ($rest)) / 100e-12
alter @iref[dc] = 0
alter rfb_noise = $&rfb_ohm

* OPERATING POINT
op
let i_ref_na = i(v.xobserve.vsense) * 1e9
let vsg_vbp_v = v(vdd) - v(xafe.vbp)
let x_v = v(xafe.xdet.x)
let vref_v = v(vref)
let headroom_det_mv = (v(vdd) - v(xafe.xdet.x)) * 1e3
let half = v(vdd) / 2
let high = v(vdd)
set half_text = "$&half"
set high_text = "$&high"
print i_ref_na vsg_vbp_v x_v vref_v headroom_det_mv
destroy all

* SUPPLY GAIN
* OUTAMP - VREF over VDD, C_ext holding VREF
alter @vdd[acmag] = 1
ac dec 10 1 10k
let supply_gain = mag(v(xafe.outamp) - v(vref))
meas ac gain_10hz find supply_gain at=10
meas ac gain_100hz find supply_gain at=100
meas ac gain_1khz find supply_gain at=1k
alter @vdd[acmag] = 0
destroy all

* THRESHOLD AT THE RESET CODE
set low = -40e-3
set high = 10e-3
repeat 16
  let middle = ($low + $high) / 2
  set middle_text = "$&middle"
  alter @v.xthreshold.voffset[dc] = $middle_text
  op
  let x_copy = v(xthreshold.xcomp.xstage.x)
  if x_copy > $half_text
    set high = $middle_text
  else
    set low = $middle_text
  end
end
if (x_copy < 0.2) | (x_copy > $high_text - 0.2)
  echo "Error: the comparator copy never reached mid-supply (x $&x_copy V)"
end
let vth_reset_mv = $middle_text * 1e3
print vth_reset_mv
echo "reset $&vth_reset_mv" > thresholds.txt

* WEIGHTED NOISE AT THE RESET CODE
* OUTAMP - VREF from .noise over 0.1 Hz to 1 MHz and the copy's response from INN to its second
* stage at its trip point, written for benches/supply.py.
alter @vacin[acmag] = 1
ac dec 20 0.1 1meg
let response = mag(v(xthreshold.xcomp.xstage.x))
set response_plot = $curplot
alter @vacin[acmag] = 0
alter @vgen[acmag] = 1
noise v(xafe.outamp, vref) vgen dec 20 0.1 1meg
setplot previous
wrdata spectrum.txt onoise_spectrum {$response_plot}.response
alter @vgen[acmag] = 0

* STEPS
option method=gear
tran 2u 102m 0 10u
let vsg_vbp = v(vdd) - v(xafe.vbp)
let threshold = v(xthreshold.offset) + v(servo)
let difference = v(xafe.outamp) - v(vref)
linearize v(vdd) vsg_vbp v(xafe.xdet.x) difference v(xafe.xcomp.wp) v(xafe.xcomp.wn) threshold v(dout)
wrdata supply.txt v(vdd) vsg_vbp v(xafe.xdet.x) difference v(xafe.xcomp.wp) v(xafe.xcomp.wn) threshold v(dout)
.endc
.end
