# Planted fault: Rref one unit short

## Slip
The planted circuit fault rref_unit_short (tests/faults/rref_unit_short.patch) builds Rref in sense_comparator from nine of its ten rsil units. Rsense keeps its ten units in parallel, so the ratio Rref / Rsense falls from 100 to 90, and the comparator trips when Iq reaches 90 times IREF instead of 100 times. sense_comparator is still a schematic, so the patch changes spice/sense_comparator.spice alone and needs no build.

The search trims Iq to whatever threshold the comparator holds, so no code can undo the slip. The calibration ends 10% low at every corner, and the tiara configuration expects the fault to fail the iq_error row.

## What it moves
The model bench reads the threshold from a DC run of sense_comparator, and the model's calibration follows it. The figures below come from `signoff sim signoff/tiara.toml model --corner tt` and `signoff sim signoff/tiara.toml calibration --corner tt`, on commit eff7439 without the patch and on a copy of commit 0b44c8a with it (the two commits hold the same benches and circuit), with pa_driver and pa_output extracted and the other blocks as schematics.

| Figure | Without the patch | With the patch |
|---|---|---|
| model.rref_ohm | 1197.9 ohm | 1078.1 ohm |
| model.threshold_ma (TIARA_CMP_TH_MA) | 10.000 mA | 9.000 mA |
| model.model_code, model.transistor_code | 32, 32 | 25, 25 |
| model.model_iq_ma | 9.997 mA | 9.028 mA |
| model.model_op1db_dbm | 8.65 dBm | 7.75 dBm |
| model.transistor_op1db_dbm | 8.93 dBm | 8.20 dBm |
| model.p1db_error_db | -0.28 dB | -0.45 dB |
| calibration.iq_error_pct | -0.131 % | -9.85 % (limit -6 to 6 %) |

The model still follows the transistors with the patch, so model_p1db stays met. The slip shows in iq_error, whose target is 100 times IREF, and in the model's calibrated Iq and P1dB.
