# Tiara-bias datasheet

Tiara-bias is a 2.4 GHz power-amplifier driver for a low-power radio transceiver on IHP SG13G2. It delivers at least 5 dBm at 1 dB compression into 50 ohm through lumped low-pass matches, from a 3.0 to 3.6 V supply and from -40 to 105 C. A common-emitter npn13G2 driver with RC shunt feedback drives a cascoded output stage of eight emitter-degenerated cells. At power-up a 6-bit successive-approximation search trims the output stage's quiescent current (Iq) to IREF x Rref / Rsense, which is 10 mA with the 100 uA reference, and then holds the code until the next reset.

Every on-chip ground leaves through the one VSS pin. Every figure below was taken with 0.3 nH between that pin and the board ground, and with the board of bench/board.spice.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| RFIN | input | RF | driver input, behind the board's low-pass match |
| RFOUT | output | RF | cascode collectors, to the choke and the board's low-pass match |
| VCC | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | the one ground of the IP, RF return included |
| VCCPA | output | VCC less about 120 mV | supply of the collector choke through the on-chip Rsense (12 ohm) |
| VDD_LOGIC | supply | 1.08 to 1.32 V | calibration logic, DAC switches and comparator output |
| IBIAS | input | 10 uA into the pin | reference of the DAC and of the driver current |
| IREF | input | 100 uA out of the pin | calibration reference |
| CLK | input | VDD_LOGIC | calibration clock, 2 MHz |
| RST_N | input | VDD_LOGIC | reset, active low |
| DONE | output | VDD_LOGIC | high once the search has ended and the code is held |
| FAULT | output | VDD_LOGIC | high with DONE when the search ended at code 0 or 63 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VCC | 3.0 | 3.3 | 3.6 | V |
| VDD_LOGIC | 1.08 | 1.2 | 1.32 | V |
| Junction temperature range of the simulations | -40 | 27 | 105 | C |
| IBIAS, into the pin | | 10 | | uA |
| IREF, out of the pin | | 100 | | uA |
| CLK frequency | | 2 | | MHz |
| Capacitance on VCCPA | | | 1 | nF |
| Ground-return inductance of VSS | | 0.3 | | nH |

IBIAS sets the DAC's unit current and the driver current, and the calibration takes out its error: with IBIAS 20% low or high the search still ended within 0.1% of its target at tt. The pin settles at 1.84 to 2.19 V over the crossings, so the source needs that compliance. Both figures are from `make crossings` on commit 728fc33 (doc/crossings.md), with the RF cores extracted. IREF sets the target, which moves with it: Iq = IREF x Rref / Rsense, and Rref and Rsense are ten units of one rsil geometry (in series and in parallel), so their ratio of 100 holds at every corner.

At most 1 nF may be placed on VCCPA. The comparator reads the drop across Rsense, and the drop must settle within 0.5% of its final value 200 ns after a code step, before the next decision. With 1 nF and the 12 ohm Rsense the time constant is 12 ns, and the settling row reads at most 0.17% at the sign-off corners (the CI run of 9e47641 under Results, RF cores extracted).

## Start-up and calibration

Hold RST_N low while the supplies come up, and release it on a falling CLK edge once they are within range. In every bench the supplies ramp from zero in 0.5 us and RST_N is released at 1.25 us. The self-biased blocks (the driver's current source, the cascode bias, the DAC's mirror and follower loop) settle within 1.02 us of the start of the ramp at every crossing, and a 50 ns supply ramp calibrates as well as a 0.5 us one (startup and calibration_ramp_fast benches of `make crossings` on commit 728fc33, RF cores extracted). A release 0.75 us after the supplies have reached their range is therefore enough.

The search starts at code 32 on the first rising CLK edge after RST_N rises, and decides one bit on each later rising edge. The comparator strobes while CLK is low and its SR latch holds each decision from the falling edge until the next one, so cal_sar reads a settled decision at the rising edge. A half-step cell of the DAC is off while the search runs and on once it ends, which centres the result on the target. DONE rises on the 7th rising edge, 3.25 us after the release at 2 MHz, and the code is held until RST_N falls again. FAULT rises with DONE when the search ended at code 0 or 63, which means that the target was out of the DAC's range (for example with IREF open).

