# Compression step 3 dB below P1dB not held

## Symptom
`make crossings` on commit 8ace672 failed one run: compression at ff_hot_lv (fast, 105 C, 3.0 V). tools/compression.py stopped with "step 12 (-15 dBm) at 3 dB below P1dB is not held, so its bias has not settled".

## Cause
The drive schedule held only the steps from -14 to -5 dBm. With the driver's current source and the drawn cores, P1dB drive at ff_hot_lv fell to -12.1 dBm, so the step nearest 3 dB below it was -15 dBm, a short step whose bias had not settled. The post script refuses such a step instead of reading HD2 from it.

## Fix
`make schedule` now holds the steps from -16 to -5 dBm, for 60 carrier periods each. `signoff sim bench/crossings.toml compression --corner ff_hot_lv` then gave OP1dB 8.53 dBm, and the whole crossing set on commit ddfa03b ran with no failure.
