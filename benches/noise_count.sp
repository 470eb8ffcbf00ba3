noise count: DOUT over 100 ms of seeded detector noise at a code, whole circuit, no carrier
.include benches/nodesets.spice

* The noise bench's counted run. benches/noise.py gives the parameters code4 to code0 (the
* code's bits) and generator_gain from benches/noise.sp's own search and .noise; the deck has no
* defaults of its own, which would override them. The circuit is the noise bench's without its
* comparator copy, which only the threshold search needs.

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* IP AT THE COUNTED CODE
xafe vdd 0 rfin vref dout sel4 sel3 sel2 sel1 sel0 arcwake_afe
xsel4 sel4 0 board_sel level={vdd * code4}
xsel3 sel3 0 board_sel level={vdd * code3}
xsel2 sel2 0 board_sel level={vdd * code2}
xsel1 sel1 0 board_sel level={vdd * code1}
xsel0 sel0 0 board_sel level={vdd * code0}

* REFERENCE OBSERVER
xobserve xafe.vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* BOARD
* The board's leakage would hold OUTAMP about 1 mV above VREF and add to the noise's distance to
* the threshold, so the count is made without it, as the estimate is.
xcext vref 0 board_cext
xload dout vboard 0 board_dout

* GENERATOR WITH ITS NOISE
* A seeded Gaussian sequence, held for one step and smoothed by 4 us, is in series with the
* 50 Ohm generator, zero before 1 ms. Held for 20 us its density is flat within 3% up to the
* comparator's band.
vsequence sequence 0 dc 0 trrandom(2 20u 1m 1 0)
rsmooth sequence smooth 4k
csmooth smooth 0 1n
enoise noisy 0 smooth 0 {generator_gain}
rgen noisy rfin 50

.control
set num_threads=1
alter @r.xcext.rleak[resistance] = 1e15
set wr_singlescale
option method=gear
tran 2u 105m 0 20u
meas tran outamp_mean avg v(xafe.outamp) from=5m to=105m
let deviation = v(xafe.outamp) - outamp_mean
meas tran deviation_rms rms deviation from=5m to=105m
let outamp_noise_tran_uv = deviation_rms * 1e6
print outamp_noise_tran_uv
linearize v(dout) v(vdd)
wrdata dout.txt v(dout) v(vdd)
.endc
