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
| RST_N | input | VDD_LOGIC | reset, active low, asserted and released at any instant |
| GAIN | input | VDD_LOGIC | gain step: high gain (every figure in this datasheet unless Gain modes says otherwise), low for 10 dB less |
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

IBIAS sets the DAC's unit current and the driver current, and the calibration takes out its error: with IBIAS 20% low or high the search still ended within 0.1% of its target at tt. The pin settles at 1.84 to 2.19 V over the crossings, so the source needs that compliance. Both figures are from `make crossings` on commit 728fc33, before the gain-setting resistors moved to rppd and not run again since (doc/crossings.md), with the RF cores extracted. IREF sets the target, which moves with it: Iq = IREF x Rref / Rsense, and Rref and Rsense are ten units of one rsil geometry (in series and in parallel), so their ratio of 100 holds at every corner.

At most 1 nF may be placed on VCCPA. The comparator reads the drop across Rsense, and the drop must settle within 0.5% of its final value 200 ns after a code step, before the next decision. With 1 nF and the 12 ohm Rsense the time constant is 12 ns, and the settling row reads at most 0.15% at the sign-off corners (the CI run of f9211b6 under Results, RF cores extracted).

## Start-up and calibration

Hold RST_N low while the supplies come up, and release it once they are within range. RST_N may be released at any instant, with no relation to CLK, because the logic synchronises its release. The code stays at 32 with the DAC's half-step cell on until the search starts, and the comparator takes its first decision at least 0.75 us after the release (below). The self-biased blocks (the driver's current source, the cascode bias, the DAC's mirror and follower loop) settle within 1.02 us of the start of a 0.5 us supply ramp at every crossing, and a 50 ns supply ramp calibrates as well as a 0.5 us one (startup and calibration_ramp_fast benches of `make crossings` on commit 728fc33, before the gain-setting resistors moved to rppd and not run again since, RF cores extracted). A release at the end of a 0.5 us ramp therefore leaves the blocks settled before the first decision. In every bench the supplies ramp from zero in 0.5 us and RST_N is released at 0.8 us.