Iq is not trimmed again after DONE. With the code held, Iq drifts by about 0.046% per kelvin (from 3.43% below to 3.23% above its target from -40 to 105 C after a calibration at 27 C, drift bench at tt of `make crossings` on commit 728fc33, RF cores extracted).

## Typical performance

These figures come from the clean-clone CI run of commit 9e47641 described under Results, at tt (3.3 V, 27 C, VDD_LOGIC 1.2 V), with pa_driver and pa_output simulated from their extraction and bias_dac and sense_comparator as schematics.

| Parameter | Typical | Worst over the corners | Limit |
|---|---|---|---|
| S21 at 2.4 GHz | 19.36 dB | 16.12 dB (ss_cold, 105 C) | at least 15 dB |
| S11 at 2.4 GHz | -18.2 dB | -10.9 dB (ff_hot, -40 C) | at most -8 dB |
| Output P1dB into 50 ohm | 8.92 dBm | 7.39 dBm (ss_cold, 105 C) | at least 5 dBm |
| Supply power at P1dB drive | 69.5 mW | | at most 80 mW at tt |
| HD2 at 3 dB below P1dB | -30.8 dBc | | stretch target -35 dBc, missed |
| Gain once calibrated | 19.35 dB | 16.56 dB (ss_cold) | at least 15 dB |
| Iq after calibration | 0.07% below 10 mA | 1.17% below (mismatch sample 5) | within 6% |
| Search length | 7 cycles | 7 cycles | at most 8 |

![S21, S11 and mu against frequency](datasheet_sparam.png)

S21, S11 and mu against frequency at 27 C and the three corners, at the calibrated code. mu is least at 10 GHz, where the board's low-pass matches make the two-port nearly lossless, and reads about 1.008 there at every corner.

![Output power and gain against drive](datasheet_compression.png)

Output power and gain against the available input power at the three corners, from the stepped-drive compression bench, with P1dB marked.

![Iq against code](datasheet_iq_code.png)

Iq against the DAC code at IBIAS = 10 uA, from the model bench's block run of bias_dac with pa_output at each corner. The dashed line is the 10 mA target, and the model bench's trim search ended at code 32 (tt), 35 (ss_cold) and 28 (ff_hot).

![Calibration at tt](datasheet_calibration.png)

The calibration at tt: the supplies ramp in 0.5 us, RST_N is released at 1.25 us, the search runs from 1.5 us and DONE rises at 4.5 us. Iq is read 0.25 us later and the -25 dBm tone then runs for 20 periods.

## Results

The table below was generated by tools/results_table.py from the table that `signoff run` left in one whole `.ci/run` on a clean clone of commit 9e47641, with an empty HOME and nothing else running. The run took 20.2 minutes on 8 cores (the tiara spec check 1041 s and its faults check 153 s). Every configuration ended in `SIGNOFF PASS`: tiara (33 of 33 rows met, 3 of 3 planted faults caught), pa_driver and pa_output (zero DRC errors, an LVS match and their own rows). The From column says what each figure comes from. "RF cores extracted" means that pa_driver and pa_output were simulated from their extraction (capacitance only) and bias_dac and sense_comparator as schematics with estimated wire loads. signoff's own table calls such a run "on the schematic" while any block is one. The worst figure is taken over tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow transistors and passives) and ff_hot (3.6 V, 105 C, fast transistors and passives), over -40, 27 and 105 C where a row names temperatures, at 3.6 V where it names vdd, and over 20 fixed-seed mismatch samples at tt where it names samples.

