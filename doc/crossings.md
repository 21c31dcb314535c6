# Crossings, start-up and drift

The sign-off corners move process, supply and temperature together (tt, ss_cold at 3.0 V and -40 C, ff_hot at 3.6 V and 105 C). The specification also asks for each block's short benches at the crossings that its ranges allow, where a slow part meets a high supply or fast transistors meet slow passives. This file records those runs, the start-up cases at tt and the drift of Iq after calibration. Every figure here comes from `make crossings JOBS=3` on commit 728fc33, with both drawn cores (pa_driver and pa_output) extracted (capacitance only), as the `layout` keys of bench/crossings.toml give, and bias_dac and sense_comparator as schematics. The driver runs at 6.1 mA and the DAC's gate-line follower is 16 um wide (see the note on the settling at the slow, hot, low-supply crossing). All 70 runs finished and none failed.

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

It runs compression, calibration, comparator_offset, comparator_hold, settling, startup, sparam, groundloop and kick at the seven crossings, and then the five start-up cases, startup and drift at tt. Logs and a table of the key figures of every run (tools/crossings.py) go to build/crossings/, and the target fails if any run failed. CROSSINGS, CROSSING_BENCHES and STARTUP_BENCHES narrow what runs. The whole set is 63 runs at the crossings and 7 at tt. The run below took 27 minutes on 3 cores, while other simulations used up to two more.

## Results at the crossings

The tables below are copied from build/crossings/summary.md of that run. The Vce and Vcb rows of the specification are judged at 3.6 V, and the power and HD2 rows at tt only, so the crossings at 3.0 V or away from tt show those figures for information.

### Small signal and stability

| Corner | Code | Iq (mA) | S21 (dB) | S11 (dB) | mu_min | at (GHz) | least mu, 1 to 5 GHz | Return ratio, largest | Return ratio at phase cross | Kick decay |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 32 | 9.947 | 16.64 | -18.48 | 1.0087 | 10 | 1.087 | 0.311 | 0.125 | 9.5e-07 |
| ff_hot_lv | 33 | 9.998 | 21.45 | -16.06 | 1.0085 | 10 | 1.065 | 0.487 | 0.270 | 1.1e-06 |
| ff_cold_hv | 33 | 9.975 | 21.88 | -10.90 | 1.0077 | 10 | 1.046 | 0.481 | 0.276 | 1.4e-06 |
| ss_hot_lv | 31 | 10.063 | 16.12 | -22.81 | 1.0087 | 10 | 1.097 | 0.316 | 0.118 | 9.2e-07 |
| ss_fastrc_cold_lv | 41 | 9.946 | 19.38 | -13.25 | 1.0075 | 10 | 1.063 | 0.399 | 0.151 | 1.2e-06 |
| ff_slowrc_cold_hv | 28 | 9.968 | 18.76 | -16.44 | 1.0088 | 10 | 1.090 | 0.350 | 0.159 | 1.1e-06 |
| ff_slowrc_hot_hv | 24 | 9.992 | 18.03 | -21.44 | 1.0090 | 10 | 1.108 | 0.370 | 0.177 | 1.8e-06 |

Every figure meets its row at every crossing. S21 runs from 16.12 dB (ss_hot_lv) to 21.88 dB (ff_cold_hv). That is above the plan's 20 dB ceiling at the fast crossings, and the ground-loop rows that the ceiling protects still hold there (0.487 against 1, and 0.276 against 0.5). mu is least at 10 GHz everywhere, and inside 1 to 5 GHz its least value is 1.046 or more.

### Compression

