noise: detector noise, sensitivity and false wake-up estimates, and the code and generator gain of the counted run
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice
.include benches/nodesets.spice
.include benches/nodesets_copy.spice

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

* REFERENCE OBSERVER
xobserve xafe.vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout
iref 0 vref dc 0 ac 0

* GENERATOR
* vgen is the input of the noise analysis; the counted run (benches/noise_count.sp) puts the
* seeded noise in series with it.
vgen gen 0 dc 0 ac 0
rgen gen rfin 50

* COMPARATOR COPY FOR THE THRESHOLD
* The copy reads VREF and VBN through gain-one sources, which the search below turns into held
* values of the IP's operating point: the IP has two operating points 1% apart in reference current
* and 0.26 mV apart in VREF at tt, and an op of the search could land on either, which moved a
* bisected threshold by 0.2 mV (doc/notes/benches-noise-threshold-hold.md).
eref_hold vref_held ref_mid vref 0 1
vref_hold ref_mid 0 dc 0
ebn_hold vbn_held bn_mid xafe.vbn 0 1
vbn_hold bn_mid 0 dc 0
xthreshold vboard vref_held vbn_held sel4 sel3 sel2 sel1 sel0 acin board_threshold
vacin acin 0 dc 0 ac 0

* R_FB THERMAL NOISE
* The body of res_xhigh_po is a behavioural element and makes no noise in .noise. A linear
* resistor of the measured R_fb, shorted by vfb_noise, supplies 4kT/R_fb, and ffb_noise
* puts that current across R_fb. Both carry no signal or bias.
rfb_noise fb_noise 0 50meg
vfb_noise fb_noise 0 0
ffb_noise xafe.outamp vref vfb_noise 1

