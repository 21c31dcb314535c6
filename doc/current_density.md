# Current density of the drawn cores

Every wire, via array and resistor of a drawn core that carries DC is sized to the kit's electromigration limits at 105 C, from the SG13G2 Process Specification (Rev. 1.2), section Maximum Current Densities:

| Layer or device | Limit at 105 C |
|---|---|
| Metal1 | 1 mA/um (0.36 mA for a width up to 0.36 um) |
| Metal2 to Metal5 | 2 mA/um |
| TopMetal1 | 15 mA/um |
| TopMetal2 | 16 mA/um |
| Contact | 0.3 mA each |
| Via1 to Via4 | 0.4 mA each |
| TopVia1 | 1.4 mA each |
| TopVia2 | 10 mA each |
| rppd | 1.2 mA/um of width |
| rhigh | 0.6 mA/um of width |
| rsil | its contacts (0.3 mA each) |

A contact bar, as the kit's resistor PCells and its fixed npn13G2 cell draw them, is counted as the contacts of minimum size and space (0.16 um at a 0.34 um pitch) that fit in its length. A metal's capacity is its limit times the width across the current. The currents are those of the extracted cores at ff_hot (fast transistors and passives, 3.6 V, 105 C) at the calibrated code, where they are highest. The layout scripts carry the current and width of each high-current wire in a comment beside it.

## pa_driver

The collector current enters at the VCC pin, runs along the VCC bar into XMP1, through XRDMP to the collector spine, into the four HBT cells, and leaves through the degeneration XRE to the VSS bar. The currents come from `signoff sim bench/crossings.toml pa_driver_op --corner ff_hot` on commit 699806c, with both cores extracted (capacitance only), where the trim search ends at code 31 and the collector draws 6.20 mA. The extraction renumbers the resistors and the PMOS fingers, so bench/pa_driver_op.sp reads the HBT's own currents and the DAC's PBIAS sink and takes the rest by KCL: the MIMs at OUT and at the base carry no DC, so XRB carries the base current and XRDMP the sum of the collector and base currents. At ff_hot and -40 C the collector current is 6.07 mA, so 105 C is the worst temperature. The fullest paths are the collector strip of each HBT cell (84%), the XRDMP contact bars (80%) and the XMP1 finger strips (73%).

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
| XRE to the VSS bar | Metal1, 24.2 um | 6.21 | 24.2 |
| VSS bar to the VSS pin | 8 um of Metal1 and Metal2 | 6.21 | 24 |
| XRB, OUT to base | rppd, 1 um wide, 0.86 um bars of 3 contacts | 0.0099 | 0.9 |
| Base line to the HBT cells | Metal1, 1.19 um | 0.0099 | 1.19 |
| XMP0 and the PBIAS line to the PBIAS pin | Metal1, 0.16 um and 0.32 um, then Metal4 | 0.010 | 0.36 |

### Low-gain step

Both switched branches hang on MIMs, so they carry no DC, and the level shifter draws current only while GAIN switches. The rows below give peak currents, which are estimates from the schematic, not from the extracted core. They come from AC and transient runs of spice/pa_driver.spice of commit 7bb4924 at tt, ss_cold and ff_hot, in the circuit of bench/pa_driver_gain.sp with GAIN low and zero-volt probes in series with XRGO, XRGB, the gsw driver and the shifter's VCC sources. That probe deck is not in the repository. Each branch current is scaled to 0.35 V peak at DRIVE, the swing at the output P1dB drive, and the largest corner (ss_cold) is given. The gate line and supply peaks are those of a GAIN edge with 1 ns rise and fall.

The OUT branch's wires and via arrays outside the switch are sized for 10 mA peak, the bound from 0.35 V into about 35 ohm. Its estimate is 5.9 mA, because the branch's impedance at 2.4 GHz is about 60 ohm. The switch strips and XRGO's contact bars hold the estimate but not that bound. The strips of XMGO and XMGB are stacked to Metal3 and no higher, because their capacitance is on OUT and the base in high gain. In `signoff run signoff/pa_driver.toml` of this layout, gosw took 17 fF with the strips on Metal2 alone, 24 fF stacked to Metal3 and 38 fF stacked to Metal5, and driver_gain_step at ss_cold read 8.78 dB, 8.74 dB and 8.66 dB.