| Corner | OP1dB (dBm) | Driver compression (dB) | Driver Vce peak (V) | Output Vce peak (V) | Cascode Vcb peak (V) | Power (mW) | HD2 (dBc) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 8.86 | 0.28 | 1.425 | 1.151 | 2.889 | 75.9 | -33.7 |
| ff_hot_lv | 8.87 | 0.45 | 1.187 | 0.959 | 2.602 | 63.3 | -30.0 |
| ff_cold_hv | 9.77 | 0.36 | 1.209 | 1.160 | 3.001 | 78.9 | -29.5 |
| ss_hot_lv | 7.39 | 0.46 | 1.411 | 0.920 | 2.365 | 57.7 | -35.0 |
| ss_fastrc_cold_lv | 8.98 | 0.31 | 1.303 | 0.769 | 2.687 | 62.6 | -32.4 |
| ff_slowrc_cold_hv | 9.14 | 0.29 | 1.298 | 1.175 | 2.902 | 76.4 | -32.3 |
| ff_slowrc_hot_hv | 8.52 | 0.43 | 1.284 | 1.346 | 2.708 | 75.8 | -31.3 |

OP1dB is at least 7.39 dBm and the driver compresses by at most 0.46 dB at the output P1dB drive. The driver's Vce peak at 3.6 V is at most 1.425 V (ss_cold_hv), and at ss_hot_lv (3.0 V) it reaches 1.411 V. Both are below the 1.5 V limit and above the 1.40 V aimed for before drawing. The power at ff_cold_hv (78.9 mW at P1dB drive) is for information, because the power row holds at tt only.

### Calibration and the comparator

| Corner | Code | Cycles | Iq error after | Iq error before | Gain (dB) | Offset, no mismatch (mV) | Slowest decision (ns) | Hold failures | Settling error |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 32 | 7 | -0.52% | -0.52% | 16.62 | -0.0009 | 10.5 | 0 | 0.113% |
| ff_hot_lv | 33 | 7 | -0.03% | -1.42% | 21.42 | 0.0018 | 5.2 | 0 | 0.161% |
| ff_cold_hv | 33 | 7 | -0.25% | -1.64% | 21.86 | -0.0006 | 4.8 | 0 | 0.149% |
| ss_hot_lv | 31 | 7 | 0.62% | 2.03% | 16.10 | -0.0008 | 8.1 | 0 | 0.217% |
| ss_fastrc_cold_lv | 41 | 7 | -0.54% | -11.71% | 19.38 | -0.0006 | 8.4 | 0 | 0.122% |
| ff_slowrc_cold_hv | 28 | 7 | -0.31% | 5.52% | 18.75 | -0.0009 | 4.7 | 0 | 0.149% |
| ff_slowrc_hot_hv | 24 | 7 | -0.08% | 11.85% | 18.01 | -0.0009 | 5.4 | 0 | 0.173% |

DONE rose and FAULT stayed low at every crossing, and every search took 7 cycles and ended within 0.63% of its target. The whole-circuit gain is at least 16.10 dB (ss_hot_lv), below the 16.5 dB aimed for before drawing and above the 15 dB limit. The sensed drop 200 ns after the largest code steps is at most 0.217% (ss_hot_lv). Before the DAC's follower was widened it read 0.520% there, above the project's 0.5%.

## Start-up of the self-biased blocks

