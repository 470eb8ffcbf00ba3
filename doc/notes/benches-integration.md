# Integration method in the transient benches

## Rectified step read high

The step bench first ran with the trapezoidal rule and a 50 ns step limit. Shorter runs of the same deck (1.5 ms, 1 ms of carrier, tt, schematic, plain ngspice) gave a step at OUTAMP that kept moving with the step limit:

| method | 400 ns | 250 ns | 200 ns | 100 ns | 50 ns |
|---|---|---|---|---|---|
| trapezoidal | | | 11.68 mV | 11.89 mV | 12.20 mV |
| Gear | 11.56 mV | 11.70 mV | 11.68 mV | | 11.66 mV |

The RF pin is a stiff node: 50 Ohm into a few femtofarads and M1's source is far faster than any step the run can afford, and the trapezoidal rule rings on such a node instead of damping it. The ringing is rectified by M1 like the carrier itself.

Fix: the step and packet benches use Gear integration with a 200 ns step limit (five points a carrier cycle). The step then sits within 0.2% of the 50 ns figure, and the packet bench takes under 9 minutes at tt instead of about 40 minutes.

## Observer current with the wrong sign

The startup bench reads each bias line through one unit device whose drain is held by a 0 V source. With the trapezoidal rule the NMOS observer read -0.9 nA at 3 ms, while the device's own drain current was +0.5 nA. The gate line moves slowly after start-up, and the rule's ringing in the gate-drain charge appeared as a current of the wrong sign in the holding source.

Fix: the startup, settle and idle benches use Gear integration as well. The two currents then agree within 0.2%.
