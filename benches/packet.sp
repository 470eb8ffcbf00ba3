packet: 16-bit 1-0-1-0 packet at 7 mV on a 1 MHz carrier, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice

.param amp=7m carrier=1meg bit=1m start=1m edge=1u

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

* START-UP LATCH RELEASED
* The latch has an unstable balance point that an operating point can land on.
.nodeset v(xafe.xbias.sense)={vdd} v(xafe.xbias.start)=0

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout

* OOK GENERATOR
* The envelope is a repeating 1-0 pulse; the run stops after sixteen bits.
venv env 0 pulse(0 {amp} {start-edge/2} {edge} {edge} {bit-edge} {2*bit})
bgen gen 0 v = v(env) * sin(6.283185307179586 * carrier * time)
rgen gen rfin 50

.control
set num_threads=1
set wr_singlescale
* Gear integration, because the trapezoidal rule rings on the stiff RF pin and reads the step
* 4% high even at 50 ns. With Gear the step moves 0.2% from 200 ns to 50 ns.
option method=gear
tran 1u 17m 0 200n
linearize v(dout) v(env) v(vdd)
wrdata packet.txt v(dout) v(env) v(vdd)
.endc
.end
