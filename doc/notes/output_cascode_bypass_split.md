# Cascode bypass MIM too large for the DRC deck

## Symptom
The schematic's VCASC bypass was one 80 x 80 um MIM (6400 um2). The kit's KLayout DRC deck allows at most 5625 um2 a MIM device (MIM.g), while the cap_cmim PCell draws the larger one without complaint.

## Cause
A single MIM of 9.6 pF is above the deck's largest device. The cap_cmim PCell also sizes its TopMetal1 plate from its via grid, so some sizes put the plate outside the MIM (27.6 um gave a plate 60 nm beyond the MIM edge).

## Fix
The bypass is two MIMs of 117 x 27.3 um in parallel (4.80 pF each, 9.61 pF together), in schematic and layout, lying in a strip between the common-emitter and cascode rows. Both sizes leave the TopMetal1 plate 0.54 and 0.42 um inside the MIM. Their bottom plates are VCASC in Metal5 and reach the cascode base line in the gap between units, and their top plates are VSS. Every other resistor and MIM of pa_output was drawn at its schematic size and passes the deck (signoff run --only drc, extracted layout).
