# Load mismatch

A driver's load is a filter or a switch whose impedance moves with the antenna. This record replaces the board's 50 ohm load by a 3:1 mismatch at four phases, and by the inductive phase at 2:1 and 2.5:1, behind the board's output match, at 3.6 V. Each corner is driven at its own matched-load P1dB drive, read from the 50 ohm run of the same corner, and the peaks are read over the whole held step at that drive. pa_driver and pa_output are extracted (capacitance only), bias_dac and sense_comparator are schematics.

It was written by tools/load_mismatch.py from `signoff sim bench/margins.toml compression_load --corner tt,ss_cold,ff_hot --at vdd=3.6 --at load=0,1,2,3,4,5,6` on commit 8cff315. The budgets are 3.5 V for the cascode's Vcb and 1.5 V for the Vce of every common-emitter HBT.

| Corner | Load at the board port | Drive (dBm) | Cascode Vcb peak (V) | Output CE Vce peak (V) | Driver Vce peak (V) | Within budget |
|---|---|---|---|---|---|---|
| tt | 50 ohm | -8.87 | 2.862 | 1.241 | 1.361 | yes |
| tt | 16.7 ohm | -8.87 | 3.168 | 1.232 | 1.371 | yes |
| tt | 150 ohm | -8.87 | 2.793 | 1.259 | 1.350 | yes |
| tt | 30 + j40 ohm | -8.87 | 4.319 | 1.278 | 1.350 | no |
| tt | 30 - j40 ohm | -8.87 | 2.071 | 1.240 | 1.361 | yes |
| tt | 40 + j30 ohm (2:1) | -8.87 | 3.881 | 1.249 | 1.358 | no |
| tt | 34.5 + j36.2 ohm (2.5:1) | -8.87 | 4.149 | 1.263 | 1.353 | no |
| ss_cold | 50 ohm | -7.22 | 2.789 | 1.151 | 1.437 | yes |
| ss_cold | 16.7 ohm | -7.22 | 3.101 | 1.142 | 1.446 | yes |
| ss_cold | 150 ohm | -7.22 | 2.723 | 1.167 | 1.428 | yes |
| ss_cold | 30 + j40 ohm | -7.22 | 4.252 | 1.175 | 1.432 | no |
| ss_cold | 30 - j40 ohm | -7.22 | 2.051 | 1.150 | 1.437 | yes |
| ss_cold | 40 + j30 ohm (2:1) | -7.22 | 3.761 | 1.155 | 1.436 | no |
| ss_cold | 34.5 + j36.2 ohm (2.5:1) | -7.22 | 4.065 | 1.164 | 1.434 | no |
| ff_hot | 50 ohm | -9.87 | 2.900 | 1.348 | 1.252 | yes |
| ff_hot | 16.7 ohm | -9.87 | 3.178 | 1.344 | 1.262 | yes |
| ff_hot | 150 ohm | -9.87 | 2.828 | 1.363 | 1.237 | yes |
| ff_hot | 30 + j40 ohm | failed run | | | | |
| ff_hot | 30 - j40 ohm | -9.87 | 2.070 | 1.346 | 1.251 | yes |
| ff_hot | 40 + j30 ohm (2:1) | failed run | | | | |
| ff_hot | 34.5 + j36.2 ohm (2.5:1) | -9.87 | 4.178 | 1.379 | 1.234 | no |

## Failed runs

- ff_hot 30 + j40 ohm: build/load_mismatch/runs/spec/compression_load/ff_hot_load_3.0_vdd_3.6/compression.dat: no such file
- ff_hot 40 + j30 ohm (2:1): build/load_mismatch/runs/spec/compression_load/ff_hot_load_5.0_vdd_3.6/compression.dat: no such file
