# Real-number model

model/tiara_model.sv is a real-valued SystemVerilog model of Tiara-bias for Icarus Verilog 13. It holds the calibration plant that the logic bench drives (tiara_plant: Iq against code and IBIAS in tiara_iq, the sense comparator in tiara_sense) and the RF chain from the available source power to the power into 50 ohm (tiara_chain). Every parameter is a macro. The model bench (`signoff sim signoff/tiara.toml model --corner CORNER`, model/model_bench.py) takes the parameters from block simulations at that corner, writes them into tiara_params.svh in its run folder, runs the model and compares its P1dB with a transistor run of the whole circuit. The defaults in the file are the set of its run at tt.

## RF chain

The driver multiplies the EMF of the 50 ohm source by its small-signal gain (DRIVE against VSS over the EMF at 2.4 GHz) and by its own AM-AM, a table of the gain drop at each step of a stepped-drive run of pa_driver loaded by pa_output's input. The table is interpolated in drive power, because the drop grows with the square of the amplitude. The output stage is a degenerated class-A stage driven at its base, whose current follows ln(y) + m (y - 1) = (1 + m) (x / Iq) cos(theta), with y the current over Iq, x the small-signal current swing (transconductance times drive) and m the degeneration over Vt / Iq. Its current therefore clips softly at zero. It also stops where the collector, swinging across the collector load, reaches the knee. The fundamental of that current, through the load's transfer to the 50 ohm load, gives the output power.

Note that m is fitted to a stepped-drive run of pa_output alone, driven at IN against VSS, because the stage's 2.4 GHz current clips more gently than its DC transfer. With the degeneration of its DC transconductance (4.02 at tt) the model read P1dB 0.86 dB low at tt (see the note on the model P1dB low with the DC degeneration).

| Macro | Quantity | Block simulation |
|---|---|---|
| TIARA_IQ0_MA, TIARA_IQ_LSB_MA, TIARA_IQ_CURVE_MA, TIARA_IQ_BASE_UNITS | Iq against DAC units | bias_dac with pa_output at DC, every code, and three codes at 8 and 12 uA |
| TIARA_CMP_TH_MA, TIARA_RSENSE_OHM | comparator threshold IREF x Rref / Rsense, and Rsense | sense_comparator at DC |
| TIARA_DRIVER_GAIN, TIARA_DRIVER_PIN_DBM, TIARA_DRIVER_COMPRESSION_DB | driver gain and AM-AM | pa_driver with pa_output and bias_dac, AC and stepped drive |
| TIARA_OUT_GM_MS, TIARA_OUT_IQ_MA | output-stage transconductance at Iq | pa_output with bias_dac at the calibrated code, AC |
| TIARA_OUT_DEGENERATION | degeneration at 2.4 GHz | the same, stepped drive |
| TIARA_LOAD_OHM, TIARA_TRANSFER_OHM, TIARA_COLLECTOR_V | collector load and its transfer to 50 ohm, collector voltage | the same, AC current into OUT and operating point |
| TIARA_KNEE_V | collector voltage where the stage current falls by 10% at 2.5 Iq | pa_output with its collector swept at DC |

The model testbench (model/tiara_model_tb.sv) calibrates the plant with cal_sar, sweeps the drive and prints P1dB and each stage's compression at the P1dB drive. To run it with the parameters of a bench run, compile it with that run folder on the include path:

```
iverilog -g2012 -DTIARA_PARAMS -I RUN_FOLDER -s tiara_model_tb -o model.vvp model/tiara_model.sv model/tiara_model_tb.sv rtl/cal_sar.sv
vvp -n model.vvp +ibias_ua=10 +curve
```

## Records

The figures below are written by tools/model_records.py from `make model-records` on commit c80a5cf. They come from the model, with parameters from the block runs of `signoff sim signoff/tiara.toml model --corner tt --at temp=-40,27,105` at tt and -40, 27, 105 C, in which pa_driver and pa_output are simulated from their extraction (capacitance only) and bias_dac and sense_comparator as schematics. The transistor P1dB in the first table is the model bench's own whole-circuit run at the same temperature.

### P1dB against temperature

