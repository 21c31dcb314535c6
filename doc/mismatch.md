# Calibration under mismatch

This file is written by tools/mismatch.py from `make mismatch` on commit b9b9d41 (schematic netlists). The calibration bench ran at tt over 4 fixed-seed mismatch samples (`signoff sim signoff/tiara.toml calibration --corner tt --samples 4`), and the comparator offset bench over 4 samples at each of tt, ss_cold and ff_hot (`signoff sim signoff/tiara.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 4`). The limits are the specification's and are judged by signoff, whose own table of the run follows the distributions. Run `make mismatch` to write it again (MISMATCH_SAMPLES and OFFSET_SAMPLES set the sample counts).

## Calibration at tt

### iq_error_pct

| Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| 4 | -0.749 % | 0.545 % | -1.126 % (sample 4) | 0.046 % (sample 2) |

| From | To | Samples | |
|---|---|---|---|
| -2 | -1 | 2 | ## |
| -1 | 0 | 1 | # |
| 0 | 1 | 1 | # |

### search_cycles

| Cycles | Samples |
|---|---|
| 7 | 4 |

### iq_error_before_pct

| Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| 4 | 2.497 % | 4.271 % | -2.478 % (sample 4) | 6.305 % (sample 1) |

| From | To | Samples | |
|---|---|---|---|
| -4 | -2 | 1 | # |
| -2 | 0 | 0 |  |
| 0 | 2 | 1 | # |
| 2 | 4 | 0 |  |
| 4 | 6 | 1 | # |
| 6 | 8 | 1 | # |

### Failed samples

None. Every one of the 4 samples gave both figures.

### Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the search finishes after the supplies ramp from zero | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 2 MHz clock cycles from reset release to the end of the search | at most 8 | 7 | cycles | tt | 7 | 7 | met on the schematic |
| output-stage quiescent current after calibration, against its 10 mA target | at least -6, at most 6 | -0.1198 | % | tt | -0.1198 | -0.1198 | met on the schematic |
| the same, over fixed-seed mismatch samples | at least -6, at most 6 | -1.1263 | % | tt sample 4 | -1.1263 | 0.0461 | met on the schematic |
| the search length over the same mismatch samples | at most 8 | 7 | cycles | tt sample 1 | 7 | 7 | met on the schematic |
| quiescent current error at the reset code, before the search | no limit | -0.12187 | % | tt | -0.12187 | -0.12187 | measured on the schematic (stretch) |
| the same, over the mismatch samples | no limit | 6.3052 | % | tt sample 1 | -2.4777 | 6.3052 | measured on the schematic (stretch) |
| gain of the whole circuit at 2.4 GHz once it has calibrated itself | at least 15 | 18.085 | dB | tt | 18.085 | 18.085 | met on the schematic |
| the same at every corner | at least 15 | 18.085 | dB | tt | 18.085 | 18.085 | met on the schematic |

## Comparator offset

The sigma is signoff's figure for the comparator_offset_sigma row at each corner.

| Corner | Samples | Offset sigma |
|---|---|---|
| tt | 4 | 0.162 mV |
| ss_cold | 4 | 0.211 mV |
| ff_hot | 4 | 0.110 mV |
