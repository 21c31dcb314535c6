# Model driver run stopped by the low-gain AC point

## Symptom
In the clean-clone CI run of commit abad8d9 the model bench failed at ss_cold: the transient of driver_amam at 8 uA of IBIAS stopped at 3.6e-16 s with a too-small timestep on VSS, so model_p1db and model_degeneration_fit gave no value there. The runs at tt and ff_hot, and every other row, passed.

## Cause
The deck took the driver's gain at GAIN low with an AC point between the high-gain AC point and the stepped-drive transient, and set GAIN high again before the transient. The transient then failed at its first step. The mechanism was not traced further; the GAIN level shifter is a cross-coupled latch whose operating point the extra analyses revisit.

## Fix
The low-gain AC point runs after the transient has written its data, so the transient starts from the same operating point as before the gain step was added. This fix has not yet been run at ss_cold.
