# Bias start-up

The start-up of arcwake_bias senses the off state, injects into VBN and shorts the reference resistor until the core runs well above its 2 nA, then latches off and draws leakage only. It took four attempts to get there. The figures below are from the schematic, in plain ngspice runs of the cell with the consumers' unit loads unless a `signoff sim` run is named.

## Injector driven from the sense node

The first sense node was pulled down to VBN by MS2 and drove a PMOS injector directly. At the slow corner the injector's gate only came down to VBN (about 0.4 V), so it gave well under a nanoamp and the lines were still moving after 6 ms.

Fix: two inverters (MS5 to MS8) turn the sense node into full logic levels, START and START_N.

## Release too early

With logic levels the start-up released as soon as VBP fell below VBN plus the threshold of MS2. At that moment the core still ran at a small fraction of 2 nA and had to grow on its own, which takes milliseconds at picoamps. Pulling VBP down directly, start-up at the slow corner took 2.4 ms with no filter capacitor on VBP. Injecting into VBN instead cut that to 0.46 ms, but with 15 pF on VBP the lines had still not settled after 10 ms.

Fix: a unit sink on VBN (MS4), switched in by MS3 only while START is high, holds SENSE low until MS1A-B (two units on VBP) outrun it. That happens when the core current exceeds the injected current. MS10 shorts R1-R3 during start-up, so the core runs with its full gain of 8 and can get there.

## Deadlock with a strong injector

A W 0.42, L 1 injector gave microamps. With the resistor shorted the core could never carry more than that, so SENSE stayed low and the block sat at 0.3 to 3 uA with the injector on, at every corner.

Fix: MS9 has the size of a unit source (W 1, L 16). The four units of MP1A-D at full drive always outrun one unit, and one unit still injects 23 nA at the slow corner (0.12 uA at tt, 0.23 uA at fast). The core is released at about 20 nA per branch and relaxes down to 2 nA.

## Balance point found by the operating point

An operating point started from the off state (VBP at VDD, VBN at 0) at ss, 1.1 V, 0 C with low resistors converged to the balance point of the start-up latch. START sat at 0.52 V and I_det carried 16 nA. A transient started from that point leaves it within 0.1 ms and settles to the normal state, so it is not a stable state, but an .op or .noise analysis around it is wrong.

Fix in benches/bias.sp: a .nodeset puts the latch in its released state (SENSE at VDD, START at 0) before the operating point. The bench prints op_error_mv, the largest difference between the operating point and the settled transient, which catches a wrong one.

An operating point started from the off state converged to the normal state at tt, slow, fast and nine crossings (ff, sf, fs and tt at 1.1 V and 70 C, ss and tt at 1.3 V and 0 C, sf and fs at 1.1 V and 0 C, ff at 1.3 V and 70 C with high resistors), and to the balance point above at ss with low resistors. It never converged to a zero-current state. Supply ramps of 100 us, 5 ms and 50 ms all ended in the normal state at slow, fast, ss with low resistors, sf at 0 C and ff at 1.1 V and 70 C.

## Result

`signoff sim signoff/arcwake.toml bias --corner X`, schematic, 12 pF on VBP:

| corner | t_start_ms | injected current |
|---|---|---|
| tt | 0.74 | 0.12 uA |
| slow | 1.48 | 23 nA |
| fast | 0.55 | 0.23 uA |

With 30 mismatch samples t_start_ms stays between 1.31 and 1.66 ms at slow. The slowest crossing run was sf at 1.1 V and 0 C with 1.86 ms, against the 2 ms target and the 5 ms limit. The start-up draws about 10 pA once released (14 pA at fast).
