# Calibration under mismatch

This file is written by tools/mismatch.py from `make mismatch` on commit 728fc33 (schematic netlists). The calibration bench ran at tt over 200 fixed-seed mismatch samples (`signoff sim signoff/tiara.toml calibration --corner tt --samples 200`), and the comparator offset bench over 20 samples at each of tt, ss_cold and ff_hot (`signoff sim signoff/tiara.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 20`). The limits are the specification's and are judged by signoff, whose own table of the run follows the distributions. Run `make mismatch` to write it again (MISMATCH_SAMPLES and OFFSET_SAMPLES set the sample counts). signoff calls the netlists schematic while any block is one. The drawn cores (pa_output, pa_driver) are simulated from their extraction (capacitance only), the other blocks as schematics.

## Calibration at tt

### iq_error_pct

| Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| 200 | 0.028 % | 0.509 % | -1.171 % (sample 5) | 1.235 % (sample 97) |

| From | To | Samples | |
|---|---|---|---|
| -2 | -1 | 5 | ##### |
| -1 | 0 | 86 | ###################################################################################### |
| 0 | 1 | 105 | ######################################################################################################### |
| 1 | 2 | 4 | #### |

### search_cycles

| Cycles | Samples |
|---|---|
| 7 | 200 |

### iq_error_before_pct

| Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| 200 | -0.241 % | 2.928 % | -8.545 % (sample 194) | 9.825 % (sample 113) |

| From | To | Samples | |
|---|---|---|---|
| -10 | -8 | 1 | # |
| -8 | -6 | 2 | ## |
| -6 | -4 | 12 | ############ |
| -4 | -2 | 46 | ############################################## |
| -2 | 0 | 47 | ############################################### |
| 0 | 2 | 48 | ################################################ |
| 2 | 4 | 29 | ############################# |
| 4 | 6 | 10 | ########## |
| 6 | 8 | 2 | ## |
| 8 | 10 | 3 | ### |

### Failed samples

None. Every one of the 200 samples gave both figures.

### Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the search finishes after the supplies ramp from zero | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 2 MHz clock cycles from reset release to the end of the search | at most 8 | 7 | cycles | tt | 7 | 7 | met on the schematic |
| output-stage quiescent current after calibration, against its 10 mA target | at least -6, at most 6 | -0.06971 | % | tt | -0.06971 | -0.06971 | met on the schematic |
| the same, over fixed-seed mismatch samples | at least -6, at most 6 | 1.2348 | % | tt sample 97 | -1.1712 | 1.2348 | met on the schematic |
| the search length over the same mismatch samples | at most 8 | 7 | cycles | tt sample 1 | 7 | 7 | met on the schematic |
| quiescent current error at the reset code, before the search | no limit | -0.0599 | % | tt | -0.0599 | -0.0599 | measured on the schematic (stretch) |
| the same, over the mismatch samples | no limit | 1.2095 | % | tt sample 1 | -8.5451 | 9.8249 | measured on the schematic (stretch) |
| gain of the whole circuit at 2.4 GHz once it has calibrated itself | at least 15 | 19.348 | dB | tt | 19.348 | 19.348 | met on the schematic |
| the same at every corner | at least 15 | 19.348 | dB | tt | 19.348 | 19.348 | met on the schematic |

## Comparator offset

The sigma is signoff's figure for the comparator_offset_sigma row at each corner.

| Corner | Samples | Offset sigma |
|---|---|---|
| tt | 20 | 0.484 mV |
| ss_cold | 20 | 0.437 mV |
| ff_hot | 20 | 0.609 mV |