RST_N clears the logic at once. Its release passes through two flip-flops clocked by CLK, and the second one raises EN on the 2nd rising CLK edge after the release, with code 32 under trial. The comparator strobes while CLK is low and EN is high, and its SR latch holds each decision from the falling edge until the next one, so the logic reads a settled decision at the next rising edge. Each rising edge from the 3rd to the 8th decides one bit, from bit 5 down to bit 0. DONE rises on the 8th rising edge after the release, 3.5 to 4.0 us after it at 2 MHz, and the code is held until RST_N falls again. A release within the recovery or removal time of the first flip-flop (0.33 and 0.22 ns in the kit's slow Liberty) may be taken by the rising edge that it straddles or by the next one, so DONE then rises on the 8th edge counted from either. A half-step cell of the DAC is off while EN is high and on once the search ends, which centres the result on the target. Should the logic ever hold EN high with no bit under trial, for example after an upset, it restarts the search at code 32 on the next rising edge.

FAULT rises with DONE whenever the search ends at code 0 or 63. It marks a target outside the DAC's range (for example with IREF open or CMP stuck), but also a target that lies less than one step above the current at code 0. The search ends at code 0 whenever the target is below the current at code 1, so in that case FAULT is high although Iq is within one step of its target. Likewise every target above the current at code 63 ends there with FAULT.

GAIN is synchronised by two flip-flops clocked by CLK and reaches the amplifier only while no search runs. Reset sets the high gain, and a search never sees a gain step: a level on GAIN is taken on a rising CLK edge only once DONE is high, that is, from the 9th rising edge after the release on. After DONE, a change of GAIN reaches the amplifier on the 3rd rising CLK edge after it (or on the 4th for a change within the setup time of an edge).

Iq is not trimmed again after DONE, so it moves with temperature and with VCC until the next reset.

## Gain modes

GAIN selects one of two gains. At GAIN high the IP has the gain of every other figure in this datasheet. At GAIN low two MIM-coupled shunts in the driver are switched in, one on the driver's collector (OUT) and one on its base, and S21 falls by about 10 dB. The DC operating point is the same in both modes: the shunts carry no DC, their switch drains are held at VSS while open, and Iq, the driver's current and DRIVE's DC level do not move. The switch gates move over some 60 ns, so a GAIN edge pushes no charge step into the output stage's bias.

| GAIN | S21 at 2.4 GHz | S11 at 2.4 GHz | Output P1dB | Iq |
|---|---|---|---|---|
| high | 18.27 dB (16.11 to 19.77 dB) | -13.9 dB (at most -11.9 dB) | 8.51 dBm (at least 8.30 dBm) | calibrated |
| low | 7.98 dB (6.41 to 9.11 dB) | -12.6 dB (at most -10.1 dB) | 6.23 dBm (at least 5.61 dBm) | within 0.001% of high gain |

The typical figure is at tt and 27 C, and the range covers the three corners at -40, 27 and 105 C (output P1dB at the corners' own temperatures). The step between the modes is 9.27 dB (ss_cold, 105 C) to 10.71 dB (ff_hot, 27 C). At GAIN low mu stays above 1.0074 from 0.1 to 10 GHz at the calibrated code and at code 63, the ground-return loop's return ratio is at most 0.192, and the kick decays. Output P1dB is lower at GAIN low, because the OUT shunt needs more of the driver's current for the same swing, and the driver's own compression at the output P1dB drive is 0.66 to 0.73 dB there. After a GAIN edge under a -25 dBm tone the output envelope is within 0.017 dB of its final value from 200 ns on, and the carrier-period mean of Iq stays within 0.77% of its value before the edge.

These figures come from `signoff sim signoff/tiara.toml sparam groundloop kick transition --corner tt,ss_cold,ff_hot` and from the compression bench with `--at gain=0` on commit ee79ffd, with the RF cores extracted. The compression bench raises its drive by 7 dB at GAIN low, so that the same schedule brackets P1dB.

![S21 in both gain modes](datasheet_gain_modes.png)

S21 against frequency at 27 C and the three corners, at GAIN high (solid) and GAIN low (dashed).

GAIN reaches the driver through cal_sar, as described under Start-up and calibration, so a change of GAIN takes effect on the 3rd or 4th rising CLK edge after it and never during a search.

## Typical performance

These figures come from the clean-clone CI run of commit f9211b6 described under Results, at tt (3.3 V, 27 C, VDD_LOGIC 1.2 V), with pa_driver and pa_output simulated from their extraction and bias_dac and sense_comparator as schematics. The search length is the exception. It comes from the calibration bench at tt on commit 34423ed (see the calibration plot below), after the reset synchroniser added one cycle.

| Parameter | Typical | Worst over the corners | Limit |
|---|---|---|---|
| S21 at 2.4 GHz | 18.64 dB | 16.64 dB (ss_cold, 105 C), 20.06 dB at most (ff_hot, 27 C) | at least 15 dB |
| S11 at 2.4 GHz | -11.5 dB | -10.5 dB (ff_hot, 105 C) | at most -8 dB |
| Output P1dB into 50 ohm | 8.65 dBm | 7.71 dBm (ss_cold, 105 C) | at least 5 dBm |
| Supply power at P1dB drive | 69.4 mW | | at most 80 mW at tt |
| HD2 at 3 dB below P1dB | -33.8 dBc | | stretch target -35 dBc, missed |
| Gain once calibrated | 18.64 dB | 16.73 dB (ss_cold) | at least 15 dB |
| Iq after calibration | 0.30% below 10 mA | 1.39% below (mismatch sample 9) | within 6% |
| Search length | 8 cycles | | at most 8 |

![S21, S11 and mu against frequency](datasheet_sparam.png)

S21, S11 and mu against frequency at 27 C and the three corners, at the calibrated code. mu is least at 10 GHz, where the board's low-pass matches make the two-port nearly lossless, and reads about 1.008 there at every corner.

![Output power and gain against drive](datasheet_compression.png)

Output power and gain against the available input power at the three corners, from the stepped-drive compression bench, with P1dB marked.

![Iq against code](datasheet_iq_code.png)

Iq against the DAC code at IBIAS = 10 uA, from the model bench's block run of bias_dac with pa_output at each corner. The dashed line is the 10 mA target, and the model bench's trim search ended at code 32 (tt), 32 (ss_cold) and 31 (ff_hot).

![Calibration at tt](datasheet_calibration.png)

The calibration at tt: the supplies ramp in 0.5 us, RST_N is released at 0.8 us, EN rises at 1.5 us, the first decision is taken at 2.0 us and DONE rises at 4.5 us. Iq is read 0.25 us later and the -25 dBm tone then runs for 20 periods. The plot comes from `signoff sim signoff/tiara.toml calibration --corner tt` on commit 34423ed, which read done 1, search_cycles 8, an Iq error of -0.295% (-0.287% at code 32 before the search) and a gain of 18.64 dB. In that run Iq at code 32 averaged 9.978 mA from 1.00 to 1.05 us and 9.971 mA from 1.40 to 1.45 us, so the bias had settled before EN rose.

## Results

The table below was generated by tools/results_table.py from the table that `signoff run` left in one whole `.ci/run` on a clean clone of commit f9211b6, with an empty HOME and nothing else running. The run took 26.0 minutes on 8 cores (the tiara spec check 1329 s and its faults check 204 s). Every configuration ended in `SIGNOFF PASS`: tiara (38 of 38 rows met, the stretch rows printed, 3 of 3 planted faults caught), pa_driver and pa_output (zero DRC errors, an LVS match and their own rows, pa_output's layout fault caught). The From column says what each figure comes from. "RF cores extracted" means that pa_driver and pa_output were simulated from their extraction (capacitance only) and bias_dac and sense_comparator as schematics with estimated wire loads. signoff's own table calls such a run "on the schematic" while any block is one. The worst figure is taken over tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, slow transistors and passives) and ff_hot (3.6 V, 105 C, fast transistors and passives), over -40, 27 and 105 C where a row names temperatures, at 3.6 V where it names vdd, with 0.45 nH of ground return where it names lgnd, and over 20 fixed-seed mismatch samples at tt where it names samples.

| Row | Limit | Worst figure | Unit | Where | Range | Status | From |
|---|---|---|---|---|---|---|---|
| s21 | at least 15 | 16.639 | dB | ss_cold temp=105 | 16.639 to 20.056 | met | transistors, RF cores extracted |
| s11 | at most -8 | -10.482 | dB | ff_hot temp=105 | -12.924 to -10.482 | met | transistors, RF cores extracted |
| mu | at least 1 | 1.0073 |  | ff_hot temp=-40 | 1.0073 to 1.0086 | met | transistors, RF cores extracted |
| p1db | at least 5 | 8.389 | dBm | ss_cold | 8.389 to 9.106 | met | transistors, RF cores extracted |
| vce_driver | at most 1.5 | 1.4372 | V | ss_cold vdd=3.6 | 1.2518 to 1.4372 | met | transistors, RF cores extracted |
| vce_output | at most 1.5 | 1.3483 | V | ff_hot vdd=3.6 | 1.1509 to 1.3483 | met | transistors, RF cores extracted |
| vcb_cascode | at most 3.5 | 2.9 | V | ff_hot vdd=3.6 | 2.7895 to 2.9 | met | transistors, RF cores extracted |
| power | at most 80 | 69.416 | mW | tt | 69.416 | met | transistors, RF cores extracted |
| hd2 | at most -35 | -33.816 | dBc | tt | -33.816 | missed (stretch) | transistors, RF cores extracted |
| startup | at least 1 | 1 |  | tt | 1 | met | transistors, RF cores extracted |
| search_cycles | at most 8 | 7 | cycles | tt | 7 | met | transistors, RF cores extracted |
| iq_error | at least -6, at most 6 | -0.45385 | % | ff_hot | -0.45385 to 0.0473 | met | transistors, RF cores extracted |
| iq_error_mismatch | at least -6, at most 6 | -1.3931 | % | tt sample 9 | -1.3931 to 0.6858 | met | transistors, RF cores extracted |
| search_cycles_mismatch | at most 8 | 7 | cycles | tt sample 1 | 7 | met | transistors, RF cores extracted |
| iq_error_before | no limit | -0.28654 | % | tt | -0.28654 to 1.019 | measured (stretch) | transistors, RF cores extracted |
| iq_error_before_mismatch | no limit | 0.3154 | % | tt sample 1 | -7.0265 to 6.0171 | measured (stretch) | transistors, RF cores extracted |
| function_typical | at least 15 | 18.636 | dB | tt | 18.636 | met | transistors, RF cores extracted |
| function | at least 15 | 16.731 | dB | ss_cold | 16.731 to 19.965 | met | transistors, RF cores extracted |
| model_p1db | at least -1, at most 1 | -0.3208 | dB | ss_cold | -0.3208 to -0.0879 | met | model against transistors, RF cores extracted |
| logic_bench | at most 0 | 0 |  | tt | 0 | met | RTL in Icarus, with the model as plant |
| logic_reset | at most 0 | 0 |  | tt | 0 | met | RTL in Icarus |
| logic_setup_slow | at least 0 | 17.979 | ns | tt | 17.979 | met | routed layout, OpenRCX parasitics |
| logic_hold_slow | at least 0 | 0.4037 | ns | tt | 0.4037 | met | routed layout, OpenRCX parasitics |
| logic_setup_fast | at least 0 | 19.044 | ns | tt | 19.044 | met | routed layout, OpenRCX parasitics |
| logic_hold_fast | at least 0 | 0.1405 | ns | tt | 0.1405 | met | routed layout, OpenRCX parasitics |
| logic_route | at most 0 | 0 |  | tt | 0 | met | routed layout, OpenRCX parasitics |
| ground_loop | at most 1 | 0.32095 |  | ff_hot temp=27 | 0.25064 to 0.32095 | met | transistors, RF cores extracted |
| ground_loop_crossing | at most 0.5 | 0.18235 |  | ff_hot temp=105 | 0.1037 to 0.18235 | met | transistors, RF cores extracted |
| kick_decay | at most 1 | 1.9544e-06 |  | ss_cold | 1.3385e-06 to 1.9544e-06 | met | transistors, RF cores extracted |
| mu_ground_margin | at least 1 | 1.0072 |  | ff_hot lgnd=0.45n temp=-40 | 1.0072 to 1.0084 | met | transistors, RF cores extracted |
| ground_loop_margin | at most 1 | 0.48142 |  | ff_hot lgnd=0.45n temp=27 | 0.37596 to 0.48142 | met | transistors, RF cores extracted |
| s21_floor | at least 16 | 16.639 | dB | ss_cold temp=105 | 16.639 to 20.056 | met | transistors, RF cores extracted |
| bias_loop_phase_margin | at least 45 | 50.76 | deg | ff_hot temp=105 | 50.76 to 64.75 | met | transistors, RF cores extracted |
| bias_loop_gain_margin | at least 10 | 22.1 | dB | ff_hot temp=-40 | 22.1 to 23.03 | met | transistors, RF cores extracted |
| iref_open_fault | at least 1 | 1 |  | tt | 1 | met | transistors, RF cores extracted |
| comparator_offset_sigma | at most 0.7 | 0.4845 | mV | tt, sigma of 20 samples | 0.4845 | met | transistors, RF cores extracted |
| driver_compression | at most 0.5 | 0.4107 | dB | ff_hot | 0.3227 to 0.4107 | met | transistors, RF cores extracted |
| p1db_slow_hot | at least 5 | 7.7119 | dBm | ss_cold temp=105 | 7.7119 | met | transistors, RF cores extracted |
| driver_compression_slow_hot | at most 0.5 | 0.3894 | dB | ss_cold temp=105 | 0.3894 | met | transistors, RF cores extracted |
| iq_settling | at most 0.5 | 0.15361 | % | ff_hot | 0.083476 to 0.15361 | met | transistors, RF cores extracted |
| comparator_hold | at most 0 | 0 |  | tt | 0 | met | transistors, RF cores extracted |

### Model against transistors

The model's P1dB sits 0.09 to 0.32 dB below the transistors' at the three corners, inside the 1 dB of the model_p1db row (the CI run of commit f9211b6). The model bench prints each stage's compression at the P1dB drive:

| Corner | Model P1dB | Transistor P1dB | Driver compression, model / transistors | Output-stage compression, model / transistors |
|---|---|---|---|---|
| tt | 8.43 dBm | 8.67 dBm | 0.31 / 0.35 dB | 0.70 / 0.65 dB |
| ss_cold | 8.11 dBm | 8.43 dBm | 0.28 / 0.32 dB | 0.72 / 0.68 dB |
| ff_hot | 9.06 dBm | 9.15 dBm | 0.38 / 0.42 dB | 0.63 / 0.58 dB |

The transistor P1dB of the model bench comes from its own short run of the whole circuit, which holds only the steps around the model's P1dB, so it differs slightly from the compression bench's p1db figure.

Two project rows on the model were added after that CI run. model_iq_error takes the model's calibrated Iq against IREF x 100 from the model_calibration bench, whose comparator threshold and Iq against code come from block runs at the corner, so a wrong Rref fails it as it fails iq_error. model_degeneration_fit holds the rms misfit of the output stage's clipping fit to 1.5%, which keeps the fit's share of the model's P1dB error below 0.81 dB. The figures below come from `signoff sim signoff/tiara.toml model_calibration --corner tt,ss_cold,ff_hot` on commit f798d03, from the 27 C run of `make model-records` on that commit (tt) and from `signoff sim signoff/tiara.toml model --corner ss_cold,ff_hot` on commit f21f734, with the RF cores extracted. The model P1dB figures of these runs equal those of the table above.

| Figure | tt | ss_cold | ff_hot | Limit | From |
|---|---|---|---|---|---|
| model_iq_error (model_calibration.iq_error_pct) | -0.21% | +0.11% | -0.28% | within 6% | model, block runs at the corner |
| the same with Rref one unit short | -10.21% | -9.70% | -10.40% | within 6% | model, on a copy with tests/faults/rref_unit_short.patch |
| model_degeneration_fit (model.degeneration_fit_rms_pct) | 1.11% | 0.88% | 1.13% | at most 1.5% | model fitted to a pa_output run |
| mean output-stage current at P1dB, model / transistors | 11.82 / 11.31 mA | 10.91 / 11.05 mA | 12.54 / 11.75 mA | none | model and its transistor run |
| comparator decision after the falling CLK edge (model.cmp_delay_ns) | 4.63 ns | 8.49 ns | 3.74 ns | none | sense_comparator transient, 0.4 and 1.5 mV of overdrive |

The model's driver follows IBIAS from 8 to 12 uA, and its P1dB at tt and 27 C runs from 7.82 dBm at 8 uA to 8.73 dBm at 12 uA. doc/model.md records the model's AM-AM curve, its P1dB and its calibration over IBIAS and over temperature, from `make model-records` on commit f798d03.

### Crossings and mismatch

The crossing and mismatch records below were made on commit 728fc33, before the gain-setting resistors moved to rppd and the cores were redrawn, and were not run again on this design. The seven crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, fast and cold at 3.6 V, slow and hot at 3.0 V, and slow transistors against fast passives and the reverse) are recorded in doc/crossings.md, from `make crossings` on commit 728fc33 (RF cores extracted). All 70 runs finished and every row's limit held there. The thinnest figures are S21 16.12 dB and gain 16.10 dB (ss_hot_lv), OP1dB 7.39 dBm (ss_hot_lv), the driver's Vce peak 1.425 V (ss_cold_hv) and the settling error 0.217% (ss_hot_lv).

The calibration over 200 fixed-seed mismatch samples at tt (`make mismatch` on commit 728fc33, RF cores extracted, doc/mismatch.md) ended with Iq from 1.17% below to 1.24% above its target (mean +0.03%, sigma 0.51%), in 7 cycles in every sample. The comparator's input offset sigma over 20 samples is 0.48, 0.44 and 0.61 mV at tt, ss_cold and ff_hot (limit 0.7 mV).

The calibration bench caps its step at 0.5 ns. Its tone gain at tt (19.348 dB) is 0.022 dB below that of a 1 ps run at the same code (doc/gain_1ps_check.md, `make gain-1ps-check` on commit 7e87314).

### Calibration logic

cal_sar met its self-checking testbench (228 searches against the model's plant, 0 failures) and the reset test (0 unknown output bits) in Icarus, and went through the stock OpenROAD flow for ihp-sg13g2 with no routing violation. With a 5% derate the worst setup slack is 17.98 ns at the slow corner (1.08 V, 125 C) and 19.04 ns at the fast one (1.32 V, -40 C), and the worst hold slack 0.40 and 0.14 ns.

The reset synchroniser and the GAIN path were added after that run. With them, the testbench ran 275 cases with 0 failures and the reset test read 0 unknown output bits (`signoff sim signoff/tiara.toml logic_bench logic_reset --corner tt` on commit 9eff80b). The flow then read a worst setup slack of 17.99 and 19.05 ns, a worst hold slack of 0.37 and 0.13 ns, a worst recovery slack of 498.30 and 499.18 ns and a worst removal slack of 0.50 and 0.17 ns at the slow and fast corners, with no routing violation (`signoff sim signoff/tiara.toml logic_flow --corner tt` on commit c5ad916).

## Ground return and load

The specification's board has 0.3 nH of ground return. The IP stays stable with more: mu is at least 1 from 0.1 to 10 GHz at the calibrated code and code 63, the ground-loop return ratio stays below 1 and a current kick into VSS decays, up to 0.45 nH at ff_hot and -40 C, 0.5 nH at ff_hot and 27 C, 0.55 nH at ff_hot and 105 C, and the whole sweep of 0.6 nH at tt and ss_cold at every temperature. Keep the ground return of the board at or below 0.45 nH. These figures come from `make ground-margin` on commit 19d5dd7 (doc/ground_margin.md, RF cores extracted), and the rows mu_ground_margin and ground_loop_margin hold 0.45 nH in every CI run. S21 runs from 16.64 to 20.06 dB over the corners and temperatures with 0.3 nH, and from 17.42 to 21.50 dB with 0.45 nH.

The load at the board port may move away from 50 ohm. At 3.6 V and each corner's matched-load P1dB drive, the cascode's Vcb stays within its 3.5 V budget into a 3:1 mismatch at 16.7 ohm (3.18 V), 150 ohm (2.83 V) and 30 - j40 ohm (2.07 V), but reaches 4.34 V at the inductive phase (30 + j40 ohm). At that phase it holds 3.5 V up to a VSWR of 1.5:1 (3.50 V at ff_hot), so keep the load within 1.5:1 of 50 ohm at inductive phases, or limit the drive when the antenna may detune further. Every CE Vce stays at or below 1.45 V at every load. These figures come from `make load-mismatch` on commit 006b0a9 (doc/load_mismatch.md, RF cores extracted, Gear integration); doc/notes/load_mismatch_clamp.md records the clamps that were tried.

## Drawn cores

![pa_driver](pa_driver.png)

pa_driver, drawn by layout/pa_driver.py: the npn13G2 driver in the middle, its rppd degeneration straight to the VSS bar, the feedback network beside the collector, the input MIM at RFIN and the PMOS current source under the VCC bar, with both rows of its well taps wired to VCC and substrate taps beside the HBT. The low-gain branches sit on their MIMs above XCF and XCL with their switches beside them, and the GAIN level shifter sits at the left edge under the VCC bar.

![pa_output](pa_output.png)

pa_output, drawn by layout/pa_output.py: eight identical cells (common-emitter HBT, emitter and ballast resistors, coupling MIM and cascode) stepped in one orientation, the emitter resistors on a balanced ground tree whose trunk reaches the VSS pin beside the bias block, the bias currents on a return of their own, substrate taps along both HBT rows, and the cascode collectors on a top-metal bar to RFOUT.

Both cores carry the kit's fill blockages (NoMetFiller, and Activ and GatPoly no-fill kept off the devices), so the chip's fill adds no capacitance that the extraction did not see. Every path that carries DC is sized for its current at ff_hot and 105 C (doc/current_density.md). With a resistive extraction of pa_output the eight collector currents at ff_hot agree within 0.048% (doc/notes/output_ground_return.md). These rules are not checked by the sign-off, which runs DRC, LVS and a capacitance extraction.

## Limitations

- The noise of the amplifier was not simulated.
- The gate, drain and source voltages of the sg13_hv devices were not checked against the kit's safe operating area. During the supply ramp the IBIAS pin peaks at 4.87 V (ss_cold_hv, startup bench of `make crossings` on commit 728fc33) with both supplies ramped together, and the DAC's input device then sees 3.98 V from drain to source for less than the ramp time (the same deck at ss_cold_hv, run once by hand with its node voltages saved). Both are from the RF cores extracted and bias_dac as a schematic. While VCC is up and VDD_LOGIC is low, the DAC's input switch is off and the pin rises further, to the compliance of the IBIAS source, for as long as VDD_LOGIC stays low.
- Iq is trimmed once, at reset, and moves with temperature and VCC afterwards.
- bias_dac and sense_comparator are not drawn. Their figures come from their schematics with estimated wire loads.
- The gain reaches 20.06 dB at ff_hot and 27 C in the CI run of f9211b6, just above the plan's 20 dB ceiling. The ground-loop rows that the ceiling protects hold there, also with 0.45 nH of ground return (0.48 against 1).
- The cascode's Vcb exceeds its 3.5 V budget into a load beyond 1.5:1 at inductive phases (4.34 V at 3:1, see Ground return and load).
- The kit's Activ filler does not read the rsil bodies, which the fill blockage leaves open. In pa_driver only XRSI is wide enough to take an Activ fill cell, so check the chip's fill there.
