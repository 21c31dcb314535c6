# Model driver run at ss_cold stops at its first step

## Symptom
In the clean-clone CI run of commit abad8d9 the model bench failed at ss_cold: the transient of driver_amam at 8 uA of IBIAS stopped at about 3.6e-16 s with a too-small timestep on VSS, so model_p1db and model_degeneration_fit gave no value there. The runs at tt and ff_hot, and every other row, passed. The same deck passed at ss_cold before pa_driver gained the GAIN pin, its level shifter and the switched branches.

## Cause
Not found. The transient fails at its first step, after a good operating point and AC points.

## What did not work
- Moving the low-gain AC point from before the transient to after it (commit 8fc7b60): the same failure (`signoff sim signoff/tiara.toml model --corner ss_cold` on 8fc7b60).
- `option gmin=1e-15` before the transient, as the kick bench needed at ff_hot: it stopped at 3.1e-16 s on xdrv.emit (the deck of that run, rerun by hand).
- `option method=gear` before the transient: it stopped at 6.3e-16 s on ven#branch.

## Fix
None yet. model_p1db and model_degeneration_fit at ss_cold are listed on signoff/pending. The next step is to look at the switches' and the level shifter's nodes in the first steps of the transient, for example with a start from the operating point held by `.ic`, or with GAIN driven through the kit's buffer as in the calibration bench.
