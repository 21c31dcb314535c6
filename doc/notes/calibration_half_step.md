# Calibrated Iq sat half a step low

## Symptom
Over 20 fixed-seed mismatch samples at tt, the calibrated Iq error (iq_error_pct) ran from -1.73% to +0.24% with a mean of -0.82% in the whole signoff run of commit 9ababa5 (schematic). With pa_output extracted it ran from -1.49% to -0.03% with a mean of -0.74% (commit b1b8140, command below).

## Cause
The search keeps the largest code at which Iq is at or below the target, so without comparator offset the result lies anywhere up to one step below the target, half a step low on average. The half-step cell was permanently on. It moved the DAC curve by half a step during the search and after it alike, so it moved nothing relative to the result.

## Fix
The half-step cell is off while EN is high and on while EN is low, which is during reset and after DONE. bias_dac has an EN port after CODE0, and an inverter of sg13_lv devices on VDD_LOGIC drives the half-step switch with the complement of EN. The search therefore decides on the DAC curve without the half step, and the half step that is added when EN falls centres the error on zero.

The trim search of the decks (bench/trim_search.inc) raises EN before its first trial and drops it after the last, so the sparam, compression, groundloop, kick and drift benches run at the same calibrated current as the logic. The settling and startup decks hold EN low without a search and see the cell on, as after DONE. The comparator hold deck holds EN high throughout and nulls its input at that operating point.

The architecture's bias_dac row names a permanent half-step cell and no EN port. A permanent cell can't centre the result, and the budget's step term of 0.7% "with the half-step cell" already assumes a switched one. A threshold moved by half a step in the comparator would need Rref and Rsense made of different units, which gives up their matching. EN is the one signal that already marks the search, so it is used here.

## Value of the half step
The table comes from a scratch DC deck on the netlists of the calibration run below (pa_output extracted, the other blocks schematic) at tt, with the half-step switch driven directly. One step at the search's final code (32 at tt) is 0.139 mA, and the half cell adds 0.0716 mA, which is 0.515 of it. No resize was needed.

| Code | Iq, half cell off | Iq, half cell on | Half cell |
|---|---|---|---|
| 31 | 9.7768 mA | 9.8484 mA | 0.0716 mA |
| 32 | 9.9158 mA | 9.9874 mA | 0.0716 mA |
| 33 | 10.0548 mA | 10.1265 mA | 0.0717 mA |

The inverter was checked at code 32 with the same kind of scratch DC deck on the schematic netlists. At every point below its output sits at the full logic level with EN low and within 10 uV of VSS with EN high.

| Corner | VCC | VDD_LOGIC | Half cell |
|---|---|---|---|
| tt, 27 C | 3.3 V | 1.2 V | 0.0716 mA |
| ss, wcs, -40 C | 3.0 V | 1.08 V | 0.0683 mA |
| ss, wcs, -40 C | 3.6 V | 1.08 V | 0.0700 mA |
| ff, bcs, -40 C | 3.6 V | 1.08 V | 0.0724 mA |
| ff, bcs, 105 C | 3.6 V | 1.32 V | 0.0741 mA |

## Results
Every figure below is from `signoff sim` at tt, with pa_output extracted and the other blocks schematic. The runs before the change are of commit b1b8140, and those after are of commit 2fdd94d.

    signoff sim signoff/tiara.toml calibration --corner tt --samples 20 -j 2 --out DIR

| iq_error_pct over 20 samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| before | -0.736 % | 0.434 % | -1.492 % | -0.032 % |
| after | -0.109 % | 0.630 % | -0.879 % | +1.526 % |

Every sample finished its search in 7 cycles. The two new devices take mismatch draws of their own, so one seed no longer gives the same part (iq_error_before_pct of a seed differs between the runs). Compare the two rows as distributions, not sample by sample. Without samples (`--samples 0`) the error at tt is -0.128% at code 32 (it was -0.120%), and the gain is 17.85 dB in both.

The other benches at tt (`signoff sim signoff/tiara.toml BENCH --corner tt --samples 0`) show only the change of the trimmed current:

| Figure | Before | After |
|---|---|---|
| sparam: trimmed code at -40, 27, 105 C | 34, 32, 29 | 35, 32, 30 |
| sparam: iq_ma at -40, 27, 105 C | 9.921, 9.987, 9.892 | 10.056, 9.987, 10.034 |
| sparam: s21_db at -40, 27, 105 C | 17.327, 17.857, 17.665 | 17.350, 17.857, 17.694 |
| sparam: s11_db, worst | -17.051 | -17.044 |
| sparam: mu_min, worst | 1.0085 | 1.0085 |
| settling: iq_settle_error_pct | 0.168 | 0.168 |

After the change the kick bench gives a decay ratio of 1.1e-6, the groundloop bench a largest return ratio of 0.414 and 0.193 at its phase crossing, and the drift deck (`signoff sim bench/crossings.toml drift --corner tt --samples 0`) -3.49% to +3.17% over -40 to 105 C. With IREF open FAULT still rises.
