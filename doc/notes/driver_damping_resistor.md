# Driver damping resistor too narrow for the collector current

## Symptom
XRDMP, the 200 ohm damping resistor between the current source and OUT, carries the whole collector current (6.2 mA at ff_hot and 105 C). It was an rsil of 2 um by 56 um, whose 1.86 um contact bars carry 1.8 mA at the kit's 0.3 mA a contact. Its pads held 12 Via1 and 2 TopVia1, and the drain bar and riser that feed it were Metal2 of 1.2 um and 1.96 um.

## Cause
An rsil is limited by its contacts, and the contact bar runs across the body, so 6.2 mA needs a body at least 7.1 um wide. At 200 ohm an 8 um rsil is 227.55 um long. Its 1820 um2 of body put 0.18 pF on OUT and damp, spread along the resistor, which loads the interstage at 2.4 GHz.

## What did not work
The 8 um rsil, drawn as three series segments of 75.85 um beside the collector spine, lowered S21 by 0.4 dB at ss_cold and 105 C and by 0.9 dB at ff_hot and -40 C. The driver then compressed by 0.493 dB at ff_hot (limit 0.5 dB) and by 0.489 dB at ss_cold and 105 C, and the driver's Vce peak at ss_cold, 105 C and 3.6 V rose to 1.516 V. The ground-return loop improved (0.435 at most).

## Fix
XRDMP is an rppd of 9 um by 6.66 um. Its 8.86 um contact bars carry 7.8 mA and its body 10.8 mA, and its 60 um2 of body adds almost nothing at OUT. rppd barely moves with temperature, while the rsil rose by 3100 ppm/K to 281 ohm at ss_cold and 105 C. There its 1.48 V drop had pushed XMP1 out of saturation, and the driver ran at 5.23 mA instead of about 6 mA. With the rppd (222 ohm there) it runs at 5.87 mA (`signoff sim bench/crossings.toml pa_driver_op --corner ss_hot_lv`, the same process, supply and temperature), so the driver compresses less there, but its Vce peak at 3.6 V rose to 1.534 V. XRB was therefore cut from 6.8 kohm to 5.6 kohm, which brings the peak to 1.485 V and moves S21 by 0.1 dB at most.

The runs are `signoff sim signoff/tiara.toml sparam groundloop kick --corner tt,ss_cold,ff_hot --at temp=-40,27,105 -j 2` and `signoff sim signoff/tiara.toml compression` at ff_hot, at ss_cold, and at ss_cold with `--at temp=105`, with both drawn cores extracted (capacitance only). The first column is commit 3fa0f72, the last is commit 970208c.

| Figure | Before | rsil, 8 um | rppd, XRB 6.8 kohm | rppd, XRB 5.6 kohm |
|---|---|---|---|---|
| S21, least (ss_cold, 105 C) | 16.12 dB | 15.71 dB | 15.85 dB | 15.80 dB |
| S21, greatest | 21.93 dB | 21.07 dB | 21.82 dB | 21.73 dB |
| S11, worst (ff_hot, -40 C) | -10.89 dB | -12.17 dB | -11.10 dB | -11.05 dB |
| mu, least | 1.0077 | 1.0078 | 1.0078 | 1.0078 |
| mu from 1 to 5 GHz, least (ff_hot, -40 C) | 1.046 | 1.059 | 1.021 | 1.022 |
| ground_loop, greatest | 0.496 | 0.435 | 0.492 | 0.491 |
| ground_loop_crossing, greatest | 0.289 | 0.264 | 0.318 | 0.317 |
| driver_compression at ff_hot | 0.475 dB | 0.493 dB | 0.476 dB | 0.475 dB |
| driver_compression at ss_cold, 105 C | 0.459 dB | 0.489 dB | 0.427 dB | 0.423 dB |
| p1db at ss_cold, 105 C | 7.39 dBm | 7.20 dBm | 7.62 dBm | 7.65 dBm |
| Driver Vce peak at ss_cold, 105 C, 3.6 V | 1.496 V | 1.516 V | 1.534 V | 1.485 V |
