# Crossings, start-up and drift

The sign-off corners move process, supply and temperature together (tt, ss_cold at 3.0 V and -40 C, ff_hot at 3.6 V and 105 C). The specification also asks for each block's short benches at the crossings that its ranges allow, where a slow part meets a high supply or fast transistors meet slow passives. This file records those runs, the start-up cases at tt and the drift of Iq after calibration. Every figure here comes from `make crossings JOBS=3` on commit ddfa03b, with both drawn cores (pa_driver and pa_output) extracted (capacitance only), as the `layout` keys of bench/crossings.toml give, and bias_dac and sense_comparator as schematics. All 70 runs finished and none failed. After this run the driver current was raised from 5.5 to 6.1 mA, because the whole CI run read 0.506 dB of driver compression at ff_hot (see the note on the driver bias from a current source). The crossings were not run again on that design.

## Corners

The crossings are the corners of bench/crossings.toml. That configuration holds the benches of signoff/tiara.toml and no rows, so nothing in it is judged, and it sits outside signoff/ because CI runs every configuration there.

| Corner | MOS | HBT | Resistors | MIMs | VCC | Temperature | VDD_LOGIC |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss | wcs | wcs | wcs | 3.6 V | -40 C | 1.08 V |
| ff_hot_lv | ff | bcs | bcs | bcs | 3.0 V | 105 C | 1.08 V |
| ff_cold_hv | ff | bcs | bcs | bcs | 3.6 V | -40 C | 1.08 V |
| ss_hot_lv | ss | wcs | wcs | wcs | 3.0 V | 105 C | 1.08 V |
| ss_fastrc_cold_lv | ss | wcs | bcs | bcs | 3.0 V | -40 C | 1.08 V |
| ff_slowrc_cold_hv | ff | bcs | wcs | wcs | 3.6 V | -40 C | 1.08 V |
| ff_slowrc_hot_hv | ff | bcs | wcs | wcs | 3.6 V | 105 C | 1.08 V |

For the kit's resistors and MIMs, bcs is the low sheet resistance and the low capacitance. VDD_LOGIC drives only gates (the DAC's code and base-cell switches, the comparator's strobe and enable level shifters and its OUT driver, and the kit's buffers in the calibration bench), so its low end weakens every one of them and its high end stresses none. Every crossing therefore runs at 1.08 V.

## Running

Run every crossing, start-up case and the drift deck with one command:

```
make crossings
```

It runs compression, calibration, comparator_offset, comparator_hold, settling, startup, sparam, groundloop and kick at the seven crossings, and then the five start-up cases, startup and drift at tt. Logs and a table of the key figures of every run (tools/crossings.py) go to build/crossings/, and the target fails if any run failed. CROSSINGS, CROSSING_BENCHES and STARTUP_BENCHES narrow what runs. The whole set is 63 runs at the crossings and 7 at tt. The run below took 24 minutes on 3 cores (70 CPU-minutes), while a mismatch run used the other five.

## Results at the crossings

The tables below are copied from build/crossings/summary.md of that run. The Vce and Vcb rows of the specification are judged at 3.6 V, and the power and HD2 rows at tt only, so the crossings at 3.0 V or away from tt show those figures for information.

### Small signal and stability

| Corner | Code | Iq (mA) | S21 (dB) | S11 (dB) | mu_min | at (GHz) | least mu, 1 to 5 GHz | Return ratio, largest | Return ratio at phase cross | Kick decay |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 32 | 9.942 | 16.74 | -18.54 | 1.0087 | 10 | 1.087 | 0.313 | 0.129 | 6.0e-7 |
| ff_hot_lv | 33 | 9.991 | 21.53 | -16.04 | 1.0085 | 10 | 1.070 | 0.484 | 0.264 | 9.8e-7 |
| ff_cold_hv | 33 | 9.969 | 21.97 | -10.86 | 1.0077 | 10 | 1.037 | 0.486 | 0.285 | 9.6e-7 |
| ss_hot_lv | 31 | 10.057 | 16.14 | -23.13 | 1.0087 | 10 | 1.097 | 0.316 | 0.120 | 8.6e-7 |
| ss_fastrc_cold_lv | 42 | 10.065 | 19.53 | -13.18 | 1.0075 | 10 | 1.062 | 0.403 | 0.154 | 8.3e-7 |
| ff_slowrc_cold_hv | 28 | 9.963 | 18.86 | -16.45 | 1.0088 | 10 | 1.090 | 0.353 | 0.165 | 7.3e-7 |
| ff_slowrc_hot_hv | 24 | 9.986 | 18.04 | -21.80 | 1.0090 | 10 | 1.109 | 0.368 | 0.178 | 1.7e-6 |