| Row | Limit | Worst figure | Unit | Where | Range | Status | From |
|---|---|---|---|---|---|---|---|
| s21 | at least 15 | 16.124 | dB | ss_cold temp=105 | 16.124 to 21.927 | met | transistors, RF cores extracted |
| s11 | at most -8 | -10.887 | dB | ff_hot temp=-40 | -22.808 to -10.887 | met | transistors, RF cores extracted |
| mu | at least 1 | 1.0077 |  | ff_hot temp=-40 | 1.0077 to 1.0088 | met | transistors, RF cores extracted |
| p1db | at least 5 | 8.6131 | dBm | ss_cold | 8.6131 to 9.3854 | met | transistors, RF cores extracted |
| vce_driver | at most 1.5 | 1.4248 | V | ss_cold vdd=3.6 | 1.1968 to 1.4248 | met | transistors, RF cores extracted |
| vce_output | at most 1.5 | 1.3313 | V | ff_hot vdd=3.6 | 1.1511 to 1.3313 | met | transistors, RF cores extracted |
| vcb_cascode | at most 3.5 | 2.8889 | V | ss_cold vdd=3.6 | 2.8519 to 2.8889 | met | transistors, RF cores extracted |
| power | at most 80 | 69.47 | mW | tt | 69.47 | met | transistors, RF cores extracted |
| hd2 | at most -35 | -30.798 | dBc | tt | -30.798 | missed (stretch) | transistors, RF cores extracted |
| startup | at least 1 | 1 |  | tt | 1 | met | transistors, RF cores extracted |
| search_cycles | at most 8 | 7 | cycles | tt | 7 | met | transistors, RF cores extracted |
| iq_error | at least -6, at most 6 | -0.52944 | % | ss_cold | -0.52944 to -0.06971 | met | transistors, RF cores extracted |
| iq_error_mismatch | at least -6, at most 6 | -1.1712 | % | tt sample 5 | -1.1712 to 0.9664 | met | transistors, RF cores extracted |
| search_cycles_mismatch | at most 8 | 7 | cycles | tt sample 1 | 7 | met | transistors, RF cores extracted |
| iq_error_before | no limit | -0.0599 | % | tt | -4.455 to 5.4135 | measured (stretch) | transistors, RF cores extracted |
| iq_error_before_mismatch | no limit | 1.2095 | % | tt sample 1 | -5.7614 to 6.0355 | measured (stretch) | transistors, RF cores extracted |
| function_typical | at least 15 | 19.348 | dB | tt | 19.348 | met | transistors, RF cores extracted |
| function | at least 15 | 16.559 | dB | ss_cold | 16.559 to 21.441 | met | transistors, RF cores extracted |
| model_p1db | at least -1, at most 1 | -0.3306 | dB | ff_hot | -0.3306 to -0.2624 | met | model against transistors, RF cores extracted |
| logic_bench | at most 0 | 0 |  | tt | 0 | met | RTL in Icarus, with the model as plant |
| logic_reset | at most 0 | 0 |  | tt | 0 | met | RTL in Icarus |
| logic_setup_slow | at least 0 | 17.979 | ns | tt | 17.979 | met | routed layout, OpenRCX parasitics |
| logic_hold_slow | at least 0 | 0.4037 | ns | tt | 0.4037 | met | routed layout, OpenRCX parasitics |
| logic_setup_fast | at least 0 | 19.044 | ns | tt | 19.044 | met | routed layout, OpenRCX parasitics |
| logic_hold_fast | at least 0 | 0.1405 | ns | tt | 0.1405 | met | routed layout, OpenRCX parasitics |
| logic_route | at most 0 | 0 |  | tt | 0 | met | routed layout, OpenRCX parasitics |
| ground_loop | at most 1 | 0.49594 |  | ff_hot temp=105 | 0.30556 to 0.49594 | met | transistors, RF cores extracted |
| ground_loop_crossing | at most 0.5 | 0.2885 |  | ff_hot temp=27 | 0.1103 to 0.2885 | met | transistors, RF cores extracted |
| kick_decay | at most 1 | 1.5592e-06 |  | ss_cold | 1.0282e-06 to 1.5592e-06 | met | transistors, RF cores extracted |
| iref_open_fault | at least 1 | 1 |  | tt | 1 | met | transistors, RF cores extracted |
| comparator_offset_sigma | at most 0.7 | 0.4845 | mV | tt, sigma of 20 samples | 0.4845 | met | transistors, RF cores extracted |
| driver_compression | at most 0.5 | 0.4746 | dB | ff_hot | 0.2809 to 0.4746 | met | transistors, RF cores extracted |
| p1db_slow_hot | at least 5 | 7.3915 | dBm | ss_cold temp=105 | 7.3915 | met | transistors, RF cores extracted |
| driver_compression_slow_hot | at most 0.5 | 0.4591 | dB | ss_cold temp=105 | 0.4591 | met | transistors, RF cores extracted |
| iq_settling | at most 0.5 | 0.17046 | % | ff_hot | 0.10008 to 0.17046 | met | transistors, RF cores extracted |
| comparator_hold | at most 0 | 0 |  | tt | 0 | met | transistors, RF cores extracted |

