Design review
=============

The plan was read by reviewers who had only the specification and the plan,
and each fault below was shown with a concrete case before the plan was
changed. A second reading of the plan added cases R2-1 to R2-4. The figures in the
failing cases are hand calculations made in those readings, not simulations.
No limit was eased for any of them. The last column names the run or test that now covers
the fault.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 22 21

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - No DC block at RFIN
     - blocker
     - The board input match is series L and shunt C, so the driver base sees
       the 50 ohm source at DC. The collector-feedback resistor then holds the
       base near 8 mV and the driver is off at every corner.
     - A series MIM at RFIN inside pa_driver, absorbed into the match.
     - The sparam bench prints the driver's Ic and Vce (driver_ic_ma,
       driver_vce_v) at every corner and temperature.
   * - 2
     - The shared ground-return loop far over budget
     - blocker
     - An undegenerated output stage (0.46 S) behind a driver gain of 3.16
       gives a loop product of 6.6 through the 4.5 ohm of the 0.3 nH at
       2.4 GHz, and S21 near 30 dB.
     - Gain set by degeneration and feedback: 8 ohm of emitter resistance in
       the output array (one resistor in each instance), a driver voltage
       gain near 1.2, S21 17 dB typical with a 20 dB ceiling.
     - The mu row at 3 corners by 3 temperatures at the calibrated code and
       code 63; the project rows ground_loop and ground_loop_crossing (probe
       at the 0.3 nH, return ratio of the RF chain's transistor currents) and
       kick_decay (current kick into VSS).
   * - 3
     - Voltage-fed output stage expands and overstresses the cascode
     - major
     - With beta near 1000 the ballast drops are far below Vt, so the mean
       current rises with drive and Vcb reaches 3.7 V at ff_hot and 3.6 V.
     - 3 Vt of emitter degeneration, a 100 ohm collector load and 10 mA of
       Iq (1.42 V swing at P1dB, Vcb near 3.1 V).
     - The rows vce_output, vcb_cascode and power; the compression bench
       prints the mean collector current of every drive step.
   * - 4
     - Avalanche current that the VCASC follower can't sink
     - blocker
     - 0.3 to 0.6 mA leaves the cascode bases at 105 C and 3.6 V. A follower
       with a 0.1 mA pull-down lets VCASC climb to 2.3 V and each CE HBT sits
       at Vce = 1.54 V at DC.
     - A VCASC driver that sinks at least 2 mA, inside the 59 mW budget.
     - The sparam bench prints vcasc_v, vcasc_sink_ma and the CE Vce range at
       every corner (ff_hot runs at 3.6 V); the row vce_output.
   * - 5
     - Bench reference sources leak into the target
     - major
     - 1 Mohm beside IREF moves the target by +3.2 to +3.5%, and the same
       shunt takes 8 to 12% of IBIAS.
     - 300 Mohm and 1 pF beside each reference source in bench/board.spice.
     - The calibration bench prints i_rref_ua beside iq_error_pct.
   * - 6
     - Calibration error budget did not close
     - major
     - A 1 mV offset sigma at a 60 mV drop, counted at 2.1 sigma, fails one of
       20 samples with 37 to 52% probability, and no half-step cell existed.
     - A 120 mV drop (Rsense 12 ohm, Rref 1.2 kohm, 10 matched units each),
       offset sigma at most 0.7 mV, a half-step DAC cell (see R3-4).
     - The rows iq_error_mismatch (20 samples) and comparator_offset_sigma
       (the comparator's own offset by bisection, 20 samples), and the record
       of `make mismatch` over 200 samples (doc/mismatch.md).
   * - 7
     - Stability shown only at the calibrated code
     - major
     - Code 48 or 63 runs Iq at 1.22 to 1.45 times the target for a whole
       search cycle, where an oscillation would corrupt the kept bit.
     - mu_min is the lower of the calibrated code and code 63, and the
       ground-loop budget holds at code 63.
     - The mu, ground_loop and ground_loop_crossing rows, and the calibration
       run at the fast, cold, 3.6 V crossing (doc/crossings.md). No run
       there with a chosen mismatch seed was made.
   * - 8
     - The calibration bench would take hours
     - major
     - One 6.3 us transient at a 1 ps step costs about 84 CPU-minutes.
     - A 0.5 ns maximum step with truncation control on the clock edges and
       the tone, RST_N at 1.25 us, Iq read 0.25 us after DONE.
     - The run times recorded in README.md, and doc/gain_1ps_check.md
       (make gain-1ps-check: 0.022 dB from a 1 ps run at tt).
   * - 9
     - A failed search still raised DONE
     - minor
     - With IREF open the code ends at 0 with Iq 45% low and DONE high.
     - cal_sar raises FAULT with DONE when the final code is 0 or 63.
     - The project row iref_open_fault (calibration with IREF open), and the
       row logic_bench, whose cases include a comparator stuck at 0 and at 1.
   * - R2-1
     - A VCCPA bypass of ordinary size makes the search keep a wrong bit
     - major
     - 100 nF on VCCPA with the 12 ohm Rsense is a 1.2 us time constant, but
       the comparator decides 250 ns after each code step, so a trial that
       raises Iq past the target still reads low.
     - The pin table limits VCCPA to 1 nF (12 ns), and every bench fits 1 nF.
     - The project row iq_settling (sensed drop within 0.5% of its final value
       200 ns after a code step, with 1 nF on VCCPA); every calibration row.
   * - R2-2
     - Compression steps read before the bias settles
     - major
     - 20-period steps (8.3 ns) are far shorter than the bias networks' time
       constants, so P1dB, peaks and power are not steady-state values.
     - The steps near P1dB and 3 dB below it are held, and the post script
       fails the run unless both stages' mean currents have settled.
     - tools/compression.py and its tests; every compression row.
   * - R2-3
     - The driver compresses ahead of the output stage
     - major
     - Without degeneration the driver's 26 mV input limit is reached before
       the output stage's current limit, and the budget counted only the
       output stage.
     - Emitter degeneration in pa_driver, and its current set from the swing
       into the real output-stage load.
     - The project row driver_compression (the driver's own gain drop at the
       output P1dB drive).
   * - R2-4
     - The logic samples the comparator as its strobe ends
     - major
     - A latch that resets when CLK rises would be read as 0 by registers
       whose clock arrives later, and the search would end at code 63.
     - OUT holds each decision until the next falling CLK edge (an SR latch
       behind the comparator).
     - The project row comparator_hold, and the flow's slack rows, with cmp
       constrained from the falling CLK edge (flow/constraint.sdc).
   * - 10
     - A circuit fault in a drawn core is invisible
     - blocker
     - Once pa_output has its layout key every bench simulates the extracted
       GDS, so a patch that deletes the VCASC bypass from the schematic alone
       leaves the 9.6 pF in the simulated circuit and no row moves.
     - A fault in a drawn core patches its layout script and its schematic
       together, with ``build = "make layout"``. A fault in a block that stays
       schematic patches the schematic.
     - The layout fault of pa_output (tests/faults/emitter_resistor_open.patch, build ``make layout``, caught by LVS in signoff/pa_output.toml). The circuit fault in the stability network (tests/faults/supply_bypass_undamped.patch, the damped supply bypass drawn without its series resistor, build ``make layout``, caught by the mu row in signoff/tiara.toml).
   * - 11
     - The VCASC bypass MIM breaks DRC
     - major
     - XCCASC was 80 um by 80 um (6400 um2), above the 5625 um2 that MIM.g
       allows a MIM device. The PCell draws it without complaint.
     - Two MIMs in parallel in the schematic and the layout, which LVS merges.
     - DRC of pa_output in signoff/pa_output.toml (zero errors with XCCASC1 and XCCASC2 of 117 um by 27.3 um each).
   * - 12
     - The calibration undoes the planned model fault
     - major
     - One emitter unit left out of the bias reference makes Iq 10% low at
       code 32, but the search ends about 7 codes higher and every trim search
       in the decks restores 10 mA, so no row fails.
     - The model fault is a slip that calibration can't undo and that a row
       reads, such as Rref one unit short or a wrong driver feedback resistor.
     - The fault tests/faults/rref_unit_short.patch, caught by iq_error
       (doc/notes/rref_unit_short.md: the model's threshold moves from 10 to
       9 mA).
   * - 13
     - CI time is about twice the plan's estimate
     - major
     - Measured run times give about 118 CPU-minutes, and with the faults last
       and the configurations one after another CI takes 30 to 33 minutes.
     - The configurations of signoff/ run side by side, every fault aims at a
       short bench, and the run times are measured again on the extracted
       netlists before more is added.
     - The CI time recorded in README.md after each whole run.
   * - 14
     - The model leaves out the driver's compression
     - major
     - The driver already compresses 0.31 to 0.41 dB at the output P1dB
       drive, so a model with a linear driver reads P1dB about 0.75 dB high.
     - The model cascades the driver's AM-AM from a stepped-drive block run of
       pa_driver loaded by pa_output's input.
     - The model_p1db row at every corner (-0.26 to -0.33 dB in the CI run
       of 9e47641), with each stage's compression printed.
   * - R3-1
     - mu_min says little about the amplifier
     - major
     - mu's least value sits at 10 GHz at every corner, where the board's
       low-pass matches make the two-port nearly lossless, so it reads about
       1.008 whatever the amplifier does.
     - The sparam bench prints where mu is least (mu_min_freq_ghz) and mu's
       least value from 1 to 5 GHz (mu_band_min). The ground-loop and kick
       rows carry the stability argument.
     - The sparam bench's printout; the rows ground_loop,
       ground_loop_crossing and kick_decay. The rows are met at tt with pa_output extracted; a whole run at every corner with it extracted is not recorded yet.
   * - R3-2
     - The first operating point fails at slow transistors with fast passives
     - major
     - At slow HBT and MOS with fast resistors and MIMs, -40 C and 3.0 V, the
       sparam deck's first operating point converged only by the transient
       fallback. The IBIAS pin had no path while VCC was low and flew to
       14.2 V.
     - Two stacked diode-connected NMOS from IBIAS to the DAC's gate line
       (doc/notes/ibias_pin_runaway.md).
     - bench/startup.sp at that crossing, which shows the start-up of each
       self-biased block from a supply ramp, and the crossing runs of
       ``make crossings`` (doc/crossings.md).
   * - R3-3
     - Iq drifts after calibration
     - minor
     - The code is held after DONE while the temperature moves. It read -3.4%
       to +3.2% over -40 to 105 C at tt on the schematic.
     - None in the circuit. The drift is recorded so that a user knows it.
     - bench/drift.sp, run by ``make crossings`` (doc/crossings.md).
   * - R3-4
     - The calibrated error sits half a step low
     - major
     - The search keeps the largest code at or below the target, so over 20
       samples the error ran from -1.73% to +0.24% with a mean of -0.82%.
     - The half-step cell is off while EN is high and on once the search is
       done, driven by an inverter of EN inside bias_dac. The trim search of
       the decks holds EN the same way (doc/notes/calibration_half_step.md).
     - The row iq_error_mismatch. Over 20 samples at tt with pa_output
       extracted the mean error moved from -0.74% to -0.11%. The 200-sample
       record doc/mismatch.md reads a mean of +0.03% (commit 728fc33).
   * - R3-5
     - The driver's bias follows the supply and the resistor corners
     - major
     - The collector resistor to VCC let the driver current run from 3.4 mA
       (slow, 105 C, 3.0 V) to 8.6 mA (fast, -40 C, 3.6 V), which gave OP1dB
       5.58 dBm and 0.63 dB of driver compression at the slow-hot crossing and
       89.4 mW at the fast-cold one.
     - XMP1, a PMOS mirror of a 10 uA leg of the IBIAS mirror, sets the driver current at about 6.1 mA, and XRB still sets Vce. The attempts are in the note on the driver bias from a current source.
     - The rows p1db_slow_hot and driver_compression_slow_hot of signoff/tiara.toml (ss_cold at 105 C, extracted cores). The compression run of the note read OP1dB 7.38 dBm and 0.46 dB of driver compression there. The crossing records (doc/crossings.md) cover the rest.
   * - R3-6
     - The main job takes 11 minutes
     - minor
     - ``make calibration`` also ran the 20 mismatch samples of the rows that
       name samples, 79 CPU-minutes from a fresh clone.
     - It passes ``--samples 0``, and the samples are left to
       ``make mismatch`` and CI.
     - The Makefile target.
   * - R3-7
     - Reasons and names in the comparator netlist
     - minor
     - sense_comparator gave no reason beside its devices and used another case
       convention than the RF blocks. A co-simulation check deck named the kit
       by an absolute path.
     - Every comparator device has its reason on its line, instances are upper
       case and inner nets lower case, and the unused check deck was removed.
     - comparator_offset and comparator_hold at tt, unchanged.

Margins beyond the nominal board and rules that the sign-off does not check
----------------------------------------------------------------------------

A review of the signed-off design ran the extracted cores with a larger ground
return and a mismatched load, and read the drawn cores against the kit's
current limits and tap rules, which the sign-off does not check. The failing
cases below are those runs and readings, made on commit a949fa0.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 22 21

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M-1
     - Little tolerance of the ground return
     - major
     - With 0.4 nH in place of 0.3 nH, mu fell to 0.79 at ff, -40 C, 3.6 V
       (S21 23.1 dB), and to 0.59 with 0.45 nH. S21 ran from 16.1 to 21.9 dB
       over the sign-off points, and the fast corner's excess gain is what the
       ground return turns into instability.
     - Every resistor that sets the gain is rppd, the output stage's emitter
       resistors are 80 ohm, the driver's degeneration 38 ohm and its feedback
       455 ohm, the input snubber 0.34 pF and the board's input match 6.5 nH
       and 0.4 pF (doc/notes/ground_return_margin.md).
     - The project rows mu_ground_margin and ground_loop_margin (0.45 nH) and
       s21_floor (16 dB) at every corner and temperature, and the record of
       ``make ground-margin`` in doc/ground_margin.md.
   * - M-2
     - The bias loops shown only by a step response
     - major
     - The settling step from code 16 to 32 overshot by 28 to 31% and crossed
       its final value twice, which a loop at 30 degrees of phase margin
       would also do while passing the settling row.
     - A loop-gain bench (tools/loopgain.py) breaks each bias loop inside the
       cells' netlists. The overshoot is the DAC cells' switching charge
       (doc/notes/settling_overshoot.md), and every loop has at least 45
       degrees.
     - The project rows bias_loop_phase_margin and bias_loop_gain_margin at
       every corner and temperature, at codes 0 and 63.
   * - M-3
     - A 3:1 load overstresses the cascode
     - major
     - Into 30 + j40 ohm at the board port the cascode's Vcb reached 4.3 to
       4.8 V at the matched-load P1dB drive at 3.6 V, against 3.5 V.
     - None drawn. A clamp of two collector-base junctions to VCC holds 3.5 V
       only at 80 emitter units each, and its capacitance takes mu below 1
       with 0.45 nH (doc/notes/load_mismatch_clamp.md). The datasheet states
       the load VSWR that keeps 3.5 V.
     - The record of ``make load-mismatch`` in doc/load_mismatch.md, and an
       open item on signoff/pending.
   * - M-4
     - pa_driver's collector path over the kit's current limits
     - major
     - 6.2 mA ran on a 1.2 um Metal2 drain bar (5.2 mA/um), through 12 Via1
       and 2 TopVia1 of XRDMP's pads, a 2 um rsil, and 3 Via1 on each HBT
       collector (1.55 mA each).
     - Every DC path is sized for its current at ff_hot, XRDMP is a 9 um rppd
       of the same 200 ohm, and XRB is 5.6 kohm to hold the driver's Vce
       (doc/notes/driver_damping_resistor.md).
     - doc/current_density.md, from ``signoff sim bench/crossings.toml
       pa_driver_op --corner ff_hot``. Not run in CI.
   * - M-5
     - pa_output's follower and pull-down over the limits
     - major
     - The follower's 2.9 mA ran on Metal1 of 1.19 to 1.5 um, and XRPD, a
       2 um rppd, carried 3.16 mA.
     - The follower's collector runs on Metal2 and Metal3, and XRPD is a 5 um
       rppd of the same resistance.
     - doc/current_density.md, from ``signoff sim bench/crossings.toml
       pa_output_op --corner ff_hot``. Not run in CI.
   * - M-6
     - Well taps joined only through the well
     - major
     - Half of pa_driver's PMOS well taps were Metal1 islands 33 um from the
       wired row. DRC and LVS passed because the well joins them.
     - Every tap is wired to VCC in metal.
     - The layout script. A metal-only connectivity trace of the GDS found
       every tap on VCC once. Neither DRC nor LVS checks it.
   * - M-7
     - No substrate taps beside the HBT rows, and no fill blockage
     - major
     - The nearest substrate taps were 25 to 63 um from the HBTs, and the
       chip's fill could add capacitance that the extraction never saw.
     - Substrate taps tied to VSS along every HBT row, and NoMetFiller with
       Activ and GatPoly no-fill over both cores, off the devices
       (doc/notes/fill_blockage_extraction.md).
     - DRC and LVS of both cores. The extracted capacitance was compared with
       and without the blockage once.
   * - M-8
     - Unequal ground returns in pa_output
     - major
     - The eight emitter returns landed 13 to 107 um from the VSS pin along
       one bar, with 3.4 mA of bias current under units 5 to 8. With the bar's
       resistance the collector currents spread by 3.2% at ff_hot.
     - A balanced ground tree from Metal1 to TopMetal1, the pin beside the
       bias block, and the bias currents on their own return.
     - One resistive extraction: 0.052% of spread
       (doc/notes/output_ground_return.md). Not run in CI, which extracts
       capacitance only.
   * - M-9
     - Repeated drawing code and one odd case convention
     - minor
     - The two layout scripts held the same 55 lines of layers and
       primitives, and bias_dac named its instances in lower case.
     - layout/drawing.py holds the layers and primitives for both scripts,
       and bias_dac follows the convention of the other schematics.
     - ``make layout`` wrote the same GDS before and after the move (XOR of
       both cores). Every bench names bias_dac's nets.

Reset release, the model's own rows and the gain step
-----------------------------------------------------

A reading of the plan for the modes found two faults (15 and 19 in its
numbering), and a review of commit a949fa0 found one fault in the logic and
four in the model that the sign-off passed. Findings 16 to 18 of that reading
concern power-down (TXON), which is not built yet, and are taken up with it.
The figures of R3-1 and R3-7 are hand estimates from that reading, and the
others are runs of commit a949fa0 or later, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 22 21

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - A reset synchroniser breaks the 8-cycle search (finding 15)
     - blocker
     - Two synchroniser flops in front of the 7-cycle search put DONE at
       5.5 us with RST_N released at 1.25 us, 9 cycles, and the calibration
       bench read DONE and Iq at 4.74 us, inside the search.
     - Reset presets the trial code, and the synchroniser's output raises EN
       on the edge that takes the first trial, so DONE rises on the 8th rising
       edge after the release. The calibration bench releases RST_N at 0.8 us
       and keeps its read times.
     - The search_cycles rows (8 at every corner and sample). The logic
       bench's release at 19 phases of CLK.
   * - R3-2
     - A release near a rising edge locks the search
     - blocker
     - Every flop was released by RST_N at once. Released close to a rising
       edge, EN left reset while the trial bit stayed clear, and the state
       EN = 1, trial = 0 held for ever: DONE never rose and the half-step cell
       stayed off (a copy of the logic bench showed code 32 with DONE low
       after 20 more edges, and the old RTL after 40,
       doc/notes/cal_sar_reset_release.md).
     - A two-flop synchroniser releases the search, and a search that holds
       EN high with no bit under trial restarts at code 32 on the next edge.
       The flow treats RST_N as a false path into the first flop and checks
       recovery and removal of the 17 flops it releases.
     - logic_bench: releases from 1 ps before to 1 ps after a rising edge,
       and the trial cleared after each of edges 2 to 7 (DONE on edge k + 7).
       logic_reset: releases 1 ps either side of a rising edge. The rows
       logic_recovery_slow, logic_removal_slow, logic_recovery_fast and
       logic_removal_fast. Metastability is not rated, because the kit's
       Liberty has no resolution data.
   * - R3-3
     - FAULT's wording hid a valid calibration
     - minor
     - The datasheet said that FAULT marks a search that ran out of range,
       but a target less than one step above the current at code 0 also ends
       there with FAULT, with Iq within a step of its target.
     - The datasheet and README say so plainly.
     - logic_bench: targets a quarter, a half and three quarters of a step
       above code 0 end at code 0 with FAULT.
   * - R3-4
     - The Rref fault named no model row
     - major
     - The Rref fault moves the model's comparator threshold from 10 to
       9 mA, but its entry named only iq_error, a transistor row, and
       model_p1db stayed met with the patch (-0.45 dB), so a model that
       ignored the threshold would pass.
     - The model_calibration bench calibrates the model from the block runs
       that its calibration takes, and the row model_iq_error holds its Iq
       within 6% of IREF x 100. The patch has a second fault entry that names
       that row.
     - Fault rref_unit_short_model: model_iq_error read -10.21, -9.70 and
       -10.40% with the patch (doc/notes/rref_unit_short.md).
   * - R3-5
     - Typed-in comparator delay and a driver fixed against IBIAS
     - major
     - TIARA_CMP_DELAY_NS was typed in (5 ns) while the crossings record
       decisions up to 10.5 ns after the falling edge. IBIAS sets the driver's
       current, but the model's driver was fixed and the model printed a
       P1dB for any IBIAS.
     - The delay comes from a transient of sense_comparator at the corner
       (model/decks/sense_delay.cir). The driver's gain and AM-AM come from
       block runs at 8, 10 and 12 uA, and the model refuses an IBIAS outside
       them.
     - The model bench prints cmp_delay_ns and the driver figures at each
       IBIAS. tests/test_model.py interpolates and refuses IBIAS.
   * - R3-6
     - No row bounded the output stage's degeneration fit
     - major
     - The degeneration was fitted on the transistor clipping at the drive
       where P1dB is judged, and a poor fit could hide inside the 1 dB
       window of model_p1db.
     - The bench prints the fit's residual and the model's mean output
       current at P1dB beside the transistors', and the row
       model_degeneration_fit holds the rms misfit to 1.5%. The model's
       defaults and doc/model.md come from make model-records.
     - model_degeneration_fit at every corner. doc/model.md.
   * - R3-7
     - A gain step switched at DC moves Iq (finding 19)
     - major
     - A 10 dB step by switching the driver's degeneration moves DRIVE by
       0.36 V, and the eight 1 pF coupling MIMs push up to 2.9 pC into VBIAS,
       so Iq rises by 15% or more for tens of ns and an edge near a strobe
       corrupts that trial.
     - The step switches only MIM-coupled shunts on the driver's OUT and
       base, with keepers on the switch drains, so no DC level moves. The
       switch gates move through 100 kohm (doc/notes/gain_switch_charge.md),
       and cal_sar takes GAIN through two flops and only once DONE is high.
     - The rows gain_step, s11_low_gain, mu_low_gain, iq_low_gain,
       ground_loop_low_gain, ground_loop_crossing_low_gain,
       kick_decay_low_gain, op1db_low_gain, gain_transition_envelope and
       gain_transition_iq. The logic bench toggles GAIN every 230 ns through
       every search. The model bench prints the model's gain step beside the
       transistors'.
   * - R3-8
     - The OUT shunt lets the driver compress first at low gain
     - minor
     - With OUT shunted, the same DRIVE swing needs about twice the current
       from the driver's 6.1 mA source, so output P1dB at GAIN low is 5.6 to
       6.5 dBm against 7.5 to 8.9 dBm at GAIN high, and the driver's own
       compression is 0.66 to 0.73 dB. A matched attenuator ahead of the base
       would avoid it, but its series switch has about 125 ohm of sg13_hv at
       the base's DC level (doc/notes/gain_step_topology.md).
     - Kept, and held by op1db_low_gain (at least 5 dBm).
     - op1db_low_gain at the three corners.

Datasheet statements after calibration and during power-up
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 28 22 21

   * - #
     - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - Stale drift, narrow IBIAS peak
     - minor
     - Drift figure predates rppd; the peak assumed both supplies ramping
       together.
     - Datasheet and README reworded.
     - Documents only, no new run.
