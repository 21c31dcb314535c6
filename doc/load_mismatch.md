# Load mismatch

A driver's load is a filter or a switch whose impedance moves with the antenna. This record replaces the board's 50 ohm load by a 3:1 mismatch at four phases, and by the inductive phase at 1.5:1, 2:1 and 2.5:1, behind the board's output match, at 3.6 V. Each corner is driven at its own matched-load P1dB drive, read from the 50 ohm run of the same corner, and the peaks are read over the whole held step at that drive. pa_driver and pa_output are extracted (capacitance only), bias_dac and sense_comparator are schematics.

It was written by tools/load_mismatch.py from `signoff sim bench/margins.toml compression_load --corner tt,ss_cold,ff_hot --at vdd=3.6 --at load=0,1,2,3,4,5,6,7` on commit 006b0a9. The budgets are 3.5 V for the cascode's Vcb and 1.5 V for the Vce of every common-emitter HBT.

| Corner | Load at the board port | Drive (dBm) | Cascode Vcb peak (V) | Output CE Vce peak (V) | Driver Vce peak (V) | Within budget |
|---|---|---|---|---|---|---|
| tt | 50 ohm | -8.87 | 2.862 | 1.241 | 1.361 | yes |
| tt | 16.7 ohm | -8.87 | 3.171 | 1.232 | 1.371 | yes |
| tt | 150 ohm | -8.87 | 2.791 | 1.259 | 1.350 | yes |
| tt | 30 + j40 ohm | -8.87 | 4.320 | 1.279 | 1.350 | no |
| tt | 30 - j40 ohm | -8.87 | 2.072 | 1.240 | 1.361 | yes |
| tt | 40 + j30 ohm (2:1) | -8.87 | 3.883 | 1.249 | 1.358 | no |
| tt | 34.5 + j36.2 ohm (2.5:1) | -8.87 | 4.151 | 1.265 | 1.353 | no |
| tt | 46.2 + j19.2 ohm (1.5:1) | -8.87 | 3.430 | 1.243 | 1.361 | yes |
| ss_cold | 50 ohm | -7.22 | 2.789 | 1.151 | 1.437 | yes |
| ss_cold | 16.7 ohm | -7.22 | 3.104 | 1.142 | 1.446 | yes |
| ss_cold | 150 ohm | -7.22 | 2.720 | 1.167 | 1.428 | yes |
| ss_cold | 30 + j40 ohm | -7.22 | 4.254 | 1.176 | 1.432 | no |
| ss_cold | 30 - j40 ohm | -7.22 | 2.052 | 1.150 | 1.437 | yes |
| ss_cold | 40 + j30 ohm (2:1) | -7.22 | 3.760 | 1.155 | 1.436 | no |
| ss_cold | 34.5 + j36.2 ohm (2.5:1) | -7.22 | 4.067 | 1.164 | 1.434 | no |
| ss_cold | 46.2 + j19.2 ohm (1.5:1) | -7.22 | 3.308 | 1.153 | 1.437 | yes |
| ff_hot | 50 ohm | -9.87 | 2.900 | 1.348 | 1.252 | yes |
| ff_hot | 16.7 ohm | -9.87 | 3.182 | 1.344 | 1.263 | yes |
| ff_hot | 150 ohm | -9.87 | 2.826 | 1.363 | 1.238 | yes |
| ff_hot | 30 + j40 ohm | -9.87 | 4.341 | 1.395 | 1.231 | no |
| ff_hot | 30 - j40 ohm | -9.87 | 2.071 | 1.346 | 1.251 | yes |
| ff_hot | 40 + j30 ohm (2:1) | -9.87 | 3.932 | 1.362 | 1.241 | no |
| ff_hot | 34.5 + j36.2 ohm (2.5:1) | -9.87 | 4.179 | 1.380 | 1.234 | no |
| ff_hot | 46.2 + j19.2 ohm (1.5:1) | -9.87 | 3.499 | 1.351 | 1.252 | yes |
