# Crossings, start-up and drift

The sign-off corners move process, supply and temperature together (tt, ss_cold at 3.0 V and -40 C, ff_hot at 3.6 V and 105 C). The specification also asks for each block's short benches at the crossings that its ranges allow, where a slow part meets a high supply or fast transistors meet slow passives. This file records those runs, the start-up cases at tt and the drift of Iq after calibration. Every figure here was simulated on the schematic, because bench/crossings.toml gives no block a layout and these runs were made before pa_output was drawn.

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

It runs compression, calibration, comparator_offset, comparator_hold, settling, startup, sparam, groundloop and kick at the seven crossings, and then the five start-up cases, startup and drift at tt. Logs and a table of the key figures of every run (tools/crossings.py) go to build/crossings/, and the target fails if any run failed. CROSSINGS, CROSSING_BENCHES and STARTUP_BENCHES narrow what runs. The whole set is 63 runs at the crossings and 7 at tt, about 85 CPU-minutes at the run times of a quiet machine (compression 5.5 minutes, calibration 2). On 8 cores that should take 15 to 20 minutes, with the seven compression runs setting the floor. On a loaded machine the runs below took about 2.5 times as long.

## Results at the crossings

The whole set has not been run yet. The short benches ran at every crossing, and the long benches at ss_fastrc_cold_lv only, with the commands below on commit a545aa2 (schematic, run with JOBS=2 while other work loaded the machine). No run failed, and no operating point fell back to ngspice's transient start.

```
make crossings JOBS=2 CROSSING_BENCHES="sparam kick groundloop startup"
make crossings JOBS=2 CROSSINGS=ss_fastrc_cold_lv STARTUP_BENCHES= \
    CROSSING_BENCHES="compression calibration comparator_offset comparator_hold settling"
```

### Small signal and stability

| Corner | Code | Iq (mA) | S21 (dB) | S11 (dB) | mu_min | at (GHz) | least mu, 1 to 5 GHz | Kick decay | Return ratio, largest | Return ratio at phase cross |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 32 | 9.942 | 16.02 | -20.33 | 1.0093 | 10 | 1.086 | 1.3e-6 | 0.310 | 0.049 |
| ff_hot_lv | 33 | 9.991 | 19.47 | -17.66 | 1.0092 | 10 | 1.058 | 1.0e-6 | 0.494 | 0.360 |
| ff_cold_hv | 33 | 9.969 | 19.24 | -14.60 | 1.0081 | 10 | 1.061 | 1.6e-6 | 0.357 | 0.091 |
| ss_hot_lv | 30 | 9.918 | 15.95 | -21.65 | 1.0096 | 10 | 1.101 | 1.9e-6 | 0.363 | 0.161 |
| ss_fastrc_cold_lv | 41 | 9.941 | 17.08 | -15.79 | 1.0078 | 10 | 1.062 | 1.5e-6 | 0.333 | 0.062 |
| ff_slowrc_cold_hv | 28 | 9.963 | 17.79 | -18.41 | 1.0095 | 10 | 1.084 | 1.3e-6 | 0.340 | 0.120 |
| ff_slowrc_hot_hv | 24 | 9.986 | 17.67 | -19.97 | 1.0099 | 10 | 1.103 | 1.7e-6 | 0.439 | 0.275 |

Every figure meets its row at every crossing. S21 spans 15.95 dB (ss_hot_lv) to 19.47 dB (ff_hot_lv), inside the 15 dB limit and the 20 dB ceiling of the ground-loop budget. mu is least at 10 GHz everywhere, where the board's low-pass matches make the two-port nearly lossless. Inside 1 to 5 GHz its least value is 1.058 or more.

### Long benches at ss_fastrc_cold_lv

| Bench | Figures |
|---|---|
| compression | output P1dB 8.82 dBm, driver Vce peak 1.359 V, output Vce peak 0.771 V, cascode Vcb peak 2.661 V, power 63.5 mW, HD2 -33.3 dBc, driver compression 0.235 dB |
| calibration | DONE 1, FAULT 0, code 41 in 7 cycles, Iq error -0.59% after and -11.76% before the search, gain 17.08 dB |
| comparator_offset | offset -0.0006 mV (no mismatch), decision 7.0 ns from a 1 mV overdrive |
| comparator_hold | 0 hold failures, slowest decision 8.4 ns |
| settling | sensed drop 0.096% from its final value 200 ns after the largest code steps |

Every figure meets its row (the Vce and Vcb rows are judged at 3.6 V, and this crossing runs at 3.0 V). HD2 misses its stretch target here as it does at tt. The compression run took 14 minutes and the calibration run 5.5 minutes on the loaded machine.

## Start-up of the self-biased blocks

