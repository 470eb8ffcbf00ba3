offset: comparator trip point at the reset code by a slow ramp, less the nominal threshold
.include spice/arcwake_comparator.spice
.include benches/board.spice

* SUPPLIES
vdd vdd 0 {vdd}
vboard vboard 0 {vdd}

* BIAS AND LADDER AT 10000B
xbias vdd 0 vbp vbn arcwake_bias
xladder vdd 0 vbn sel4 sel3 sel2 sel1 sel0 wp wn arcwake_ladder
xsel4 sel4 0 board_sel level={vdd}
xsel3 sel3 0 board_sel level=0
xsel2 sel2 0 board_sel level=0
xsel1 sel1 0 board_sel level=0
xsel0 sel0 0 board_sel level=0

* COMPARATOR
xcomp vdd 0 inp inn wp wn vbp vbn dout arcwake_comparator
xload dout vboard 0 board_dout

* INPUTS
* INP stands in for VREF. INN ramps down at 2 mV/ms through the threshold from a 1 MOhm source.
vinp inp 0 0.3
vramp ramp 0 pwl(0 0.308 1m 0.308 12m 0.286)
rramp ramp inn 1meg

.control
set num_threads=1
tran 5u 12m
let half = v(vdd)[0] / 2
meas tran vtrip find v(inn) when v(dout)=$&half rise=1
let vtrip_mv = (vtrip - 0.3) * 1000

* The nominal is the reset threshold that this deck prints as vtrip_mv at tt with no mismatch
* (signoff sim ... offset --corner tt, no samples). Renew it whenever the comparator or ladder changes.
let nominal_mv = -3.490
let vos_mv = vtrip_mv - nominal_mv
print vtrip_mv
print vos_mv
.endc
.end
