# Ground-return tolerance

The specification fixes the board's ground return at 0.3 nH. This record sweeps it (the board parameter `lgnd`) from 0.3 to 0.6 nH at the three sign-off corners and three temperatures, with pa_driver and pa_output extracted (capacitance only) and bias_dac and sense_comparator as schematics. A point holds when mu is at least 1 from 0.1 to 10 GHz at the calibrated code and code 63, the return ratio of the ground-return loop stays below 1 and the kick decays.

It was written by tools/ground_margin.py from `signoff sim signoff/tiara.toml sparam groundloop kick --corner tt,ss_cold,ff_hot --at temp=-40,27,105 --at lgnd=0.3n,0.35n,0.4n,0.45n,0.5n,0.55n,0.6n` on commit 19d5dd7.

## Tolerated ground return

| Corner | Temperature (C) | Largest lgnd that holds (nH) | mu at 0.45 nH | Return ratio at 0.45 nH | Kick decay at 0.45 nH | S21 at 0.45 nH (dB) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.6 | 1.0078 | 0.428 | 3.5e-06 | 19.24 |
| tt | 27 | 0.6 | 1.0081 | 0.433 | 3.2e-06 | 19.75 |
| tt | 105 | 0.6 | 1.0082 | 0.428 | 2.8e-06 | 19.59 |
| ss_cold | -40 | 0.6 | 1.0083 | 0.383 | 4.0e-06 | 17.47 |
| ss_cold | 27 | 0.6 | 1.0084 | 0.384 | 2.3e-06 | 17.76 |
| ss_cold | 105 | 0.6 | 1.0083 | 0.376 | 1.7e-06 | 17.42 |
| ff_hot | -40 | 0.45 | 1.0072 | 0.473 | 4.3e-06 | 20.84 |
| ff_hot | 27 | 0.5 | 1.0076 | 0.481 | 4.0e-06 | 21.50 |
| ff_hot | 105 | 0.55 | 1.0079 | 0.477 | 3.7e-06 | 21.43 |

The least tolerated ground return over every point is 0.45 nH.

## Every point

Each cell gives mu / return ratio / kick decay.

| Corner | Temperature (C) | 0.3 nH | 0.35 nH | 0.4 nH | 0.45 nH | 0.5 nH | 0.55 nH | 0.6 nH |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.008 / 0.29 / 1.4e-06 | 1.008 / 0.33 / 1.8e-06 | 1.008 / 0.38 / 2.5e-06 | 1.008 / 0.43 / 3.5e-06 | 1.008 / 0.48 / 4.8e-06 | 1.008 / 0.52 / 4.4e-06 | 1.008 / 0.57 / 4.1e-06 |
| tt | 27 | 1.008 / 0.29 / 1.3e-06 | 1.008 / 0.34 / 1.7e-06 | 1.008 / 0.39 / 2.4e-06 | 1.008 / 0.43 / 3.2e-06 | 1.008 / 0.48 / 4.5e-06 | 1.008 / 0.53 / 4.9e-06 | 1.008 / 0.58 / 4.4e-06 |
| tt | 105 | 1.008 / 0.29 / 1.2e-06 | 1.008 / 0.33 / 1.5e-06 | 1.008 / 0.38 / 2.1e-06 | 1.008 / 0.43 / 2.8e-06 | 1.008 / 0.48 / 3.9e-06 | 1.008 / 0.52 / 4.8e-06 | 1.008 / 0.57 / 4.2e-06 |
| ss_cold | -40 | 1.008 / 0.26 / 2.0e-06 | 1.008 / 0.30 / 2.3e-06 | 1.008 / 0.34 / 3.0e-06 | 1.008 / 0.38 / 4.0e-06 | 1.008 / 0.43 / 5.4e-06 | 1.008 / 0.47 / 7.2e-06 | 1.008 / 0.51 / 7.0e-06 |
| ss_cold | 27 | 1.009 / 0.26 / 1.1e-06 | 1.008 / 0.30 / 1.3e-06 | 1.008 / 0.34 / 1.7e-06 | 1.008 / 0.38 / 2.3e-06 | 1.008 / 0.43 / 3.0e-06 | 1.008 / 0.47 / 3.9e-06 | 1.008 / 0.51 / 4.0e-06 |
| ss_cold | 105 | 1.008 / 0.25 / 8.4e-07 | 1.008 / 0.29 / 9.5e-07 | 1.008 / 0.33 / 1.3e-06 | 1.008 / 0.38 / 1.7e-06 | 1.008 / 0.42 / 2.2e-06 | 1.008 / 0.46 / 2.8e-06 | 1.008 / 0.50 / 3.4e-06 |
| ff_hot | -40 | 1.007 / 0.32 / 1.5e-06 | 1.007 / 0.37 / 2.1e-06 | 1.007 / 0.42 / 3.0e-06 | 1.007 / 0.47 / 4.3e-06 | 0.932 / 0.53 / 4.9e-06 | 0.827 / 0.58 / 4.3e-06 | 0.702 / 0.63 / 3.9e-06 |
| ff_hot | 27 | 1.008 / 0.32 / 1.4e-06 | 1.008 / 0.37 / 2.0e-06 | 1.008 / 0.43 / 2.8e-06 | 1.008 / 0.48 / 4.0e-06 | 1.008 / 0.53 / 5.1e-06 | 0.909 / 0.59 / 4.4e-06 | 0.780 / 0.64 / 3.9e-06 |
| ff_hot | 105 | 1.008 / 0.32 / 1.4e-06 | 1.008 / 0.37 / 1.8e-06 | 1.008 / 0.42 / 2.6e-06 | 1.008 / 0.48 / 3.7e-06 | 1.008 / 0.53 / 5.2e-06 | 1.008 / 0.58 / 4.5e-06 | 0.969 / 0.64 / 4.1e-06 |

## S21 spread

With 0.3 nH, S21 runs from 16.64 dB to 20.06 dB (3.42 dB) over the nine points.
With 0.45 nH, S21 runs from 17.42 dB to 21.50 dB (4.08 dB) over the nine points.