| Temperature | Model P1dB | Transistor P1dB | Error | Driver compression, model / transistors | Output-stage compression, model / transistors |
|---|---|---|---|---|---|
| -40 C | 9.38 dBm | 9.25 dBm | +0.13 dB | 0.30 / 0.31 dB | 0.71 / 0.69 dB |
| 27 C | 8.65 dBm | 8.93 dBm | -0.28 dB | 0.31 / 0.36 dB | 0.70 / 0.64 dB |
| 105 C | 8.38 dBm | 8.57 dBm | -0.19 dB | 0.38 / 0.43 dB | 0.63 / 0.57 dB |

### AM-AM at tt and 27 C

The model's P1dB is 8.65 dBm at -9.60 dBm of drive, with a small-signal gain of 19.24 dB. Above -4 dBm, the last step of the driver run, the driver's compression is extrapolated from its last two steps.

| Drive (dBm) | Output (dBm) | Gain (dB) | Driver compression (dB) | Output-stage compression (dB) | Mean Iq (mA) |
|---|---|---|---|---|---|
| -30.0 | -10.76 | 19.24 | 0.000 | 0.007 | 10.016 |
| -25.0 | -5.78 | 19.22 | 0.002 | 0.024 | 10.056 |
| -20.0 | -0.84 | 19.16 | 0.018 | 0.075 | 10.185 |
| -19.0 | 0.13 | 19.13 | 0.024 | 0.094 | 10.234 |
| -18.0 | 1.10 | 19.10 | 0.032 | 0.118 | 10.295 |
| -17.0 | 2.06 | 19.06 | 0.042 | 0.148 | 10.373 |
| -16.0 | 3.01 | 19.01 | 0.055 | 0.185 | 10.471 |
| -15.0 | 3.94 | 18.95 | 0.073 | 0.231 | 10.594 |
| -14.0 | 4.87 | 18.87 | 0.096 | 0.288 | 10.748 |
| -13.0 | 5.77 | 18.77 | 0.124 | 0.357 | 10.941 |
| -12.0 | 6.65 | 18.65 | 0.161 | 0.440 | 11.181 |
| -11.0 | 7.50 | 18.50 | 0.211 | 0.538 | 11.476 |
| -10.0 | 8.32 | 18.32 | 0.275 | 0.650 | 11.837 |
| -9.0 | 9.11 | 18.11 | 0.361 | 0.775 | 12.268 |
| -8.0 | 9.87 | 17.87 | 0.469 | 0.909 | 12.775 |
| -7.0 | 10.58 | 17.58 | 0.624 | 1.044 | 13.346 |
| -6.0 | 11.14 | 17.14 | 0.818 | 1.292 | 13.860 |
| -5.0 | 11.44 | 16.44 | 1.129 | 1.678 | 14.165 |
| -4.0 | 11.65 | 15.65 | 1.520 | 2.082 | 14.390 |
| -3.0 | 11.79 | 14.79 | 2.013 | 2.449 | 14.556 |
| -2.0 | 11.88 | 13.88 | 2.634 | 2.738 | 14.669 |
| -1.0 | 11.92 | 12.92 | 3.415 | 2.909 | 14.732 |
| 0.0 | 11.93 | 11.93 | 4.398 | 2.922 | 14.737 |
| 1.0 | 11.88 | 10.88 | 5.636 | 2.736 | 14.668 |
| 2.0 | 11.74 | 9.74 | 7.195 | 2.314 | 14.498 |

### Calibration over IBIAS and temperature

cal_sar searches the model's plant with IREF at 100 uA and no comparator offset. The error is the calibrated Iq against the 10 mA target.

| IBIAS (uA) | -40 C: code, Iq error | 27 C: code, Iq error | 105 C: code, Iq error |
|---|---|---|---|
| 8 | 56, +0.08% | 53, +0.22% | 50, +0.09% |
| 8.5 | 50, +0.41% | 47, +0.37% | 44, +0.07% |
| 9 | 44, -0.07% | 41, -0.32% | 39, +0.47% |
| 9.5 | 39, -0.08% | 36, -0.52% | 34, +0.17% |
| 10 | 35, +0.58% | 32, -0.03% | 30, +0.58% |
| 10.5 | 31, +0.71% | 28, -0.09% | 26, +0.42% |
| 11 | 27, +0.29% | 24, -0.71% | 22, -0.30% |
| 11.5 | 23, -0.66% | 21, -0.29% | 19, +0.03% |
| 12 | 20, -0.54% | 18, -0.28% | 16, -0.06% |

The largest error is 0.71% (IBIAS 11 uA, 27 C).