bench/startup.sp ramps both supplies from zero in 0.5 us with code 32 held, and prints each self-biased block's settled value and the last time it was more than 1% away from it: the driver's collector (its current source and collector-feedback bias), VCASC (the divider and follower in pa_output), REF and VBIAS (the DAC's mirror and follower loop), and Iq.

| Corner | Driver collector | VCASC | REF | VBIAS | Iq at code 32 | IBIAS peak | IBIAS settled |
|---|---|---|---|---|---|---|---|
| tt | 1.179 V, 0.96 us | 1.770 V, 0.52 us | 1.729 V, 0.50 us | 0.937 V, 0.51 us | 9.99 mA, 0.62 us | 4.02 V | 2.02 V |
| ss_cold_hv | 1.313 V, 0.91 us | 1.941 V, 0.53 us | 1.854 V, 0.54 us | 0.992 V, 0.55 us | 9.95 mA, 0.66 us | 4.87 V | 2.18 V |
| ff_hot_lv | 1.027 V, 0.98 us | 1.603 V, 0.52 us | 1.567 V, 0.50 us | 0.863 V, 0.51 us | 9.86 mA, 0.61 us | 3.54 V | 1.84 V |
| ff_cold_hv | 1.133 V, 0.76 us | 1.954 V, 0.52 us | 1.797 V, 0.49 us | 0.949 V, 0.50 us | 9.84 mA, 0.59 us | 4.13 V | 1.93 V |
| ss_hot_lv | 1.223 V, 0.97 us | 1.583 V, 0.53 us | 1.665 V, 0.57 us | 0.931 V, 0.59 us | 10.20 mA, 0.70 us | 4.23 V | 2.10 V |
| ss_fastrc_cold_lv | 1.215 V, 0.91 us | 1.575 V, 0.52 us | 1.829 V, 0.56 us | 0.965 V, 0.57 us | 8.83 mA, 0.68 us | 4.56 V | 2.19 V |
| ff_slowrc_cold_hv | 1.218 V, 0.82 us | 1.957 V, 0.53 us | 1.821 V, 0.49 us | 0.973 V, 0.50 us | 10.55 mA, 0.60 us | 4.13 V | 1.93 V |
| ff_slowrc_hot_hv | 1.103 V, 1.02 us | 1.973 V, 0.53 us | 1.611 V, 0.49 us | 0.907 V, 0.50 us | 11.18 mA, 0.61 us | 3.73 V | 1.84 V |

Every block settled by 1.02 us (the driver collector at ff_slowrc_hot_hv), before the calibration bench releases RST_N at 1.25 us. The driver's collector is the slowest, because its current source waits for the 10 uA leg to charge the gate of XMP1 and XCPB. Iq at code 32 is the uncalibrated current, so it is not held to the 6% of the calibration. The IBIAS pin rises above its settled level while VCC is still low, because the bench source charges it until the DAC conducts. Before the clamp described in the note on the IBIAS pin's runaway it reached 14.2 V at ss_fastrc_cold_lv. It now peaks at 4.87 V at most (ss_cold_hv), for less than the ramp time, with the board ramping VCC and VDD_LOGIC together. The stress that this peak puts across the follower's gate and drain has not been checked.

## Start-up cases at tt

Each case is the calibration bench with one change, run once at tt. The error is taken against IREF x Rref / Rsense, so the target moves with IREF. The search must end within 6% of its target.

| Case | Deck | Code | Cycles | Target | Error after | Error before |
|---|---|---|---|---|---|---|
| supplies ramped in 50 ns | bench/calibration_ramp_fast.sp | 32 | 7 | 10 mA | -0.07% | -0.1% |
| IBIAS 20% low | bench/calibration_ibias_low.sp | 53 | 7 | 10 mA | -0.06% | -23.3% |
| IBIAS 20% high | bench/calibration_ibias_high.sp | 18 | 7 | 10 mA | -0.08% | 23.4% |
| IREF 10% low | bench/calibration_iref_low.sp | 25 | 7 | 9 mA | 0.23% | 11.0% |
| IREF 10% high | bench/calibration_iref_high.sp | 39 | 7 | 11 mA | -0.29% | -9.1% |

DONE rose and FAULT stayed low in every case, and every case ends within 0.3% of its target. The IREF-low case read -1.35% before the half-step cell was switched by EN, and now reads 0.23%.

## Iq drift after calibration

bench/drift.sp runs the DC trim search of bench/trim_search.inc at 27 C, holds the code it finds and steps the temperature from -40 to 105 C, with VCC at the corner's supply. At tt (3.3 V) the search found code 32, and Iq then ran from 3.43% below its target at -40 C to 3.23% above it at 105 C, about 0.046% per kelvin. The budget of the calibration error allows 0.5% of drift after DONE, so on that design a part that warms or cools by more than about 11 K after its calibration uses up that share, and one that moves across the whole range after a calibration at room temperature stays within 3.5% of its target.
