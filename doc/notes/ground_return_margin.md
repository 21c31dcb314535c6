# Ground-return tolerance and the gain spread

## Symptom
With the board's ground return raised from 0.3 nH to 0.45 nH, mu fell to 0.62 at ff_hot and -40 C (0.70 and 0.81 at 27 and 105 C), while tt and ss_cold held 1.008. S21 with the nominal board ran from 15.97 dB (ss_cold, 105 C) to 21.81 dB (ff_hot, 27 C), a spread of 5.8 dB. Both figures come from `signoff sim signoff/tiara.toml sparam --corner tt,ss_cold,ff_hot --at temp=-40,27,105 --at lgnd=0.3n,0.45n` with the redrawn pa_output of commit 0bf40bc and the drawn pa_driver of commit 3fa0f72.

## Cause
The spread came from the process corners, not from temperature. Runs at tt with one model group at a time at its fast and slow end gave these S21 shifts: resistors +1.07 and -1.09 dB, HBT +1.00 and -1.01 dB, MIMs +0.48 and -0.53 dB, MOS and supply below 0.06 dB. The driver alone moved by +0.65 dB with the fast resistors (`signoff sim` of bench/pa_driver_gain.sp on a copy of signoff/pa_driver.toml with those corners), because two thirds of its degeneration was rhigh, whose sheet resistance moves by 25% against the 14% of the rsil load. The rhigh was there to cancel the output stage's rsil emitter resistors, which rise by 3100 ppm/K. The fast corner's excess gain is what the ground return turns into instability, and in-band mu fell first at code 63, where Iq is highest.

## Attempts
Attempts 2 and 3 were simulated on the extracted netlists of the sign-off runs with the changed devices written over the extracted ones, so the wiring capacitance is the drawn cores'. The last line is the drawn design.

| # | Change | S21, least to greatest, 0.3 nH (dB) | Least mu, 0.45 nH | Outcome |
|---|---|---|---|---|
| 1 | More shunt feedback alone: XRF 375 to 300 ohm (schematic, `--schematic`) | 15.46 to 19.55 (15.46 at ss_cold, 105 C) | 0.81 | spread 4.1 dB against 4.9 dB on the same schematic, but S21 falls below 16 dB and mu stays below 1 |
| 2 | Output emitter resistors and the DAC reference in rppd (64 ohm), the driver's degeneration all rppd (32.5 ohm), its AC load rppd (400 ohm) | 17.09 to 21.07 | 0.77 | spread 4.0 dB, but mu below 1 at ff_hot and -40 C; with XRF at 340 ohm 16.55 to 20.25 dB and mu 0.84 |
| 3 | Gain moved from the output stage to the driver: emitter resistors 80 ohm rppd, degeneration 38 ohm rppd, AC load 468 ohm rppd, XRF 455 ohm, input snubber 0.34 pF, board input match 6.5 nH and 0.4 pF | 16.63 to 20.18 | 1.0071 | met |
| 3, drawn | the same, drawn and extracted | 16.64 to 20.06 | 1.0072 | met |

Less degeneration in the driver with more shunt feedback (24 ohm, 250 ohm load) raised S21 but took mu below 1 already at 0.3 nH (0.989), because the driver's degeneration also sets how much of the ground bounce it amplifies. A smaller input snubber MIM (0.25 pF) raised the low corner further but S11 rose to -7.6 dB at ss_cold. A 30 ohm snubber resistor cost 0.5 dB at ss_cold and gained no mu.

## Fix
Attempt 3. Every resistor that sets the chain gain is rppd, whose corner is 10% and whose temperature coefficient is 170 ppm/K, so the driver's gain ratio follows neither, and the output stage carries more degeneration while the driver carries more gain. With the drawn cores the nine sign-off points give S21 from 16.64 dB (ss_cold, 105 C) to 20.06 dB (ff_hot, 27 C), a spread of 3.4 dB, and with 0.45 nH mu is at least 1.0072 and the ground-loop return ratio at most 0.62 (`signoff sim signoff/tiara.toml sparam groundloop kick --corner tt,ss_cold,ff_hot --at temp=-40,27,105 --at lgnd=0.3n,0.45n`, commit b250dcd). The DAC's base cell shrank from 51 to 47 units, because the 80 ohm reference put the calibrated code at 28 at tt. The remaining spread is the HBT corner (about 1 dB each way) and the MIM corner, both through capacitance, which no resistor choice cancels. doc/ground_margin.md holds the record over the swept ground return.
