# Overshoot of Iq after a code step

## Symptom
In the settling bench (bench/settling.sp, tt, RF cores extracted, bias_dac as a schematic) VBIAS and Iq overshot by 28 to 31% of the step from code 16 to 32 and by 15 to 17% of the step from 32 to 48, at all three corners. Each crossed its final value twice before it settled. The row iq_settling still held (0.10% at tt), because the error was gone 200 ns after the step.

## Cause
The overshoot is the recovery from the DAC cells' switching charge, not a loop short of phase margin. At tt the step from code 16 to 32 first drove VBIAS the wrong way, to 170% of the step below its start, 8 ns after the edge, as the 32-unit cell took its source's charge from the gate line. The gate line and the mirror then recovered with a peak 28% above the final value at about 50 ns and a dip of 0.9% at 160 ns. Measured from the dip, that peak is about a tenth of the disturbance, as a loop with 60 degrees of phase margin gives. The loopgain bench (`signoff sim signoff/tiara.toml loopgain --corner tt,ss_cold,ff_hot --at temp=-40,27,105`) puts the least phase margin of the gate-line loop at 62 degrees and of the mirror loop at 50 degrees (ff_hot, 105 C), with at least 22 dB of gain margin everywhere.

## Fix
None. Both loops meet the rows bias_loop_phase_margin and bias_loop_gain_margin at every corner and temperature, and the settling row holds. A smaller overshoot needs less switching charge on the gate line (a cell switched at its drain, or a dummy switch driven in antiphase), which the settling row does not ask for.

## What did not work
Nothing was changed in bias_dac, so nothing was tried there. The first loop-gain runs measured the VCASC follower against the board ground, where its ratio also held the ground-return loop and crossed -180 degrees at 6.3 GHz with a magnitude of 5.9, although a current kick at VCASC died away within 2 ns. Taking every reading against the cell's own VSS removed that loop from the measurement.
