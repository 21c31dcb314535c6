# Missing co-simulation design runs silently

## Symptom
A co-simulation check of cal_sar at tt (plain ngspice, with a behavioural comparator stand-in), whose d_cosim path named a file that did not exist, finished with exit status 0. Every search printed done 0 and code 0, and the log held only the warnings "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 3/0".

## Cause
The d_cosim shim reports a missing Icarus design as a warning and leaves the outputs of the instance stuck, so the transient runs on. ngspice also lowers the case of the path in `sim_args` and does not expand environment variables there, so `$ROOT` reaches Icarus as the literal text `$root`.

## Fix
Write the path as `$ROOT/build/cal_sar.vvp` on the same line as `simulation="ivlng"`. signoff replaces `$ROOT` with the project root and links the file into the run folder under a lower-case name. For a plain run, give the path relative to the folder that ngspice starts in. Every bench that runs cal_sar must also print `done`, so that a missing design fails a row instead of passing unnoticed. Run `make rtl` before any bench that uses the logic.

That check deck named the kit's cell netlist by an absolute path and was run by no bench or target, so it was removed. The calibration bench now carries the co-simulation on the whole circuit.