Every figure meets its row at every crossing. S21 runs from 16.14 dB (ss_hot_lv) to 21.97 dB (ff_cold_hv). That is above the plan's 20 dB ceiling at the fast crossings, and the ground-loop rows that the ceiling protects still hold there (0.486 against 1, and 0.285 against 0.5). mu is least at 10 GHz everywhere, and inside 1 to 5 GHz its least value is 1.037 or more.

### Compression

| Corner | OP1dB (dBm) | Driver compression (dB) | Driver Vce peak (V) | Output Vce peak (V) | Cascode Vcb peak (V) | Power (mW) | HD2 (dBc) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 8.70 | 0.31 | 1.375 | 1.139 | 2.792 | 72.7 | -33.7 |
| ff_hot_lv | 8.62 | 0.47 | 1.174 | 0.961 | 2.601 | 61.9 | -30.2 |
| ff_cold_hv | 9.58 | 0.38 | 1.201 | 1.161 | 3.006 | 77.0 | -29.5 |
| ss_hot_lv | 7.26 | 0.48 | 1.414 | 0.920 | 2.361 | 57.1 | -35.0 |
| ss_fastrc_cold_lv | 8.91 | 0.34 | 1.292 | 0.770 | 2.700 | 61.4 | -33.8 |
| ff_slowrc_cold_hv | 8.99 | 0.32 | 1.288 | 1.176 | 2.906 | 74.6 | -32.2 |
| ff_slowrc_hot_hv | 8.25 | 0.46 | 1.266 | 1.347 | 2.698 | 73.8 | -31.6 |

OP1dB is at least 7.26 dBm and the driver compresses by at most 0.48 dB at the output P1dB drive. The driver's Vce peak at 3.6 V is at most 1.375 V. At ss_hot_lv (3.0 V) it reaches 1.414 V, and the same slow, hot point at 3.6 V read 1.477 V in the driver's note, below the 1.5 V limit but above the 1.40 V aimed for before drawing.

### Calibration and the comparator

| Corner | Code | Cycles | Iq error after | Iq error before | Gain (dB) | Offset, no mismatch (mV) | Slowest decision (ns) | Hold failures | Settling error |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 32 | 7 | -0.58% | -0.58% | 16.72 | -0.0009 | 10.5 | 0 | 0.155% |
| ff_hot_lv | 33 | 7 | -0.10% | -1.49% | 21.50 | 0.0018 | 5.2 | 0 | 0.415% |
| ff_cold_hv | 33 | 7 | -0.31% | -1.70% | 21.96 | -0.0006 | 4.8 | 0 | 0.148% |
| ss_hot_lv | 31 | 7 | 0.57% | 1.98% | 16.11 | -0.0008 | 8.1 | 0 | 0.520% |
| ss_fastrc_cold_lv | 41 | 7 | -0.60% | -11.76% | 19.49 | -0.0006 | 8.4 | 0 | 0.135% |
| ff_slowrc_cold_hv | 28 | 7 | -0.37% | 5.46% | 18.85 | -0.0009 | 4.7 | 0 | 0.161% |
| ff_slowrc_hot_hv | 24 | 7 | -0.15% | 11.78% | 18.02 | -0.0009 | 5.4 | 0 | 0.473% |

DONE rose and FAULT stayed low at every crossing, and every search took 7 cycles and ended within 0.6% of its target. The whole-circuit gain is at least 16.11 dB (ss_hot_lv), below the 16.5 dB aimed for before drawing and above the 15 dB limit. The sensed drop 200 ns after the largest code steps misses the project's 0.5% at ss_hot_lv, with 0.520%. The three hot crossings read the largest settling errors, and the cause at ss_hot_lv has not been traced. This case is listed on signoff/pending.

## Start-up of the self-biased blocks

