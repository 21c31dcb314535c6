# Calibration trace read DONE as always high

## Symptom
The first calibration trace written for the datasheet (calibration_trace.dat, `signoff sim signoff/tiara.toml calibration --corner tt`) held done_value = 1 at every time point, from time zero, although the run log showed DONE rising at 4.5 us.

## Cause
The control section of bench/calibration.inc defines a vector named done (`let done = done_level gt half`) for the printed figure. The trace line that followed it used v(done), and ngspice resolved that to the scalar vector done instead of the node DONE.

## Fix
done_value is now taken right after the transient, before the vector done exists. The datasheet plot script also fails when DONE never rises in the trace, so a constant trace can't pass unnoticed.