| Configuration | Row | Figures over tt, ss_cold and ff_hot | Limit |
|---|---|---|---|
| signoff/pa_driver.toml | driver_gain, DRIVE over the source EMF at 2.4 GHz | 0.708 (ss_cold) to 1.433 V/V | 0.6 to 1.75 V/V |
| signoff/pa_output.toml | output_gm, load current over IN voltage at 2.4 GHz | 54.1 (ff_hot) to 61.8 mS | 45 to 75 mS |

The second harmonic misses its stretch target by 4.2 dB (-30.8 dBc at tt). The stretch row gates nothing.

### Model against transistors

The model's P1dB sits 0.26 to 0.33 dB below the transistors' at the three corners, inside the 1 dB of the model_p1db row. The model bench prints each stage's compression at the P1dB drive:

| Corner | Model P1dB | Transistor P1dB | Driver compression, model / transistors | Output-stage compression, model / transistors |
|---|---|---|---|---|
| tt | 8.71 dBm | 8.97 dBm | 0.31 / 0.36 dB | 0.70 / 0.64 dB |
| ss_cold | 8.36 dBm | 8.64 dBm | 0.25 / 0.28 dB | 0.76 / 0.72 dB |
| ff_hot | 9.08 dBm | 9.41 dBm | 0.41 / 0.48 dB | 0.60 / 0.52 dB |

The transistor P1dB of the model bench comes from its own short run of the whole circuit, which holds only the steps around the model's P1dB, so it differs slightly from the compression bench's p1db figure. doc/model.md records the model's AM-AM curve and its calibration over IBIAS from 8 to 12 uA and over temperature.

### Crossings and mismatch

The seven crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, fast and cold at 3.6 V, slow and hot at 3.0 V, and slow transistors against fast passives and the reverse) are recorded in doc/crossings.md, from `make crossings` on commit 728fc33 (RF cores extracted). All 70 runs finished and every row's limit held there. The thinnest figures are S21 16.12 dB and gain 16.10 dB (ss_hot_lv), OP1dB 7.39 dBm (ss_hot_lv), the driver's Vce peak 1.425 V (ss_cold_hv) and the settling error 0.217% (ss_hot_lv).

The calibration over 200 fixed-seed mismatch samples at tt (`make mismatch` on commit 728fc33, RF cores extracted, doc/mismatch.md) ended with Iq from 1.17% below to 1.24% above its target (mean +0.03%, sigma 0.51%), in 7 cycles in every sample. The comparator's input offset sigma over 20 samples is 0.48, 0.44 and 0.61 mV at tt, ss_cold and ff_hot (limit 0.7 mV).

The calibration bench caps its step at 0.5 ns. Its tone gain at tt (19.348 dB) is 0.022 dB below that of a 1 ps run at the same code (doc/gain_1ps_check.md, `make gain-1ps-check` on commit 7e87314).

### Calibration logic

