# Driver rhigh degeneration too short to draw

## Symptom
The schematic's XRE2 was an rhigh of w = 20.2 um and l = 0.2 um (21.4 ohm at tt). The kit's rhigh PCell draws no body shorter than 0.96 um, and the DRC deck needs at least 0.5 um of SalBlock along the body (Rhi.f). The other resistors and MIMs of pa_driver are within the PCells' limits and the deck's MIM area limits.

## Cause
The rhigh model adds an end resistance of 80e-6 ohm m over w to each end. It falls by 2300 ppm/K like the body but does not move with the sheet-resistance corner. In the 0.2 um device it was 7.9 of the 21.4 ohm, so the resistor moved less across corners than rhigh usually does. At the shortest drawable length the ends are only 11% of the total. Any rhigh that gives 21.4 ohm at 0.96 um keeps the -2300 ppm/K, but spreads from 16.7 to 26.2 ohm over the bcs and wcs resistor corners instead of 18.1 to 24.8 ohm. Mixing in rppd or rsil cannot restore both, because either one weakens the temperature coefficient.

## What did not work
XRE2 at w = 68.4 um and l = 0.96 um keeps 21.4 ohm at tt and S21 at tt (19.43 dB). It lowers the degeneration at ff_hot and -40 C, where S21 is highest, and mu fell to 0.980 there on the schematic with the estimated wire loads, and to 0.967 with pa_driver extracted.

## Fix
XRE2 is w = 63.1 um and l = 0.96 um, 23.2 ohm at tt. At ff_hot and -40 C this gives the same degeneration as the 0.2 um device, so that point is unchanged (schematic with the estimated wire loads: S21 21.16 dB and mu 1.0042, against 21.17 dB and 1.0041). S21 at 27 C falls by 0.37 dB at tt (19.07 dB) and by 0.56 dB at ss_cold and 105 C (16.31 dB). These figures come from `signoff sim signoff/tiara.toml sparam --corner tt` (and ss_cold and ff_hot) on commit 5b9c9e6 with only XRE2 changed, pa_output extracted and pa_driver as a schematic.

With pa_driver drawn and extracted, the same runs give S21 from 16.18 dB (ss_cold, 105 C) to 22.12 dB (ff_hot, -40 C) and mu of at least 1.0047 (ff_hot, -40 C, at 3.0 GHz).
