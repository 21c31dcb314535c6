# Calibration under mismatch

This file is written by tools/mismatch.py from `make mismatch` on commit ddfa03b (schematic netlists). The calibration bench ran at tt over 200 fixed-seed mismatch samples (`signoff sim signoff/tiara.toml calibration --corner tt --samples 200`), and the comparator offset bench over 20 samples at each of tt, ss_cold and ff_hot (`signoff sim signoff/tiara.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 20`). The limits are the specification's and are judged by signoff, whose own table of the run follows the distributions. Run `make mismatch` to write it again (MISMATCH_SAMPLES and OFFSET_SAMPLES set the sample counts). signoff calls the netlists schematic while any block is one. The drawn cores (pa_driver, pa_output) are simulated from their extraction (capacitance only), the other blocks as schematics.

## Calibration at tt

### iq_error_pct

| Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| 200 | 0.046 % | 0.524 % | -1.424 % (sample 3) | 1.447 % (sample 195) |

| From | To | Samples | |
|---|---|---|---|
| -2 | -1 | 5 | ##### |
| -1 | 0 | 82 | ################################################################################## |
| 0 | 1 | 107 | ########################################################################################################### |
| 1 | 2 | 6 | ###### |

### search_cycles

| Cycles | Samples |
|---|---|
| 7 | 200 |

### iq_error_before_pct

| Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| 200 | 0.055 % | 3.153 % | -7.941 % (sample 68) | 8.088 % (sample 93) |

| From | To | Samples | |
|---|---|---|---|
| -8 | -6 | 3 | ### |
| -6 | -4 | 13 | ############# |
| -4 | -2 | 42 | ########################################## |
| -2 | 0 | 47 | ############################################### |
| 0 | 2 | 40 | ######################################## |
| 2 | 4 | 34 | ################################## |
| 4 | 6 | 14 | ############## |
| 6 | 8 | 6 | ###### |
| 8 | 10 | 1 | # |

### Failed samples

None. Every one of the 200 samples gave both figures.

### Rows as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the search finishes after the supplies ramp from zero | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 2 MHz clock cycles from reset release to the end of the search | at most 8 | 7 | cycles | tt | 7 | 7 | met on the schematic |
| output-stage quiescent current after calibration, against its 10 mA target | at least -6, at most 6 | -0.13066 | % | tt | -0.13066 | -0.13066 | met on the schematic |
| the same, over fixed-seed mismatch samples | at least -6, at most 6 | 1.4468 | % | tt sample 195 | -1.424 | 1.4468 | met on the schematic |
| the search length over the same mismatch samples | at most 8 | 7 | cycles | tt sample 1 | 7 | 7 | met on the schematic |
| quiescent current error at the reset code, before the search | no limit | -0.11817 | % | tt | -0.11817 | -0.11817 | measured on the schematic (stretch) |
| the same, over the mismatch samples | no limit | 4.5646 | % | tt sample 1 | -7.9413 | 8.0884 | measured on the schematic (stretch) |
| gain of the whole circuit at 2.4 GHz once it has calibrated itself | at least 15 | 19.424 | dB | tt | 19.424 | 19.424 | met on the schematic |
| the same at every corner | at least 15 | 19.424 | dB | tt | 19.424 | 19.424 | met on the schematic |

## Comparator offset

The sigma is signoff's figure for the comparator_offset_sigma row at each corner.

| Corner | Samples | Offset sigma |
|---|---|---|
| tt | 20 | 0.484 mV |
| ss_cold | 20 | 0.437 mV |
| ff_hot | 20 | 0.609 mV |
