# Calibration run stopped where the tone starts

## Symptom
In a 20-sample mismatch run of the calibration bench at tt with the switched half-step cell (commit b73ed75, pa_output extracted), sample 5 stopped at 4.75 us with "Timestep too small; time = 4.75e-06, timestep = 1.25e-22". The search had finished and Iq had been read, but signoff counts such a sample as failed, so the row iq_error_mismatch was not measured. The same deck ran through with the tone started 0.3 ns later, and with no tone.

## Cause
The tone started at t_read, and a falling CLK edge also starts at that instant. ngspice named a different node each time the sample was rerun (the VDD_LOGIC supply branch, then the reset source), so the stop lies in the time-step control at those coinciding breakpoints rather than at one node of the circuit. The exact mechanism was not found.

## Fix
The tone starts 2 ns after t_read, when the 1 ns clock edge is over, and the run is 2 ns longer, so the tone keeps its 20 carrier periods. Sample 5 then runs through, the nominal gain at tt stays 17.85 dB, and every one of the 20 samples gives its figures (doc/notes/calibration_half_step.md).

## What did not work
- Damping the trapezoidal rule with `xmu=0.499` removed an alternation from step to step of the VDD_LOGIC supply current (about 80 nA at 0.1 ns steps, which the run before the change also showed), but sample 5 still stopped at 4.75 us.
- `xmu=0.49` and `method=gear` let sample 5 run through, but they damp the tone whose gain the bench reads. With `xmu=0.49` the nominal gain at tt read 17.79 dB instead of 17.85 dB.
