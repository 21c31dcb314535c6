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

This page is written by tools/model_records.py from `make model-records` on commit f798d03. Its figures come from the model, with parameters from the block runs of `signoff sim signoff/tiara.toml model --corner tt --at temp=-40,27,105` at tt and -40, 27, 105 C, in which pa_driver and pa_output are simulated from their extraction (capacitance only) and bias_dac and sense_comparator as schematics. The transistor figures come from the model bench's own whole-circuit run at the same temperature.

### Block figures against temperature

| Temperature | Threshold (mA) | CMP delay (ns) | Half step (units) | Driver gain at 8 / 10 / 12 uA | Degeneration m | Fit misfit, rms (%) |
|---|---|---|---|---|---|---|
| -40 C | 10.000 | 4.21 | 0.503 | 0.8998 / 0.9133 / 0.9164 | 2.501 | 1.27 |
| 27 C | 10.000 | 4.63 | 0.490 | 0.9995 / 1.0178 / 1.0198 | 1.963 | 1.11 |
| 105 C | 10.000 | 5.13 | 0.475 | 1.0529 / 1.0756 / 1.0759 | 1.504 | 0.99 |

### P1dB against temperature

| Temperature | Model P1dB | Transistor P1dB | Error | Driver compression, model / transistors | Output-stage compression, model / transistors | Mean Iq at P1dB, model / transistors |
|---|---|---|---|---|---|---|
| -40 C | 8.54 dBm | 8.90 dBm | -0.36 dB | 0.27 / 0.32 dB | 0.73 / 0.68 dB | 11.69 / 11.30 mA |
| 27 C | 8.43 dBm | 8.67 dBm | -0.24 dB | 0.31 / 0.35 dB | 0.70 / 0.65 dB | 11.82 / 11.31 mA |
| 105 C | 8.45 dBm | 8.58 dBm | -0.13 dB | 0.36 / 0.39 dB | 0.64 / 0.61 dB | 12.10 / 11.52 mA |

### P1dB against IBIAS

The model calibrates itself at each IBIAS and then finds its P1dB. The driver's gain and AM-AM are interpolated between its runs at 8, 10 and 12 uA, and the transistors were run at 10 uA alone.

| IBIAS (uA) | -40 C: P1dB, driver compression | 27 C: P1dB, driver compression | 105 C: P1dB, driver compression |
|---|---|---|---|
| 8 | 7.95 dBm, 0.37 dB | 7.82 dBm, 0.40 dB | 7.71 dBm, 0.46 dB |
| 9 | 8.20 dBm, 0.32 dB | 8.12 dBm, 0.36 dB | 8.03 dBm, 0.42 dB |
| 10 | 8.54 dBm, 0.27 dB | 8.43 dBm, 0.31 dB | 8.45 dBm, 0.36 dB |
| 11 | 8.56 dBm, 0.25 dB | 8.59 dBm, 0.28 dB | 8.67 dBm, 0.34 dB |
| 12 | 8.76 dBm, 0.23 dB | 8.73 dBm, 0.26 dB | 8.89 dBm, 0.31 dB |

### AM-AM at tt and 27 C

The model's P1dB is 8.43 dBm at -9.14 dBm of drive, with a small-signal gain of 18.57 dB. Above -4 dBm, the last step of the driver run, the driver's compression is extrapolated from its last two steps.

| Drive (dBm) | Output (dBm) | Gain (dB) | Driver compression (dB) | Output-stage compression (dB) | Mean Iq (mA) |
|---|---|---|---|---|---|
| -30.0 | -11.43 | 18.57 | 0.000 | 0.006 | 9.994 |
| -25.0 | -6.45 | 18.55 | 0.001 | 0.021 | 10.027 |
| -20.0 | -1.51 | 18.49 | 0.015 | 0.065 | 10.131 |
| -19.0 | -0.53 | 18.47 | 0.020 | 0.082 | 10.171 |
| -18.0 | 0.44 | 18.44 | 0.026 | 0.102 | 10.220 |
| -17.0 | 1.41 | 18.41 | 0.034 | 0.129 | 10.284 |
| -16.0 | 2.37 | 18.37 | 0.045 | 0.162 | 10.363 |
| -15.0 | 3.31 | 18.31 | 0.060 | 0.203 | 10.463 |
| -14.0 | 4.24 | 18.24 | 0.079 | 0.254 | 10.590 |
| -13.0 | 5.15 | 18.15 | 0.104 | 0.317 | 10.749 |
| -12.0 | 6.04 | 18.04 | 0.135 | 0.394 | 10.949 |
| -11.0 | 6.91 | 17.91 | 0.180 | 0.486 | 11.196 |
| -10.0 | 7.74 | 17.74 | 0.238 | 0.594 | 11.502 |
| -9.0 | 8.54 | 17.54 | 0.319 | 0.717 | 11.870 |
| -8.0 | 9.30 | 17.30 | 0.422 | 0.852 | 12.308 |
| -7.0 | 10.00 | 17.00 | 0.580 | 0.990 | 12.801 |
| -6.0 | 10.67 | 16.67 | 0.778 | 1.129 | 13.352 |
| -5.0 | 11.10 | 16.10 | 1.156 | 1.316 | 13.760 |
| -4.0 | 11.35 | 15.35 | 1.631 | 1.591 | 14.011 |
| -3.0 | 11.51 | 14.51 | 2.230 | 1.838 | 14.177 |
| -2.0 | 11.59 | 13.59 | 2.983 | 2.001 | 14.271 |
| -1.0 | 11.61 | 12.61 | 3.932 | 2.036 | 14.289 |
| 0.0 | 11.54 | 11.54 | 5.126 | 1.907 | 14.216 |
| 1.0 | 11.35 | 10.35 | 6.629 | 1.593 | 14.012 |
| 2.0 | 10.87 | 8.87 | 8.522 | 1.177 | 13.544 |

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
