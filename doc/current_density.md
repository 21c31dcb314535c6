# Current density

Every wire, via array and resistor body of the drawn cores that carries DC is sized for its current at 105 C, the temperature at which the kit rates its wiring (11 years at a failure rate below 0.01%). The limits come from the SG13G2 process specification, section "Maximum Current Densities", and from the sections of the rppd and rhigh resistors:

| Layer or device | Limit |
|---|---|
| Metal1 | 1 mA/um, and 0.36 mA for a width of 0.36 um or less |
| Metal2 to Metal5 | 2 mA/um |
| TopMetal1 | 15 mA/um |
| TopMetal2 | 16 mA/um |
| Contact | 0.3 mA each |
| Via1 to Via4 | 0.4 mA each |
| TopVia1 | 1.4 mA each |
| TopVia2 | 10 mA each |
| rppd | 1.2 mA/um of width |
| rhigh | 0.6 mA/um of width |
| rsil | set by its contacts |

The kit's resistor PCells end each body in one bar contact across its width. A bar counts here as the square contacts (0.16 um at 0.18 um space) that fit in its length L, so it carries 0.3 mA x floor((L + 0.18 um) / 0.34 um). Layers that run in parallel add their capacities. The fixed npn13G2 cell is rated as a device, by the kit's largest collector current of 3.5 mA for each 0.07 x 0.9 um emitter.

The currents come from an operating point of the whole circuit with the board, at the code of the DC trim search, at ff_hot (fast devices, 3.6 V, 105 C), where the cores draw the most DC. The drawn cores are simulated from their extraction (capacitance only) and bias_dac and sense_comparator as schematics. The pa_driver figures come from `signoff sim bench/crossings.toml pa_driver_op --corner ff_hot` on commit 970208c (code 28).

## pa_driver

The collector current enters at the VCC pin, runs along the VCC bar into XMP1, through XRDMP to the collector spine, into the four HBT cells, and leaves through the degeneration (XRE and XRE2) to the VSS bar. The extraction renumbers the resistors and the PMOS fingers, so bench/pa_driver_op.sp reads the HBT's own currents and the DAC's PBIAS sink and takes the rest by KCL: the MIMs at OUT and at the base carry no DC, so XRB carries the base current and XRDMP the sum of the collector and base currents. At ff_hot and -40 C the collector current is 6.07 mA, so 105 C is the worst temperature. The fullest paths are the collector strip of each HBT cell (84%), the XRDMP contact bars (80%) and the XMP1 finger strips (73%).

| Path | Wire, via array or device | Current at ff_hot (mA) | Capacity (mA) |
|---|---|---|---|
| VCC pin to XMP1 | VCC bar, 5 um of Metal1, Metal2 and Metal3 | 6.22 | 25 |
| VCC bar down to Metal1 over XMP1 | 1360 Via1 and 1360 Via2 | 6.21 | 544 |
| XMP1 source strip (each of 24) | Metal1, 0.16 um | 0.26 | 0.36 |
| XMP1 drain strip (each of 24) | Metal1, 0.29 um | 0.26 | 0.36 |
| XMP1 drain strip to the drain bar (each of 24) | 5 Via1 | 0.26 | 2.0 |
| Drain bar, at its left end | 2.6 um of Metal2 and Metal3 | 6.21 | 10.4 |
| Riser to XRDMP | 4.96 um of Metal2 and Metal3 | 6.21 | 19.8 |
| Riser pad down to XRDMP | 114 Via1 | 6.21 | 45.6 |
| XRDMP contact bars (each end) | 8.86 um bar, 26 contacts | 6.21 | 7.8 |
| XRDMP body | rppd, 9 um wide | 6.21 | 10.8 |
| XRDMP up to TopMetal2 | 114 Via1 to Via4 at each level, 30 TopVia1, 4 TopVia2 | 6.21 | 42 |
| XRDMP to the spine | TopMetal2, 3 um | 6.21 | 48 |
| Collector spine | TopMetal2, 27 um | 6.21 | 432 |
| Spine down to the collector bar | 12 TopVia2, 87 TopVia1, 364 Via2, Via3 and Via4 at each level | 6.21 | 120 |
| Collector bar | Metal2, 25 um | 6.20 | 50 |
| Collector strip of each HBT cell | Metal1, 1.85 um | 1.55 | 1.85 |
| Collector strip up to the collector bar (each cell) | 8 Via1 | 1.55 | 3.2 |
| HBT (each of 4 cells) | npn13G2 fixed cell, one 0.07 x 0.9 um emitter | 1.55 | 3.5 |
| Emitter of each HBT cell to the emitter bar | 8 Via1 in the fixed cell | 1.55 | 3.2 |
| Emitter bar | Metal2, 25 um | 6.21 | 50 |
| Emitter bar down to XRE | 100 Via1, 24.2 um of Metal1 | 6.21 | 24.2 |
| XRE contact bars (each end) | 24.06 um bar, 71 contacts | 6.21 | 21.3 |
| XRE body | rppd, 24.2 um wide | 6.21 | 29.0 |
| XRE to XRE2 | Metal1, 24.2 um | 6.21 | 24.2 |
| XRE2 contact bars (each end) | 62.96 um bar, 185 contacts | 6.21 | 55.5 |
| XRE2 body | rhigh, 63.1 um wide | 6.21 | 37.9 |
| XRE2 to the VSS bar | Metal1, 63 um | 6.21 | 63 |
| VSS bar to the VSS pin | 8 um of Metal1 and Metal2 | 6.21 | 24 |
| XRB, OUT to base | rppd, 1 um wide, 0.86 um bars of 3 contacts | 0.0099 | 0.9 |
| Base line to the HBT cells | Metal1, 1.19 um | 0.0099 | 1.19 |
| XMP0 and the PBIAS line to the PBIAS pin | Metal1, 0.16 um and 0.32 um, then Metal4 | 0.010 | 0.36 |