bench/startup.sp ramps both supplies from zero in 0.5 us with code 32 held, and prints each self-biased block's settled value and the last time it was more than 1% away from it: the driver's collector (its collector-feedback bias), VCASC (the divider and follower in pa_output), REF and VBIAS (the DAC's mirror and follower loop), and Iq. Every block settled by 0.62 us, that is within 0.12 us of the end of the ramp, at every crossing and at tt.

| Corner | Driver collector | VCASC | REF | VBIAS | Iq at code 32 | IBIAS peak | IBIAS settled |
|---|---|---|---|---|---|---|---|
| tt | 1.148 V, 0.48 us | 1.770 V, 0.52 us | 1.729 V, 0.48 us | 0.937 V, 0.49 us | 9.99 mA, 0.57 us | 3.96 V | 2.11 V |
| ss_cold_hv | 1.332 V, 0.54 us | 1.941 V, 0.53 us | 1.854 V, 0.47 us | 0.991 V, 0.54 us | 9.94 mA, 0.59 us | 4.75 V | 2.27 V |
| ff_hot_lv | 0.976 V, 0.48 us | 1.603 V, 0.52 us | 1.567 V, 0.49 us | 0.863 V, 0.50 us | 9.85 mA, 0.51 us | 3.49 V | 1.95 V |
| ff_cold_hv | 1.254 V, 0.53 us | 1.954 V, 0.52 us | 1.797 V, 0.46 us | 0.949 V, 0.48 us | 9.83 mA, 0.56 us | 4.04 V | 2.01 V |
| ss_hot_lv | 1.073 V, 0.50 us | 1.583 V, 0.53 us | 1.665 V, 0.56 us | 0.931 V, 0.58 us | 10.20 mA, 0.62 us | 4.16 V | 2.21 V |
| ss_fastrc_cold_lv | 1.259 V, 0.49 us | 1.575 V, 0.52 us | 1.828 V, 0.54 us | 0.965 V, 0.55 us | 8.82 mA, 0.59 us | 4.47 V | 2.28 V |
| ff_slowrc_cold_hv | 1.230 V, 0.58 us | 1.957 V, 0.53 us | 1.821 V, 0.47 us | 0.973 V, 0.48 us | 10.55 mA, 0.56 us | 4.04 V | 2.01 V |
| ff_slowrc_hot_hv | 1.012 V, 0.55 us | 1.973 V, 0.53 us | 1.610 V, 0.48 us | 0.907 V, 0.49 us | 11.18 mA, 0.56 us | 3.67 V | 1.94 V |

Iq at code 32 is the uncalibrated current, so it is not held to the 6% of the calibration. The IBIAS pin rises above its settled level while VCC is still low, because the bench source charges it until the DAC conducts. Before the clamp described in the note on the IBIAS pin's runaway it reached 14.2 V at ss_fastrc_cold_lv. It now peaks at 4.75 V at most (ss_cold_hv), for less than the ramp time.

## Start-up cases at tt

Each case is the calibration bench with one change, run once at tt. The error is taken against IREF x Rref / Rsense, so the target moves with IREF. The search must end within 6% of its target.

| Case | Deck | Code | Cycles | Target | Error after | Error before |
|---|---|---|---|---|---|---|
| supplies ramped in 50 ns | bench/calibration_ramp_fast.sp | 32 | 7 | 10 mA | -0.12% | -0.12% |
| IBIAS 20% low | bench/calibration_ibias_low.sp | 53 | 7 | 10 mA | -0.11% | -23.3% |
| IBIAS 20% high | bench/calibration_ibias_high.sp | 18 | 7 | 10 mA | -0.13% | 23.3% |
| IREF 10% low | bench/calibration_iref_low.sp | 24 | 7 | 9 mA | -1.35% | 11.0% |
| IREF 10% high | bench/calibration_iref_high.sp | 39 | 7 | 11 mA | -0.34% | -9.2% |

DONE rose and FAULT stayed low in every case, and every case ends within 6% of its target. With IREF 10% low the error (-1.35%) is larger than the 0.78% half step at a 9 mA target, though well inside the limit. Its cause has not been looked into.

## Iq drift after calibration

bench/drift.sp runs the DC trim search of bench/trim_search.inc at 27 C, holds the code it finds and steps the temperature, with VCC at the corner's supply. At tt (3.3 V) the search found code 32, and Iq then moved as below.

| Temperature | -40 C | -20 C | 0 C | 27 C | 50 C | 75 C | 105 C |
|---|---|---|---|---|---|---|---|
| Iq | 9.652 mA | 9.763 mA | 9.864 mA | 9.987 mA | 10.086 mA | 10.190 mA | 10.317 mA |
| Error | -3.49% | -2.37% | -1.36% | -0.13% | 0.85% | 1.89% | 3.17% |

The slope is about 0.046% per kelvin. The budget of the calibration error allows 0.5% of drift after DONE, so a part that warms or cools by more than about 11 K after its calibration uses up that share, and one that moves across the whole range after a calibration at room temperature stays within 3.5% of its target.