bench/startup.sp ramps both supplies from zero in 0.5 us with code 32 held, and prints each self-biased block's settled value and the last time it was more than 1% away from it: the driver's collector (its current source and collector-feedback bias), VCASC (the divider and follower in pa_output), REF and VBIAS (the DAC's mirror and follower loop), and Iq.

| Corner | Driver collector | VCASC | REF | VBIAS | Iq at code 32 | IBIAS peak | IBIAS settled |
|---|---|---|---|---|---|---|---|
| tt | 1.154 V, 0.91 us | 1.770 V, 0.52 us | 1.729 V, 0.49 us | 0.937 V, 0.50 us | 9.99 mA, 0.62 us | 3.96 V | 2.11 V |
| ss_cold_hv | 1.282 V, 0.87 us | 1.941 V, 0.53 us | 1.854 V, 0.53 us | 0.991 V, 0.55 us | 9.94 mA, 0.66 us | 4.75 V | 2.27 V |
| ff_hot_lv | 1.009 V, 0.93 us | 1.603 V, 0.52 us | 1.567 V, 0.49 us | 0.863 V, 0.50 us | 9.85 mA, 0.62 us | 3.49 V | 1.95 V |
| ff_cold_hv | 1.113 V, 0.72 us | 1.954 V, 0.52 us | 1.797 V, 0.47 us | 0.949 V, 0.48 us | 9.83 mA, 0.59 us | 4.04 V | 2.01 V |
| ss_hot_lv | 1.226 V, 1.00 us | 1.583 V, 0.53 us | 1.665 V, 0.57 us | 0.931 V, 0.59 us | 10.20 mA, 0.71 us | 4.16 V | 2.21 V |
| ss_fastrc_cold_lv | 1.191 V, 0.87 us | 1.575 V, 0.52 us | 1.828 V, 0.55 us | 0.965 V, 0.56 us | 8.82 mA, 0.68 us | 4.47 V | 2.28 V |
| ff_slowrc_cold_hv | 1.190 V, 0.76 us | 1.957 V, 0.53 us | 1.821 V, 0.47 us | 0.973 V, 0.49 us | 10.55 mA, 0.60 us | 4.04 V | 2.01 V |
| ff_slowrc_hot_hv | 1.079 V, 0.97 us | 1.973 V, 0.53 us | 1.610 V, 0.49 us | 0.907 V, 0.50 us | 11.18 mA, 0.61 us | 3.66 V | 1.94 V |

Every block settled by 1.0 us, before the calibration bench releases RST_N at 1.25 us. The driver's collector is the slowest, because its current source waits for the 10 uA leg to charge the gate of XMP1 and XCPB. Iq at code 32 is the uncalibrated current, so it is not held to the 6% of the calibration. The IBIAS pin rises above its settled level while VCC is still low, because the bench source charges it until the DAC conducts. Before the clamp described in the note on the IBIAS pin's runaway it reached 14.2 V at ss_fastrc_cold_lv. It now peaks at 4.75 V at most (ss_cold_hv), for less than the ramp time. The stress that this peak puts across the follower's gate and drain has not been checked.

## Start-up cases at tt

Each case is the calibration bench with one change, run once at tt. The error is taken against IREF x Rref / Rsense, so the target moves with IREF. The search must end within 6% of its target.

| Case | Deck | Code | Cycles | Target | Error after | Error before |
|---|---|---|---|---|---|---|
| supplies ramped in 50 ns | bench/calibration_ramp_fast.sp | 32 | 7 | 10 mA | -0.13% | -0.12% |
| IBIAS 20% low | bench/calibration_ibias_low.sp | 53 | 7 | 10 mA | -0.12% | -23.3% |
| IBIAS 20% high | bench/calibration_ibias_high.sp | 18 | 7 | 10 mA | -0.14% | 23.3% |
| IREF 10% low | bench/calibration_iref_low.sp | 25 | 7 | 9 mA | 0.17% | 11.0% |
| IREF 10% high | bench/calibration_iref_high.sp | 39 | 7 | 11 mA | -0.35% | -9.2% |

DONE rose and FAULT stayed low in every case, and every case ends within 0.4% of its target. The IREF-low case read -1.35% before the half-step cell was switched by EN, and now reads 0.17%.

## Iq drift after calibration

bench/drift.sp runs the DC trim search of bench/trim_search.inc at 27 C, holds the code it finds and steps the temperature from -40 to 105 C, with VCC at the corner's supply. At tt (3.3 V) the search found code 32, and Iq then ran from 3.48% below its target at -40 C to 3.17% above it at 105 C, about 0.046% per kelvin. The budget of the calibration error allows 0.5% of drift after DONE, so a part that warms or cools by more than about 11 K after its calibration uses up that share, and one that moves across the whole range after a calibration at room temperature stays within 3.5% of its target.
