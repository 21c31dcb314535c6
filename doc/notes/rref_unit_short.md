# Planted fault: Rref one unit short

## Slip
The planted circuit fault rref_unit_short (tests/faults/rref_unit_short.patch) builds Rref in sense_comparator from nine of its ten rsil units. Rsense keeps its ten units in parallel, so the ratio Rref / Rsense falls from 100 to 90, and the comparator trips when Iq reaches 90 times IREF instead of 100 times. sense_comparator is still a schematic, so the patch changes spice/sense_comparator.spice alone and needs no build.

The search trims Iq to whatever threshold the comparator holds, so no code can undo the slip. The calibration ends 10% low at every corner. The tiara configuration lists the patch twice: rref_unit_short expects it to fail the iq_error row (the calibration bench, transistors) and rref_unit_short_model the model_iq_error row (the model_calibration bench, which calibrates the model with its threshold from a DC run of sense_comparator).

## What it moves
The model bench reads the threshold from a DC run of sense_comparator, and the model's calibration follows it. The model P1dB still follows the transistors with the patch, so model_p1db stays met, and the slip shows in the rows whose target is 100 times IREF.

| Figure | Without the patch | With the patch |
|---|---|---|
| model.rref_ohm | 1197.9 ohm | 1078.1 ohm |
| model.threshold_ma (TIARA_CMP_TH_MA) | 10.000 mA | 9.000 mA |
| model.model_code, model.transistor_code | 32, 32 | 25, 25 |
| model.model_iq_ma | 9.979 mA | 8.979 mA |
| model.model_op1db_dbm | 8.43 dBm | 7.55 dBm |
| model.transistor_op1db_dbm | 8.67 dBm | 7.87 dBm |
| model.p1db_error_db | -0.24 dB | -0.32 dB |
| model_calibration.iq_error_pct at tt, ss_cold, ff_hot | -0.21, +0.11, -0.28 % | -10.21, -9.70, -10.40 % (limit -6 to 6 %) |
| calibration.iq_error_pct at tt | -0.30 % | -10.33 % (limit -6 to 6 %) |

The runs, with pa_driver and pa_output extracted and the other blocks as schematics:

| Figures | Without the patch | With the patch |
|---|---|---|
| model | the 27 C run of `make model-records` on commit f798d03 (tt) | `signoff sim signoff/tiara.toml model --corner tt` on a copy of commit 24cfd40, whose benches equal those of f798d03 |
| model_calibration | `signoff sim signoff/tiara.toml model_calibration --corner tt,ss_cold,ff_hot` on commit f798d03 | the same on a copy of f798d03 |
| calibration | `signoff sim signoff/tiara.toml calibration --corner tt --samples 0` on commit 24cfd40 | the same on a copy of 24cfd40 |
