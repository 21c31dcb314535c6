# Model P1dB low with the DC degeneration

## Symptom
With its degeneration taken from the stage's DC transconductance, which the model bench reads from a 2 mV step of VBIAS either side of the calibrated bias (model.degeneration_dc, 4.02 at tt), the model of the output stage compressed too early and read P1dB 8.07 dBm against 8.93 dBm from the transistors at tt (p1db_error_db -0.86 dB), close to the 1 dB limit.

## Cause
The stage's collector current at 2.4 GHz clips more gently than its DC transfer predicts. At a drive of 0.23 V peak at IN against VSS, the extracted stage's fundamental is 0.6% below what the clipping equation gives with m = 1.78, and 2.5% above what it gives with the DC figure of 4.02. The drive is a clean sine in that run, so the difference sits in the stage itself.

## Fix
The model bench drives pa_output, biased by bias_dac at the calibrated code and loaded by the board's output network, at IN against VSS with four held steps (0.13 to 0.28 V peak). It reads the collector current from the load voltage through the transfer of a current injected at OUT, and fits the degeneration ratio of the clipping equation to those steps (model.degeneration, with the fit residual in model.degeneration_fit_rms_pct). The DC figure is still printed beside it.

## Attempts that did not work
Both were tried at tt on versions of the bench before commit 0b44c8a.
- The fit first used the output stage as the driver's load in the driver AM-AM run, with its collectors held at AC ground. That load drew about 6% less collector current for the same drive than with its board network, and the driver's gain read 2.7% low, so the model read P1dB 1.21 dB low (m fitted to 3.25). The driver run now loads pa_output with the board's output network, as the driver gain bench does.
- A drive at IN against the bench ground adds the ground-return bounce and its harmonics to the stage's drive. The chain's driver rides on VSS, so its drive carries far less of them. The stage then delivered about 2% less current than in the chain at the same fundamental drive, so the drive is now applied against VSS.

The figures of this note come from `signoff sim signoff/tiara.toml model --corner tt` on commit eff7439, and the DC case from the model rerun with that run's tiara_params.svh and TIARA_OUT_DEGENERATION set to its degeneration_dc.
