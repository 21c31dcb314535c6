# Iq step on a GAIN edge from the switches' channel charge

## Symptom
In the transition bench at tt (schematic driver, commit aa272d8) the carrier-period mean of Iq moved by 1.38% after GAIN fell and by 1.55% after it rose, against one calibration step (1.4%). The excursion lasted about 10 ns, from 2 to 12 ns after the edge. The envelope itself settled within 0.003 dB.

## Cause
The two switches hold about 90 um by 0.45 um of sg13_hv channel. Their gates were driven by a plain inverter with edges of a few ns, so their channel charge (some 0.25 pC on each edge) left through the drains, the branch resistors and the MIMs onto OUT and the base. OUT is DRIVE, and the output stage's eight coupling MIMs pass the step on to the bases, which VBIAS recovers only slowly. This is the mechanism of the DC-switched step in the design review, about a tenth as large.

## Fix
The gate driver feeds the switch gates through XRGD, 100 kohm of rhigh, so the gates move over some 60 ns and the charge arrives as a current of a few uA. The transition bench then read at most 0.61% at tt on the schematic, and 0.35 to 0.77% over the three corners on the extracted cores (`signoff sim signoff/tiara.toml transition --corner tt,ss_cold,ff_hot`, commit ee79ffd), with the envelope within 0.017 dB of its final value from 200 ns on.
