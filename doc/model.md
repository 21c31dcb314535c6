# Real-number model

model/tiara_model.sv is a real-valued SystemVerilog model of Tiara-bias for Icarus Verilog 13. It holds the calibration plant that the logic bench drives (tiara_plant: Iq against code and IBIAS in tiara_iq, the sense comparator in tiara_sense) and the RF chain from the available source power to the power into 50 ohm (tiara_chain). Every parameter is a macro, and the model bench (`signoff sim signoff/tiara.toml model --corner CORNER`, model/model_bench.py) takes each of them from a block simulation at that corner. It writes them into tiara_params.svh in its run folder, runs the model and compares its P1dB with a transistor run of the whole circuit. The defaults in the file are the set of its run at tt and 27 C, and they serve the logic testbenches, which compile the model without a run folder.

## Calibration plant

tiara_iq gives Iq as a quadratic in the DAC's mirror units above its base cell. IBIAS scales every unit, the base cell's too, and the half-step cell adds its own units while EN is low. The base-cell count and the half-step weight are fitted with the quadratic to a DC run of bias_dac feeding pa_output at every code, three codes with EN high, and three codes at 8 and 12 uA of IBIAS.

tiara_sense decides at the falling CLK edge while EN is high and holds its decision until the next one, as the comparator's SR latch does. Its threshold is IREF x Rref / Rsense from a DC run of sense_comparator, so a wrong Rref moves the model's calibration as it moves the circuit's. CMP changes a delay after the falling edge, taken from a transient of sense_comparator alone at 2 MHz. Iq is stepped on each rising edge to 1.5 mV (the comparator hold bench's overdrive) and then 0.4 mV (a quarter of the Iq step across Rsense) either side of the threshold, and the delay runs from the falling CLK edge at half of VDD_LOGIC to CMP at 90% (rising) or 10% (falling) of VDD_LOGIC. The model takes the longest of the four decisions.

## RF chain

The driver multiplies the EMF of the 50 ohm source by its small-signal gain (DRIVE against VSS over the EMF at 2.4 GHz) and by its own AM-AM, a table of the gain drop at each step of a stepped-drive run of pa_driver loaded by pa_output's input. The table is interpolated in drive power, because the drop grows with the square of the amplitude. IBIAS sets the driver's current through PBIAS, so the gain and the table are taken at 8, 10 and 12 uA, each at the code that the search reaches on the fitted Iq at that IBIAS, and interpolated linearly between them. The model testbench stops with an error at an IBIAS outside 8 to 12 uA, because no block run covers it.

The output stage is a degenerated class-A stage driven at its base, whose current follows ln(y) + m (y - 1) = (1 + m) (x / Iq) cos(theta), with y the current over Iq, x the small-signal current swing (transconductance times drive) and m the degeneration over Vt / Iq. Its current therefore clips softly at zero. It also stops where the collector, swinging across the collector load, reaches the knee. The fundamental of that current, through the load's transfer to the 50 ohm load, gives the output power.

Note that m is fitted to a stepped-drive run of pa_output alone, driven at IN against VSS, because the stage's 2.4 GHz current clips more gently than its DC transfer (see the note on the model P1dB low with the DC degeneration). The bench prints the fit's rms misfit over the four held steps (degeneration_fit_rms_pct), which the project row model_degeneration_fit holds, and the model's mean output-stage current at its P1dB beside the transistor run's at its own (model_mean_ma, transistor_mean_ma, mean_error_pct).

| Macro | Quantity | Block simulation |
|---|---|---|
| TIARA_IQ0_MA, TIARA_IQ_LSB_MA, TIARA_IQ_CURVE_MA, TIARA_IQ_BASE_UNITS, TIARA_IQ_HALF_UNITS | Iq against DAC units | bias_dac with pa_output at DC, every code, three codes with EN high and three codes at 8 and 12 uA |
| TIARA_CMP_TH_MA, TIARA_RSENSE_OHM | comparator threshold IREF x Rref / Rsense, and Rsense | sense_comparator at DC |
| TIARA_CMP_DELAY_NS | falling CLK edge to a valid CMP | sense_comparator alone, transient at 2 MHz |
| TIARA_DRIVER_IBIAS_UA, TIARA_DRIVER_GAIN, TIARA_DRIVER_PIN_DBM, TIARA_DRIVER_COMPRESSION_DB | driver gain and AM-AM at each IBIAS | pa_driver with pa_output and bias_dac, AC and stepped drive, at 8, 10 and 12 uA |
| TIARA_DRIVER_GAIN_LOW | driver gain at GAIN low at each IBIAS | the same, AC with GAIN low |
| TIARA_OUT_GM_MS, TIARA_OUT_IQ_MA | output-stage transconductance at Iq | pa_output with bias_dac at the calibrated code, AC |
| TIARA_OUT_DEGENERATION | degeneration at 2.4 GHz | the same, stepped drive |
| TIARA_LOAD_OHM, TIARA_TRANSFER_OHM, TIARA_COLLECTOR_V | collector load and its transfer to 50 ohm, collector voltage | the same, AC current into OUT and operating point |
| TIARA_KNEE_V | collector voltage where the stage current falls by 10% at 2.5 Iq | pa_output with VBIAS set for that current and its collector swept at DC |

