offset: comparator trip point at the reset code by a slow ramp, against the detector's VREF
.include spice/arcwake_comparator.spice
.include benches/board.spice
* The cells around the pair, for the configuration in which only the pair is a cell. signoff
* drops these copies wherever it supplies the cells itself.
.include build/xschem/arcwake_bias.spice
.include build/xschem/arcwake_ladder.spice
.include build/xschem/arcwake_comp_stage.spice
.include build/xschem/arcwake_detector.spice
.include benches/nodesets_bias.spice
.include benches/nodesets_detector.spice
.include benches/nodesets_comparator.spice

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS
xbias vdd 0 vbp vbn vbpc vbnc arcwake_bias
xobserve vbp vobserve board_observer
vobserve vobserve 0 {vdd}

* DETECTOR WITH ITS BOARD
* INP is the detector's own VREF, held by C_ext, as in the IP.
xdet vdd 0 rfin vref outamp vbp vbn vbpc vbnc arcwake_detector
xcext vref 0 board_cext
rgen rfin 0 50

* COMPARATOR AT 10000B
xcomp vdd 0 vref inn sel4 sel3 sel2 sel1 sel0 vbn dout arcwake_comparator
xsel4 sel4 0 board_sel level={vdd}
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0
xload dout vboard 0 board_dout

* INN RAMP
* From 3 mV to 19 mV below VREF at 2 mV/ms through a 1 MOhm source. The sigma statistic takes
* the mean out, so the trip point is the figure.
bramp ramp 0 v = v(vref) - 3m - 2 * max(0, time - 1m)
rramp ramp inn 1meg

.control
set num_threads=1
tran 5u 9m
let half = v(vdd)[0] / 2
meas tran ttrip when v(dout)=$&half rise=1
meas tran vtrip find v(inn) at=ttrip
meas tran vref_trip find v(vref) at=ttrip
meas tran iref avg i(v.xobserve.vsense) from=0.5m to=1m
let vos_mv = (vtrip - vref_trip) * 1000
let i_ref_na = iref * 1e9
print vos_mv
print i_ref_na
.endc
.end
