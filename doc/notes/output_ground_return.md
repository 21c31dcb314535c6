# Ground return of the output array

## Symptom
The eight emitter resistors of pa_output returned to one Metal1 and Metal2 bar, 8 um wide, along the row, with the VSS pin at its middle. The returns landed 13 to 107 um from the pin, and the divider and pull-down (3.4 mA) returned along the same bar under units 5 to 8. With the bar's resistance added by hand (7.3 mOhm/um) the eight collector currents at ff_hot spread by 3.2% and Iq fell by 1.6%. A resistive extraction of that layout (steps below, on an export of commit 3fa0f72 with bench/pa_output_op.sp copied in) put the collector currents at ff_hot from 1.213 to 1.248 mA, a spread of 2.82%, with unit 4 highest and unit 8 lowest.

## Cause
Each emitter's return potential was the drop along the bar between its resistor and the pin, which grows with the distance and with every current that joins on the way. The bias currents added to the drop under the units on their side.

## Fix
The bar is now a balanced tree of four levels in the band under the emitter resistors. Each level joins two branches of the level below at its middle: pairs of units in Metal1 and Metal2 (10 um), pairs of pairs in Metal3 (10 um) and Metal4 (20 um), and the two halves of the array in TopMetal1 (20 um). Every emitter therefore sees the same metal to the root, carrying the same currents. A TopMetal2 trunk (20 um) takes the eight emitter currents from the root to the VSS pin, which now sits at the end of the array beside the bias block. The pull-down lands straight on the pin, and the divider returns along a bar of its own to the right of the pin, which also holds the divider's MIM and the supply bypass, so no bias current runs under the array. Nothing else returns DC through the tree: the substrate taps along the HBT rows join it only at the root, and the cascode bypass plates join it at the root through TopMetal2.

The trunk's drop is common to all eight units, so it moves Iq (which the calibration trims) and not the spread. In the resistive extraction the trim search at ff_hot ends at code 30, two codes above the capacitance-only extraction, in the old layout and in the new one alike.

## Resistive extraction
The sign-off extraction is capacitance only. The record below uses copies of the two configurations in /tmp, made from the project's root, whose pa_output cell has `parasitics = "rc"`; the copy of tiara.toml also lists bench/pa_output_op.sp. They are not committed.

```
mkdir -p /tmp/rc
sed '/^layout = "build\/gds\/pa_output.gds"/a parasitics = "rc"' signoff/tiara.toml > /tmp/rc/tiara_rc.toml
printf '\n[[bench]]\nname = "pa_output_op"\ndeck = "bench/pa_output_op.sp"\n' >> /tmp/rc/tiara_rc.toml
sed '/^schematic = "spice\/pa_output.spice"/a parasitics = "rc"' signoff/pa_output.toml > /tmp/rc/pa_output_rc.toml
make layout
signoff run /tmp/rc/pa_output_rc.toml --only lvs,pex
signoff sim /tmp/rc/tiara_rc.toml pa_output_op --corner ff_hot
```

LVS matches with the resistive extraction. Magic extracts no resistance in the wires that end on an npn13G2 terminal, which leaves out the short collector and emitter straps of each unit but none of the ground return. pa_driver stays capacitance only, and bias_dac and sense_comparator are schematics.

| Layout | Collector currents at ff_hot (mA) | Spread | Trim code |
|---|---|---|---|
| commit 3fa0f72, one bar | 1.213 to 1.248 | 2.82% | 30 |
| commit 0bf40bc, ground tree | 1.2239 to 1.2246 | 0.052% | 30 |
| commit 19d5dd7, ground tree, 80 ohm rppd emitter resistors | 1.2242 to 1.2248 | 0.048% | 34 |

The remaining 0.05% falls steadily from unit 1 to unit 8. The trim code of the last line is higher because the DAC's base cell shrank with the emitter resistors' change.
