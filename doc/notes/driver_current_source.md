# Driver bias from a current source

## Symptom
With a 400 ohm collector resistor to VCC, the driver's current ran from 3.4 mA (slow, 105 C, 3.0 V) to 8.6 mA (fast, -40 C, 3.6 V), because the resistor's drop follows VCC, its corner and temperature. At the slow, hot, low-supply end the driver compressed by 0.63 dB at the output P1dB drive and OP1dB fell to 5.58 dBm. At the fast, cold, high-supply end the chain drew 89 mW.

## Cause
At the output P1dB drive the driver delivers about 4 mA of peak current into a load that is mostly capacitive: the output stage's eight coupling MIMs and bases, XCD, the damping branch and the feedback resistor. In the slow, hot case the collector current swung from 0.6 mA to 8.5 mA of its 4.4 mA mean, so its negative half was close to cut-off. More current is the direct cure, and it must not follow VCC.

## Fix
XMP1, a PMOS mirror of a 10 uA leg of the IBIAS mirror (xmdrv in bias_dac), now sets the collector current. XRB still sets Vce near Vbe plus Ib times XRB. XMP1's drain capacitance to VCC, behind the 200 ohm XRDMP, takes the place of the old damping MIM. The current is about 6.1 mA at tt, 648 times the 2 um diode XMP0. With 593 times it read 5.6 mA at tt and 5.06 to 5.67 mA over the three corners and the temperature range, and the ratio was raised once more after the whole-CI run described below.

## Attempts
Each line is a `signoff sim signoff/tiara.toml compression --corner ss_cold --at temp=105` run (and `sparam` at ff_hot and ss_cold), with pa_output extracted. The first five rows keep pa_driver as a schematic with wire loads. The last two use the drawn pa_driver, whose rhigh degeneration had to grow to 23.2 ohm (see the note on the driver's rhigh length).

| Driver | OP1dB 3.0 V / 3.6 V (dBm) | Driver compression 3.0 V / 3.6 V (dB) | Driver Vce peak 3.0 V / 3.6 V (V) | Outcome |
|---|---|---|---|---|
| 4.5 mA, XCD 0.4 pF, XRB 9 kohm | 6.69 / 7.12 | 0.55 / 0.59 | 1.34 / 1.38 | compression over 0.5 dB |
| 5.0 mA | 7.05 / 7.60 | 0.50 / 0.53 | 1.41 / 1.44 | compression still at the limit |
| 4.5 mA, XCD 0.2 pF | 7.24 / 7.75 | 0.48 / 0.51 | 1.37 / 1.41 | mu 0.952 at ff_hot and -40 C (3.3 GHz), rejected |
| 4.5 mA, XQ1 Nx=6 | 6.69 / 7.10 | 0.55 / 0.60 | 1.30 / 1.31 | the larger HBT's capacitance takes the gain, rejected |
| 5.5 mA, XRB 7.5 kohm | 7.27 / 7.99 | 0.47 / 0.47 | 1.40 / 1.48 | kept |
| 5.5 mA, drawn, XCD 0.3 pF | | | | mu 0.987 at ff_hot and -40 C at code 63, rejected |
| 5.5 mA, drawn, XCD 0.4 pF, 40 uA leg | 7.12 / 7.77 | 0.49 / 0.49 | 1.38 / 1.46 | iq_settling 0.512% at ff_hot, see below |
| 5.5 mA, drawn, XCD 0.4 pF, 10 uA leg | 7.19 / 7.90 | 0.47 / 0.47 | 1.41 / 1.48 | driver compression 0.506 dB at ff_hot in the whole CI run of commit 42cd006 |
| 5.9 mA, drawn, XRB 7.5 kohm | 7.32 / 8.05 | 0.47 / 0.45 | 1.42 / 1.50 | Vce peak at the 1.5 V limit at 3.6 V, rejected |
| 6.1 mA, drawn, XRB 6.8 kohm | 7.38 / 8.18 | 0.46 / 0.43 | 1.41 / 1.50 (1.495) | chosen, 0.474 dB at ff_hot |

The chosen design gives S21 from 16.11 dB (ss_cold, 105 C) to 22.00 dB (ff_hot, -40 C), with mu at least 1.0077 and the ground-loop rows at most 0.50 and 0.31 (ff_hot). It misses two margins that were aimed for before drawing: S21 of 16.5 dB at ss_cold and 105 C (it reads 16.14 dB, 1.1 dB above the 15 dB limit) and a driver Vce peak of 1.40 V at 3.6 V in the slow, hot case (it reads 1.495 V against the 1.5 V limit). The locked vce_driver row, at 3.6 V and the corner temperatures, reads 1.424 V at ss_cold and -40 C, also above the 1.40 V aim. The rows p1db_slow_hot and driver_compression_slow_hot of tiara.toml hold the slow, hot, 3.0 V case.

XMP1 was first drawn as 112 fingers of 8 um. The extraction lists each finger as its own PSP device, which doubled the compression run time, so XMP1 is now 43 fingers of 27.6 um with a second row of well taps below them (latch-up rule LU.a). Fingers of 48 um broke that rule even with both rows.

The first leg sank 40 uA through 32 units on the DAC's gate line. Their gate capacitance slowed the line's recovery after a code step, and the sensed drop at ff_hot was still 0.512% from its final value 200 ns after the step (`signoff sim signoff/tiara.toml settling --corner ff_hot`, limit 0.5%). The leg is now 8 units (10 uA) and XMP0 is a single 2 um finger, which gives 0.401% there. At the slow, hot, 3.0 V crossing it still reads 0.520% (see the crossing record).

The whole-CI run of commit 42cd006 (5.5 mA) then read 0.506 dB of driver compression at ff_hot, where the output stage's P1dB is highest (9.04 dBm), against the 0.5 dB row. The current was raised to 6.1 mA (XMP1 47 fingers) with XRB cut to 6.8 kohm to hold Vce, and `signoff sim signoff/tiara.toml compression --corner ff_hot` then read 0.474 dB (OP1dB 9.36 dBm). The S21, mu and settling figures at ff_hot did not move (mu 1.0077, settling 0.401%).
