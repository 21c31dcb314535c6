# Common-emitter probes lost their names after extraction

## Symptom
The first extraction of pa_output (signoff extract, extracted layout) named the cascodes XQC1 to XQC8, the follower XQF and the diodes XQD1 and XQD2, but wrote the eight common-emitter devices as X36, X41 and so on. The benches read @q.xdut.xoutput.xq1.qnpn13g2[ic] to xq8, so the ground-loop bench would have failed on the extraction.

## Cause
signoff gives a merged npn13G2 its schematic name only when it can match the device by its nets. The base nets b1 to b8 carried no label in the layout, so they came out as well_* names and the common-emitter devices could not be matched.

## Fix
Each unit's base line carries a label b1 to b8 on Metal1. The extraction then names XQ1 to XQ8, and the sparam and ground-loop benches at tt read the same operating point through every probe as on the schematic (signoff sim signoff/tiara.toml sparam groundloop kick --corner tt, extracted pa_output).