cal_sar met its self-checking testbench (228 searches against the model's plant, 0 failures) and the reset test (0 unknown output bits) in Icarus, and went through the stock OpenROAD flow for ihp-sg13g2 with no routing violation. With a 5% derate the worst setup slack is 17.98 ns at the slow corner (1.08 V, 125 C) and 19.04 ns at the fast one (1.32 V, -40 C), and the worst hold slack 0.40 and 0.14 ns.

## Ground return and load

The specification's board has 0.3 nH of ground return. The IP stays stable with more: mu is at least 1 from 0.1 to 10 GHz at the calibrated code and code 63, the ground-loop return ratio stays below 1 and a current kick into VSS decays, up to 0.45 nH at ff_hot and -40 C, 0.5 nH at ff_hot and 27 C, 0.55 nH at ff_hot and 105 C, and the whole sweep of 0.6 nH at tt and ss_cold at every temperature. Keep the ground return of the board at or below 0.45 nH. These figures come from `make ground-margin` on commit 19d5dd7 (doc/ground_margin.md, RF cores extracted), and the rows mu_ground_margin and ground_loop_margin hold 0.45 nH in every CI run. S21 runs from 16.64 to 20.06 dB over the corners and temperatures with 0.3 nH, and from 17.42 to 21.50 dB with 0.45 nH.

The load at the board port may move away from 50 ohm. At 3.6 V and each corner's matched-load P1dB drive, the cascode's Vcb stays within its 3.5 V budget into a 3:1 mismatch at 16.7 ohm (3.18 V), 150 ohm (2.83 V) and 30 - j40 ohm (2.07 V), but reaches 4.34 V at the inductive phase (30 + j40 ohm). At that phase it holds 3.5 V up to a VSWR of 1.5:1 (3.50 V at ff_hot), so keep the load within 1.5:1 of 50 ohm at inductive phases, or limit the drive when the antenna may detune further. Every CE Vce stays at or below 1.45 V at every load. These figures come from `make load-mismatch` on commit 006b0a9 (doc/load_mismatch.md, RF cores extracted, Gear integration); doc/notes/load_mismatch_clamp.md records the clamps that were tried.

## Drawn cores

![pa_driver](pa_driver.png)

pa_driver, drawn by layout/pa_driver.py: the npn13G2 driver in the middle, its rppd degeneration straight to the VSS bar, the feedback network beside the collector, the input MIM at RFIN and the PMOS current source under the VCC bar, with both rows of its well taps wired to VCC and substrate taps beside the HBT.

![pa_output](pa_output.png)

pa_output, drawn by layout/pa_output.py: eight identical cells (common-emitter HBT, emitter and ballast resistors, coupling MIM and cascode) stepped in one orientation, the emitter resistors on a balanced ground tree whose trunk reaches the VSS pin beside the bias block, the bias currents on a return of their own, substrate taps along both HBT rows, and the cascode collectors on a top-metal bar to RFOUT.

Both cores carry the kit's fill blockages (NoMetFiller, and Activ and GatPoly no-fill kept off the devices), so the chip's fill adds no capacitance that the extraction did not see. Every path that carries DC is sized for its current at ff_hot and 105 C (doc/current_density.md). With a resistive extraction of pa_output the eight collector currents at ff_hot agree within 0.048% (doc/notes/output_ground_return.md). These rules are not checked by the sign-off, which runs DRC, LVS and a capacitance extraction.

## Limitations

- The noise of the amplifier was not simulated.
- The gate, drain and source voltages of the sg13_hv devices were not checked against the kit's safe operating area. During the supply ramp the IBIAS pin peaks at 4.87 V (ss_cold_hv, startup bench of `make crossings` on commit 728fc33), and the DAC's input device then sees 3.98 V from drain to source for less than the ramp time (the same deck at ss_cold_hv, run once by hand with its node voltages saved). Both are from the RF cores extracted and bias_dac as a schematic.
- Iq is trimmed once, at reset, and drifts by about 0.046% per kelvin afterwards (drift bench, above).
- bias_dac and sense_comparator are not drawn. Their figures come from their schematics with estimated wire loads.
- The gain exceeds the plan's 20 dB ceiling at the fast corner (21.9 dB at ff_hot and -40 C in the CI run of 9e47641). The ground-loop rows that the ceiling protects hold there (0.496 against 1 and 0.289 against 0.5).