The model testbench (model/tiara_model_tb.sv) calibrates the plant with cal_sar, prints the calibrated Iq and its error against IREF x 100, sweeps the drive and prints P1dB and each stage's compression at the P1dB drive. To run it with the parameters of a bench run, compile it with that run folder on the include path:

```
iverilog -g2012 -DTIARA_PARAMS -I RUN_FOLDER -s tiara_model_tb -o model.vvp model/tiara_model.sv model/tiara_model_tb.sv rtl/cal_sar.sv
vvp -n model.vvp +ibias_ua=10 +curve
```

The bench model_calibration (`python3 model/model_bench.py --calibration`) makes only the block runs of the calibration plant (the comparator's threshold and delay, and Iq against code) and the model's calibration, and prints iq_error_pct for the project row model_iq_error. It is short, so the Rref fault can rerun it at every corner.

## Records

This page is written by tools/model_records.py from `make model-records` on commit 01f3b4f. Its figures come from the model, with parameters from the block runs of `signoff sim signoff/tiara.toml model --corner tt --at temp=-40,27,105` at tt and -40, 27, 105 C, in which pa_driver and pa_output are simulated from their extraction (capacitance only) and bias_dac and sense_comparator as schematics. The transistor figures come from the model bench's own whole-circuit run at the same temperature.

### Block figures against temperature

| Temperature | Threshold (mA) | CMP delay (ns) | Half step (units) | Driver gain at 8 / 10 / 12 uA | Degeneration m | Fit misfit, rms (%) |
|---|---|---|---|---|---|---|
| -40 C | 10.000 | 4.21 | 0.503 | 0.8700 / 0.8840 / 0.8882 | 2.501 | 1.27 |
| 27 C | 10.000 | 4.63 | 0.490 | 0.9590 / 0.9779 / 0.9820 | 1.963 | 1.11 |
| 105 C | 10.000 | 5.13 | 0.475 | 0.9997 / 1.0231 / 1.0269 | 1.504 | 0.99 |

### P1dB against temperature

| Temperature | Model P1dB | Transistor P1dB | Error | Driver compression, model / transistors | Output-stage compression, model / transistors | Mean Iq at P1dB, model / transistors |
|---|---|---|---|---|---|---|
| -40 C | 8.46 dBm | 8.79 dBm | -0.34 dB | 0.29 / 0.33 dB | 0.72 / 0.67 dB | 11.65 / 11.27 mA |
| 27 C | 8.32 dBm | 8.54 dBm | -0.22 dB | 0.32 / 0.36 dB | 0.68 / 0.64 dB | 11.76 / 11.27 mA |
| 105 C | 8.30 dBm | 8.42 dBm | -0.12 dB | 0.38 / 0.41 dB | 0.62 / 0.59 dB | 12.02 / 11.47 mA |

### Gain step against temperature

Only the driver switches its gain, so the model's small-signal step is the driver's gain at GAIN high over its gain at GAIN low. The transistor step is the whole circuit's, from AC runs in both modes at the calibrated code.

| Temperature | Model step | Transistor step | Error |
|---|---|---|---|
| -40 C | 10.28 dB | 10.36 dB | -0.09 dB |
| 27 C | 10.21 dB | 10.30 dB | -0.08 dB |
| 105 C | 9.85 dB | 9.93 dB | -0.08 dB |

### P1dB against IBIAS

The model calibrates itself at each IBIAS and then finds its P1dB. The driver's gain and AM-AM are interpolated between its runs at 8, 10 and 12 uA, and the transistors were run at 10 uA alone.

| IBIAS (uA) | -40 C: P1dB, driver compression | 27 C: P1dB, driver compression | 105 C: P1dB, driver compression |
|---|---|---|---|
| 8 | 7.78 dBm, 0.39 dB | 7.62 dBm, 0.43 dB | 7.47 dBm, 0.49 dB |
| 9 | 8.07 dBm, 0.34 dB | 7.96 dBm, 0.38 dB | 7.83 dBm, 0.44 dB |
| 10 | 8.46 dBm, 0.29 dB | 8.32 dBm, 0.32 dB | 8.30 dBm, 0.38 dB |
| 11 | 8.50 dBm, 0.26 dB | 8.50 dBm, 0.30 dB | 8.54 dBm, 0.35 dB |
| 12 | 8.72 dBm, 0.24 dB | 8.67 dBm, 0.27 dB | 8.79 dBm, 0.32 dB |

### AM-AM at tt and 27 C

The model's P1dB is 8.32 dBm at -8.90 dBm of drive, with a small-signal gain of 18.22 dB. Above -4 dBm, the last step of the driver run, the driver's compression is extrapolated from its last two steps.

| Drive (dBm) | Output (dBm) | Gain (dB) | Driver compression (dB) | Output-stage compression (dB) | Mean Iq (mA) |
|---|---|---|---|---|---|
| -30.0 | -11.78 | 18.22 | 0.000 | 0.006 | 9.993 |
| -25.0 | -6.79 | 18.21 | 0.001 | 0.019 | 10.023 |
| -20.0 | -1.85 | 18.15 | 0.015 | 0.060 | 10.119 |
| -19.0 | -0.87 | 18.13 | 0.019 | 0.075 | 10.156 |
| -18.0 | 0.10 | 18.11 | 0.026 | 0.095 | 10.202 |
| -17.0 | 1.07 | 18.07 | 0.034 | 0.119 | 10.260 |
| -16.0 | 2.03 | 18.03 | 0.044 | 0.149 | 10.333 |
| -15.0 | 2.98 | 17.98 | 0.059 | 0.187 | 10.425 |
| -14.0 | 3.91 | 17.91 | 0.078 | 0.235 | 10.542 |
| -13.0 | 4.83 | 17.83 | 0.101 | 0.293 | 10.688 |
| -12.0 | 5.73 | 17.73 | 0.131 | 0.365 | 10.873 |
| -11.0 | 6.60 | 17.60 | 0.176 | 0.451 | 11.101 |
| -10.0 | 7.44 | 17.44 | 0.232 | 0.553 | 11.383 |
| -9.0 | 8.24 | 17.24 | 0.314 | 0.669 | 11.723 |
| -8.0 | 9.01 | 17.01 | 0.417 | 0.799 | 12.130 |
| -7.0 | 9.71 | 16.71 | 0.583 | 0.932 | 12.586 |
| -6.0 | 10.37 | 16.37 | 0.791 | 1.066 | 13.094 |
| -5.0 | 10.86 | 15.86 | 1.188 | 1.173 | 13.534 |
| -4.0 | 11.16 | 15.16 | 1.688 | 1.373 | 13.823 |
| -3.0 | 11.34 | 14.34 | 2.317 | 1.571 | 13.997 |
| -2.0 | 11.42 | 13.42 | 3.109 | 1.695 | 14.086 |
| -1.0 | 11.42 | 12.42 | 4.107 | 1.697 | 14.087 |
| 0.0 | 11.32 | 11.32 | 5.362 | 1.546 | 13.977 |
| 1.0 | 11.03 | 10.03 | 6.942 | 1.257 | 13.687 |
| 2.0 | 10.25 | 8.25 | 8.932 | 1.042 | 12.998 |

### Calibration over IBIAS and temperature

cal_sar searches the model's plant with IREF at 100 uA and no comparator offset. The error is the calibrated Iq against the 10 mA target.

| IBIAS (uA) | -40 C: code, Iq error | 27 C: code, Iq error | 105 C: code, Iq error |
|---|---|---|---|
| 8 | 50, +0.07% | 52, +0.03% | 54, +0.40% |
| 8.5 | 44, -0.28% | 46, -0.18% | 48, +0.38% |
| 9 | 39, -0.20% | 41, +0.05% | 42, -0.49% |
| 9.5 | 35, +0.53% | 36, -0.43% | 38, +0.48% |
| 10 | 31, +0.68% | 32, -0.21% | 33, -0.54% |
| 10.5 | 27, +0.25% | 28, -0.55% | 29, -0.77% |
| 11 | 23, -0.75% | 25, +0.11% | 26, -0.02% |
| 11.5 | 20, -0.67% | 22, +0.34% | 23, +0.31% |
| 12 | 18, +0.71% | 19, +0.13% | 20, +0.22% |

The largest error is 0.77% (IBIAS 10.5 uA, 105 C).