| Path | Wire, via array or device | Peak current, estimate (mA) | Capacity (mA) |
|---|---|---|---|
| OUT bar to the top plate of XCGO | TopMetal2, 20 um, 36 TopVia2 | 5.9 | 320 |
| Bottom plate of XCGO to XRGO (gout) | Metal5, 8 um, then 9.96 um | 5.9 | 16 |
| gout down to XRGO | 84 Via1 to Via4 at each level | 5.9 | 33.6 |
| XRGO contact bars (each end) | 9.86 um bar, 29 contacts | 5.9 | 8.7 |
| XRGO body | rppd, 10 um wide | 5.9 | 12 |
| XRGO to the drain block of XMGO (gosw) | 84 Via1 | 5.9 | 33.6 |
| Drain block of XMGO | Metal2 and Metal3, 7 um | 5.9 | 28 |
| XMGO inner strip (each of 7) | 0.29 um of Metal1, Metal2 and Metal3, 15 Via1 and 15 Via2 | 1.48 | 1.52 |
| Source block of XMGO to the VSS bar | Metal2, 15 um | 5.9 | 30 |
| VSS bar to the VSS pin | 8 um of Metal1 and Metal2 | 5.9 with the 6.2 of DC | 24 |
| XRKO, gosw to VSS | rhigh, 0.5 um wide | 0.02 | 0.3 |
| Base to the top plate of XCGB | 24 TopVia1, 6 TopVia2 at each end, TopMetal2 6 um | 2.9 | 33.6 |
| Bottom plate of XCGB to XRGB (gbase) | Metal5, 8 um, 32 Via1 to Via4 at each level | 2.9 | 12.8 |
| XRGB contact bars (each end) | 3.86 um bar, 11 contacts | 3.4 | 3.3 |
| XRGB body | rppd, 4 um wide | 3.4 | 4.8 |
| XRGB to XMGB (gbsw) | 32 Via1, Metal2 3.96 um, then Metal2 and Metal3 2 um | 3.4 | 8 |
| XMGB inner strip (each of 3) | 0.29 um of Metal1, Metal2 and Metal3, 15 Via1 and 15 Via2 | 1.47 | 1.52 |
| XMGB sources onto the VSS strap | 32 Via2 | 2.9 | 12.8 |
| VSS strap to the left edge | Metal1 and Metal2, 2 um each | 2.9 | 6 |
| Left edge down to the VSS bar | Metal2, 4 um | 2.9 | 8 |
| XRKB, gbsw to VSS | rhigh, 0.5 um wide | 0.02 | 0.3 |
| Gate driver to XRGD (gdrive) | drain strips of XMGDP and XMGDN, Metal1 0.29 um, Metal3 track 0.4 um, Metal4 1 um | 0.033 | 0.36 |
| XRGD, gdrive to gsw | rhigh, 0.5 um wide | 0.033 | 0.3 |
| gsw line | Metal2 stubs 0.2 um with one Via2, Metal3 track 0.4 um, Metal4 1 um | 0.033 | 0.4 |
| Level shifter from VCC | PMOS source strips, Metal1 0.16 um | 0.31 | 0.36 |
| Input inverter from VDD_LOGIC | source strip of XMGIP, Metal1 0.16 um, 2 Via1 | 0.06 | 0.36 |

The switch gates are driven through XRGD (100 kohm), so a GAIN edge draws at most VCC / 100 kohm (0.033 mA at 3.3 V) on the gate line. XRGB was shortened from 2.4 to 1.8 um after these runs, which raises its branch current by the ratio of the branch resistances (about 266 to 227 ohm), so its rows are scaled from 2.9 to 3.4 mA. That peak is above the DC rating of XRGB's contact bars (3.3 mA), but the branch carries RF only, with no DC, and its RMS value (2.4 mA) is within the rating. The fullest rows by peak are XRGB's contact bars (103%), the switch strips (97%) and the level shifter's PMOS source strips (86%).

## pa_output

The currents come from `signoff sim bench/crossings.toml pa_output_op --corner ff_hot` on commit 699806c, with pa_output and pa_driver extracted (capacitance only) and bias_dac and sense_comparator as schematics. The trim search ends at code 31, Iq is 9.96 mA and the eight collector currents are equal (1.224 mA). Each unit row holds for every one of the eight units, and a cell is one of the two npn13G2 cells of a unit.

