# Cascode Vcb into a mismatched load

## Symptom
With the board's 50 ohm load replaced by 30 + j40 ohm (3:1, inductive phase) at 3.6 V, the cascode's Vcb reached 4.32 V at tt, 4.33 V at ss_cold and 4.35 V at ff_hot at each corner's matched-load P1dB drive, against 2.83 to 2.87 V into 50 ohm. The CE Vce peaks stayed at 1.15 to 1.42 V. Runs: `signoff sim bench/margins.toml compression_load --corner tt,ss_cold,ff_hot --at vdd=3.6 --at load=0,3` and tools/load_mismatch.py, on the redrawn pa_output of commit 0bf40bc.

## Cause
The cascodes form a current source, so a load that the output match turns into up to three times its 100 ohm at RFOUT swings RFOUT up to three times as far. VCASC is held near 0.6 VCC and can't follow, and it can't rise either, because the CE cells' Vce (1.23 to 1.42 V at the same drive) would then pass 1.5 V.

## Attempts
A clamp of two collector-base junctions in series from OUT to VCC (each an npn13G2 with its emitter on its base) conducts only above the matched-load swing. Each size was simulated on the extracted netlists of those runs with the clamp devices written into pa_output. Vcb at 30 + j40 ohm:

| # | Clamp, emitter units in each junction | tt (V) | ss_cold, -40 C (V) | ff_hot, 105 C (V) |
|---|---|---|---|---|
| 1 | 4 | 3.81 | 3.91 | 3.69 |
| 2 | 20 | 3.51 | 3.63 | 3.37 |
| 3 | 40 | 3.42 | 3.54 | 3.26 |
| 4 | 80 | 3.33 | 3.47 | 3.17 |

The junctions' series resistance sets the clamp, and their forward voltage rises by about 2 mV/K, so the cold corner is the last to come within 3.5 V. The 80-unit clamp costs 0.04 to 0.12 dB of P1dB into 50 ohm, but it adds about 0.15 pF at RFOUT, and with it mu fell to 0.989 with 0.45 nH of ground return (the drawn cores of commit 699806c with the clamp written into the extraction). It also needs 160 of the kit's fixed npn13G2 cells. It was therefore not drawn, and the drawn core has no clamp.

Two forward-biased base-emitter junctions would clamp harder but hold up to 1.3 V in reverse when RFOUT swings low, near their breakdown. The kit's dpantenna diode is modelled only in reverse. Raising VCASC takes the CE Vce over 1.5 V.

## Outcome
Unmet. doc/load_mismatch.md gives the Vcb of the drawn core at every phase and at 1.5:1, 2:1 and 2.5:1 of the inductive phase (`make load-mismatch` on commit 006b0a9). The other three phases of 3:1 hold 3.5 V (3.18 V at most), and the inductive phase holds it up to 1.5:1 (3.43, 3.31 and 3.50 V at tt, ss_cold and ff_hot), which the datasheet states. A clamp needs the output match re-tuned for its capacitance before it is drawn.

## Record runs
The first `make load-mismatch` (commit 8cff315) stopped two ff_hot runs, 30 + j40 and 40 + j30 ohm, with "Timestep too small" at the driver HBT near 340 ns, in the held steps around the matched-load P1dB drive. bench/margins.toml now runs the record with Gear integration, and every one of its 24 runs finished on commit 006b0a9. The locked compression rows keep the trapezoidal method of signoff/tiara.toml.