* BIAS RESISTOR THERMAL NOISE
* The same for R1-R3 of arcwake_bias (3 x 1500 um at W = 0.35, RES_TOP to VSS), at the kit's
* sheet resistance of the corner. This follows the bias cell's drawn size.
rbias_noise bias_noise 0 {sw_sky130_fd_pr__res_xhigh_po_rs*3*(1500-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
vbias_noise bias_noise 0 0
fbias_noise xafe.xbias.res_top 0 vbias_noise 1

* BIAS LINE SHORTS
* 1 F at AC ties the gate lines to their rails for one noise run, so that the bias block's share
* is the difference between two runs and needs no device names.
cshort_p xafe.vbp vdd 1e-30
cshort_n xafe.vbn 0 1e-30
cshort_pc xafe.vbpc vdd 1e-30
cshort_nc xafe.vbnc 0 1e-30

* THERMAL VOLTAGE
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

* FORCED CODE
* benches/noise.py gives forced_code as a parameter: zero lets the search below pick the counted
* code, and the records of doc/false-wakeups.md set it.
vforced forced 0 {forced_code}

.control
set num_threads=1

* R_fb from a 100 pA test current into VREF
op
let offset_rest = v(vref) - v(xafe.outamp)
set rest = $&offset_rest
alter @iref[dc] = 100e-12
op
let rfb_ohm = (v(vref) - v(xafe.outamp) - ($rest)) / 100e-12
let rfb_mohm = rfb_ohm / 1e6
let rfb_cext_s = rfb_ohm * 47e-9
print rfb_mohm rfb_cext_s
alter @iref[dc] = 0
alter rfb_noise = $&rfb_ohm

* OPERATING POINT
op
let vt = v(thermal)
set thermal_voltage = $&vt
let vref_v = v(vref)
let x_v = v(xafe.xdet.x)
let outamp_v = v(xafe.outamp)
let i_ref_na = i(v.xobserve.vsense) * 1e9
set iref_text = "$&i_ref_na"
let forced = v(forced)
set forced_text = "$&forced"
let half = v(vdd) / 2
let high = v(vdd)
set half_text = "$&half"
set high_text = "$&high"
print vref_v x_v outamp_v i_ref_na

* The plots are cleared so that the two AC runs below are ac1 and ac2.
destroy all

* GAINS
* x = p vref + q rfin and outamp = f x + c vref, solved from a run that drives VREF and one that
* drives the pin. g_m1 R_o = |p|, n = |q/p| (common gate over common source), and the in-band
* gain from M1's gate to OUTAMP is |p f|, the follower loaded by R_fb into a held VREF.
alter @iref[acmag] = 1
ac dec 20 1 10k
let x_a = v(xafe.xdet.x)
let vref_a = v(vref)
let rfin_a = v(rfin)
let out_a = v(xafe.outamp)
alter @iref[acmag] = 0
alter @vgen[acmag] = 1
ac dec 20 1 10k
let det = ac1.vref_a * v(rfin) - ac1.rfin_a * v(vref)
let p = (ac1.x_a * v(rfin) - ac1.rfin_a * v(xafe.xdet.x)) / det
let q = (ac1.vref_a * v(xafe.xdet.x) - ac1.x_a * v(vref)) / det
let follower = (ac1.out_a * v(vref) - v(xafe.outamp) * ac1.vref_a) / (ac1.x_a * v(vref) - v(xafe.xdet.x) * ac1.vref_a)
let gm1ro_mag = mag(p)
let n_ratio = mag(q / p)
let gain_mag = mag(p * follower)
meas ac gm1ro find gm1ro_mag at=10
meas ac n_slope find n_ratio at=10
meas ac gain_in find gain_mag at=10
set gain = $&gain_in
set slope = $&n_slope

* NOISE OVER 1 HZ TO 10 KHZ
noise v(xafe.outamp) vgen dec 50 1 10k 1
let vrms_out_uv = onoise_total * 1e6
let vn_total_uv = vrms_out_uv / $gain
let total_sq = onoise_total^2
set total_sq = $&total_sq
let rfb_sq = onoise_total_rfb_noise^2
let board_sq = onoise_total_rgen^2 + onoise_total_r.xcext.resr^2 + onoise_total_r.xcext.rleak^2
set rfb_sq = $&rfb_sq
set board_sq = $&board_sq
let vn_rfb_uv = sqrt(rfb_sq) * 1e6 / $gain
let vn_board_uv = sqrt(board_sq) * 1e6 / $gain
print vrms_out_uv vn_total_uv vn_rfb_uv vn_board_uv

* SENSITIVITY ESTIMATE
* v_M = sqrt(SNR_in v_RMS,out 4 n V_T / (g_m1 R_o)) with SNR_in = 5, where g_m1 R_o is the
* in-band gain from M1's gate to OUTAMP. An estimate from .noise, not a measured sensitivity.
let vm_min_mv = sqrt(5 * sqrt($total_sq) * 4 * $slope * $thermal_voltage / $gain) * 1e3
print vm_min_mv

* the same with the gate lines shorted to their rails
alter cshort_p c = 1
alter cshort_n c = 1
alter cshort_pc c = 1
alter cshort_nc c = 1
noise v(xafe.outamp) vgen dec 50 1 10k 1
alter cshort_p c = 1e-30
alter cshort_n c = 1e-30
alter cshort_pc c = 1e-30
alter cshort_nc c = 1e-30
let bias_sq = $total_sq - onoise_total^2
let detector_sq = onoise_total^2 - $rfb_sq - $board_sq

* input-referred at M1's gate by the in-band gain
let vn_bias_uv = sqrt(bias_sq) * 1e6 / $gain
let vn_detector_uv = sqrt(detector_sq) * 1e6 / $gain
print vn_bias_uv vn_detector_uv


* THRESHOLDS, SPECTRUM AND CODE SEARCH
* The board's leakage would hold OUTAMP about 1 mV above VREF and add to the noise's distance to
* the threshold, so the false wake-up estimate and the counted run are made without it.
* At each code the copy's offset is bisected over -40 to 10 mV until its second stage sits at
* mid-supply. At some codes every operating point of the search lands the copy on a state whose
* ladder drop is 5 to 8% below the IP comparator's at rest, and its threshold there lies 0.2 to
* 0.3 mV off the spacing that the trim bench's transient gives (doc/notes/benches-noise-threshold-
* hold.md). Each such step is echoed, and codes_off_state counts the codes searched on it.
* At the reset code the copy's response from INN to its second stage and the noise of
* OUTAMP against VREF are taken over 0.1 Hz to 1 MHz and written for benches/wakeups.py. The codes
* from 31 down are then tried until a coarse Rice estimate falls to 300 crossings a second; that
* code is counted by benches/noise_count.sp. benches/wakeups.py makes the figures from the written
* records.
alter @r.xcext.rleak[resistance] = 1e15
alter @vgen[acmag] = 0

* The copy's inputs held at the IP's operating point without the leakage, which must rest on the
* same reference current as the operating point above.
op
let iref_search = i(v.xobserve.vsense) * 1e9
if abs(iref_search / $iref_text - 1) > 1e-3
  echo "Error: the search's operating point rests at $&iref_search nA against $iref_text nA"
end
let held_vref = v(vref)
let held_vbn = v(xafe.vbn)
let ladder_drop = v(xafe.xcomp.top) - v(xafe.xcomp.tail)
set ladder_text = "$&ladder_drop"
print ladder_drop
alter @eref_hold[gain] = 0
alter @ebn_hold[gain] = 0
alter @vref_hold[dc] = $&held_vref
alter @vbn_hold[dc] = $&held_vbn
set searching = 1
set failed = 0
set off_count = 0
foreach code 16 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17
  let skip = ($forced_text gt 0) & ($code ne 16) & ($code ne $forced_text)
  if ($searching = 1) & (skip = 0)
    let level4 = floor($code / 16) * $high_text
    let level3 = (floor($code / 8) - 2 * floor($code / 16)) * $high_text
    let level2 = (floor($code / 4) - 2 * floor($code / 8)) * $high_text
    let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $high_text
    let level0 = ($code - 2 * floor($code / 2)) * $high_text
    alter @v.xsel4.vdrv[dc] = $&level4
    alter @v.xsel3.vdrv[dc] = $&level3
    alter @v.xsel2.vdrv[dc] = $&level2
    alter @v.xsel1.vdrv[dc] = $&level1
    alter @v.xsel0.vdrv[dc] = $&level0
    set low = -40e-3
    set high = 10e-3
    set off_state = 0
    repeat 16
      let middle = ($low + $high) / 2
      set middle_text = "$&middle"
      alter @v.xthreshold.voffset[dc] = $middle_text
      op
      let x_copy = v(xthreshold.xcomp.xstage.x)
      let tail_ratio = (v(xthreshold.xcomp.top) - v(xthreshold.xcomp.tail)) / $ladder_text
      if abs(tail_ratio - 1) > 0.01
        set off_state = 1
        echo "search: code $code, offset $middle_text V: the copy rests at $&tail_ratio times the IP comparator's ladder drop"
      end
      if x_copy > $half_text
        set high = $middle_text
      else
        set low = $middle_text
      end
    end
    let threshold_mv = $middle_text * 1e3
    set threshold_text = "$&threshold_mv"
    let off_sum = $off_count + $off_state
    set off_count = "$&off_sum"
    if (x_copy < 0.2) | (x_copy > $high_text - 0.2)
      echo "code $code: the comparator copy never reached mid-supply (x $&x_copy V)"
      set searching = 0
      set failed = 1
    end
    if ($failed = 0) & ($code = 16)
      let vth_reset_mv = threshold_mv
      print vth_reset_mv
      echo "reset $threshold_text" > thresholds.txt

      alter @vacin[acmag] = 1
      ac dec 20 0.1 1meg
      let response = mag(v(xthreshold.xcomp.xstage.x))
      set response_plot = $curplot
      alter @vacin[acmag] = 0
      alter @vgen[acmag] = 1
      ac dec 20 0.1 1meg
      let power = integ(mag(v(xafe.outamp) - v(vref))^2)
      let power_total = power[length(power) - 1]
      set power_text = "$&power_total"
      alter @vgen[acmag] = 0
      noise v(xafe.outamp, vref) vgen dec 20 0.1 1meg
      let total = onoise_total
      set total_text = "$&total"
      setplot previous
      let weighted = onoise_spectrum^2 * ({$response_plot}.response / {$response_plot}.response[0])^2
      let variance = integ(weighted)
      let moment = integ(weighted * frequency^2)
      let variance_total = variance[length(variance) - 1]
      let f0 = sqrt(moment[length(moment) - 1] / variance_total)
      set variance_text = "$&variance_total"
      set f0_text = "$&f0"
      set wr_singlescale
      wrdata spectrum.txt onoise_spectrum {$response_plot}.response
    end
    if ($failed = 0) & ($code <> 16)
      let rate = $f0_text * exp(-(threshold_mv / 1e3)^2 / (2 * $variance_text))
      echo "code $code threshold $threshold_text mV coarse rate $&rate"
      if (rate <= 300) | ($code = $forced_text)
        set searching = 0
        let check_code = $code
        let check_mv = threshold_mv
        print check_code check_mv
        echo "check $threshold_text" >> thresholds.txt
      end
    end
  end
end

* GENERATOR GAIN AND CODE OF THE COUNTED RUN
* White noise at the generator whose share at OUTAMP against VREF, over 0.1 Hz to 1 MHz, equals
* the total that .noise gives there. A sequence held for 20 us has a one-sided density of
* 2 sigma^2 step at low frequency, so its gain is that density over sqrt(2 x 20 us).
* benches/noise.py runs benches/noise_count.sp with both.
let codes_off_state = $off_count
print codes_off_state
let generator_density = $total_text / sqrt($power_text)
let generator_gain = generator_density / sqrt(2 * 20u)
let outamp_noise_uv = $total_text * 1e6
print generator_density generator_gain outamp_noise_uv
.endc
.end
