# Low-gain step: where the 10 dB can be taken

## Symptom
The low-gain step shunts the driver's OUT and base through switched MIM branches. It meets the 10 dB step and S11 at GAIN low, but the driver then compresses first: output P1dB at GAIN low read 6.2 dBm at tt against about 9 dBm at GAIN high (schematic driver, commit aa272d8), and on the extracted cores the driver's own compression at the output P1dB drive is 0.66 to 0.73 dB at GAIN low against at most 0.41 dB at GAIN high.

## Cause
DRIVE must swing the same voltage in both modes to reach the output stage's P1dB, and the driver's current source (6.1 mA) sets how much current OUT can take on its positive swing. The OUT branch lowers the impedance on OUT by about half, so the same swing needs about twice the current. A shunt at the driver's input alone can't take 10 dB either: the fraction of the input power it leaves the driver is G / (G + Gshunt), so 10 dB needs Gshunt = 9 G, and with the board match fixed that leaves |S11| near 0.8.

## What did not work
- Shunts at RFIN, at the node between XCIN and XRS and at the base, in every combination of 50 to 400 ohm: a 10 dB step left S11 between -3 and -6 dB (ideal resistors on the extracted core of commit c36a0b8, tt, 27 C).
- A series resistor before XRS, bypassed in high gain by an sg13_hv NMOS, to make a matched pi attenuator with the two shunts: with a 140 ohm series resistor and 300 ohm and 190 ohm shunts the step was 11 dB with S11 of -10.5 dB. But the switch sits at the base's DC level, so its gate overdrive is only VCC less 0.85 V, and 40 um of sg13_hv has about 125 ohm there. In high gain it cost 0.9 dB of S21, and a 120 um switch cost 1.6 dB through its capacitance.

## Fix
The step keeps the OUT and base shunts and sizes them for the step's margin and S11 rather than for the least OUT loading: XRGO 21 ohm with a 60 um switch on OUT and XRGB 117 ohm with a 30 um switch on the base. On the extracted cores (`signoff sim signoff/tiara.toml sparam compression --at gain=0`, commit ee79ffd) the step is 9.27 to 10.71 dB, S11 at GAIN low at most -10.1 dB, and output P1dB at GAIN low 5.61 dBm (ss_cold) to 6.51 dBm (ff_hot), above its 5 dBm limit. The price is the driver's compression at GAIN low, which no row bounds.