| Path | Wire, via array or device | Current at ff_hot (mA) | Capacity (mA) |
|---|---|---|---|
| Common-emitter collector, each cell | collector contact bar of the npn13G2 cell, 1.65 um (5 contacts) | 0.61 | 1.5 |
| Common-emitter collector, each cell | 3 Via1 on the collector strip | 0.61 | 1.2 |
| Common-emitter collector to cascode emitter, each cell | Metal2, 1.85 um | 0.61 | 3.7 |
| Common-emitter emitter, each cell | 8 Via1 of the npn13G2 cell | 0.61 | 3.2 |
| Emitters of a unit joined | Metal2 bar, 1.56 um | 0.61 | 3.1 |
| Emitter to emitter resistor, each unit | Metal2, 2 um | 1.23 | 4.0 |
| Emitter to emitter resistor, each unit | 8 Via1 | 1.23 | 3.2 |
| Emitter resistor XRE, each unit | rppd 8 um wide | 1.23 | 9.6 |
| Emitter resistor XRE contacts, each unit | contact bar 7.86 um (23 contacts) at each end | 1.23 | 6.9 |
| Emitter resistor up to the emitter strap, each unit | Metal1, 1.96 um | 1.23 | 1.96 |
| Emitter resistor to the ground tree, each unit | Metal1, 7.96 um | 1.23 | 7.96 |
| Cascode collector, each cell | collector contact bar of the npn13G2 cell, 1.65 um (5 contacts) | 0.62 | 1.5 |
| Cascode collector, each cell | 3 Via1 on the collector strip | 0.62 | 1.2 |
| Cascode collector, each cell | 20 Via2, 20 Via3, 20 Via4 | 0.62 | 8.0 |
| Cascode collector, each cell | 2 TopVia1 | 0.62 | 2.8 |
| Cascode collector, each cell | 1 TopVia2 | 0.62 | 10 |
| OUT bar | TopMetal1, 2.4 um | 9.96 | 36 |
| OUT bar to the OUT pin | TopMetal2, 6 um | 9.96 | 96 |
| Cascode bases (outward, avalanche) | VCASC line, Metal1, 1.19 um | 0.16 | 1.19 |
| Ground tree, pair of units, each half | Metal1 10 um and Metal2 10 um | 1.23 | 30 |
| Ground tree, pair to pair of pairs | 168 Via2 | 2.45 | 67 |
| Ground tree, pair of pairs, each half | Metal3 10 um and Metal4 20 um | 2.45 | 60 |
| Ground tree, pair of pairs to the top level | 168 Via4, 44 TopVia1 | 4.91 | 62 |
| Ground tree, top level, each half | TopMetal1, 20 um | 4.91 | 300 |
| Ground tree root | 10 TopVia2 | 9.81 | 100 |
| Trunk, root to the VSS pin | TopMetal2, 20 um | 9.81 | 320 |
| VSS pin | TopMetal2, 10 um | 13.25 | 160 |
| VSS pin, from the pull-down and divider | Metal1, 10 um, then 441 Via1 to Via4, 121 TopVia1, 25 TopVia2 | 3.44 | 10 |
| Follower collector, each of 4 cells | collector contact bar of the npn13G2 cell, 1.65 um (5 contacts) | 0.75 | 1.5 |
| Follower collector, each of 4 cells | 3 Via1, then Metal2 1.85 um | 0.75 | 1.2 |
| Follower collector bar | Metal2 and Metal3, 3 um each, 312 Via2 | 3.28 | 12 |
| Follower collector to the VCC bar | Metal2 and Metal3, 2.8 um each, 330 Via2 | 3.28 | 11.3 |
| VCC bar to the VCC pin | Metal3, 4 um | 3.28 | 8.0 |
| Follower emitter, each of 4 cells | 8 Via1 of the npn13G2 cell | 0.75 | 3.2 |
| Follower emitter bar | Metal2, 3.77 um | 3.00 | 7.5 |
| Follower emitter to the VCASC plate | 120 Via2, 120 Via3, 120 Via4 | 3.00 | 48 |
| VCASC plate to the pull-down | Metal5, 7.5 um | 3.16 | 15 |
| Pull-down top | 30 Via1, 30 Via2, 30 Via3, 30 Via4 | 3.16 | 12 |
| Pull-down XRPD | rppd 5 um wide | 3.16 | 6.0 |
| Pull-down XRPD contacts | contact bar 4.86 um (14 contacts) at each end | 3.16 | 4.2 |
| Pull-down to the VSS pin | Metal1, 4.96 um | 3.16 | 4.96 |
| Divider top resistor XRD1 (divider and follower base) | rppd 1 um wide | 0.28 | 1.2 |
| Divider top resistor to VCC | Metal1 0.87 um, 4 Via1, then Metal3 1 um | 0.28 | 0.87 |
| Divider diodes XQD1, XQD2 | collector contact bar of the npn13G2 cell, 1.65 um (5 contacts) | 0.27 | 1.5 |
| Divider upper diode XQD1 emitter to XRD2 | 2 Via1 | 0.27 | 0.8 |
| Divider lower resistor XRD2 | rppd 1 um wide | 0.27 | 1.2 |
| Divider wiring | Metal1, at least 0.96 um | 0.27 | 0.96 |
| Divider return, XQD2 emitter to the bias ground | Metal2, 1.85 um | 0.27 | 3.7 |
| Bias ground bar to the VSS pin | Metal1 and Metal2, 8 um each | 0.27 | 24 |
| VBIAS bus | Metal3, 1.5 um | 0.012 | 3.0 |
| Ballast resistor XRB, each unit | rppd 1 um wide | 0.0015 | 1.2 |

Every row is within its capacity. The closest are the pull-down's contact bars (75%), the pull-down's Metal1 to the pin (64%) and each emitter resistor's Metal1 up to its emitter strap (63%). The bias currents do not enter the ground tree: the pull-down lands on the VSS pin, and the divider returns along its own bar to the right of the pin.
