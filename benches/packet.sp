packet: 16-bit 1-0-1-0 packet at 7 mV on a 1 MHz carrier with the detector's noise, whole circuit
.include spice/arcwake_comparator.spice
.include spice/arcwake_afe.spice
.include benches/board.spice
.include benches/nodesets.spice

.param amp=7m carrier=1meg bit=1m start=1m edge=1u step=20u
* steps=0 runs the plain 16-bit packet, steps=1 the shorter packet across two supply steps; the
* two are separate runs so that neither is long (each is a 1 MHz carrier at 200 ns steps).
.param steps=0
vcase case 0 {steps}

* SUPPLIES
* vshift carries the supply steps of the step cases and is zero in the plain packet.
vdd vdd shift {vdd}
vshift shift 0 dc 0 pwl(0 0 1 0)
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
* VBP through a step.
xobserve xafe.vbp vdd board_observer

* BOARD
xcext vref 0 board_cext
xload dout vboard 0 board_dout

* OOK GENERATOR WITH ITS NOISE
* The envelope is a repeating 1-0 pulse; the run stops after sixteen bits. vgen is the input
* of the noise analysis. A seeded Gaussian sequence, held for one step and smoothed by 4 us, is
* in series; its gain is set below from this deck's own .noise, and it is zero before 0.2 ms.
venv env 0 pulse(0 {amp} {start-edge/2} {edge} {edge} {bit-edge} {2*bit})
bcarrier carrier 0 v = v(env) * sin(6.283185307179586 * carrier * time)
vgen gen carrier dc 0 ac 0
vsequence sequence 0 dc 0 trrandom(2 {step} 0.2m 1 0)
rsmooth sequence smooth 4k
csmooth smooth 0 1n
enoise noisy gen smooth 0 0
rgen noisy rfin 50

.control
set num_threads=1
set wr_singlescale

* NOISE AT THE GENERATOR
* White noise at the generator whose share at OUTAMP against VREF, over 0.1 Hz to 1 MHz,
* equals the total that .noise gives there. The held sequence has a one-sided density of
* 2 sigma^2 step at low frequency (step 20 us).
op
let case_steps = v(case)
set case_text = "$&case_steps"
let supply = v(vdd)
set supply_text = "$&supply"
noise v(xafe.outamp, vref) vgen dec 20 0.1 1meg
let total = onoise_total
set total_text = "$&total"
alter @vgen[acmag] = 1
ac dec 20 0.1 1meg
let power = integ(mag(v(xafe.outamp) - v(vref))^2)
let generator_density = $total_text / sqrt(power[length(power) - 1])
let gain = generator_density / sqrt(2 * 20u)
alter @vgen[acmag] = 0
alter @enoise[gain] = $&gain
let outamp_noise_uv = $total_text * 1e6
print outamp_noise_uv generator_density

* Gear integration, because the trapezoidal rule rings on the stiff RF pin and reads the step
* 4% high even at 50 ns. With Gear the step moves 0.2% from 200 ns to 50 ns.
option method=gear
if $case_text < 0.5
  set stop = 17m
  set record = packet.txt
  set listed = "packet.txt 16"
else
* PACKET ACROSS SUPPLY STEPS
* 50 mV in 10 us down and, 3 ms later, back up, inside 1.1 to 1.3 V, so the case starts 50 mV
* above the corner's supply at 1.1 V. A step that lowers OUTAMP against VREF would add a 1 and
* one that raises it would lose a 1, and the first circuit moved OUTAMP with the supply, so the
* step down comes in the middle of a 0 (4.5 ms) and the step up in the middle of a 1 (7.5 ms).
* Nine bits to 10 ms leave 2.5 ms after the step up. The operating point takes the source's dc
* value, so that is set as well.
  let above = ($supply_text lt 1.19) * 50m
  let below = above - 50m
  alter @vshift[dc] = $&above
  alter @vshift[pwl] = [ 0 $&above 4.5m $&above 4.51m $&below 7.5m $&below 7.51m $&above ]
  set stop = 10m
  set record = packet_steps.txt
  set listed = "packet_steps.txt 9 steps"
end
tran 1u $stop 0 200n
meas tran iref avg i(v.xobserve.vsense) from=0.2m to=0.45m
let i_ref_na = iref * 1e9
print i_ref_na
linearize v(dout) v(env) v(vdd)
wrdata $record v(dout) v(env) v(vdd)
echo "$listed" > records.txt
.endc
.end
