# Tiara-bias

Tiara-bias is a 2.4 GHz power-amplifier driver for a low-power radio transceiver on IHP SG13G2. A common-emitter npn13G2 driver with RC shunt feedback, biased by a current mirrored from IBIAS, drives a cascoded output stage whose eight emitter-degenerated cells deliver at least 5 dBm at 1 dB compression into 50 ohm. At power-up a 6-bit successive-approximation search trims the output stage's quiescent current to 10 mA: a latched comparator compares the drop of Iq across a 12 ohm supply-side resistor with the drop of a 100 uA reference across a matched 1.2 kohm resistor, and the search steps a current DAC that feeds the HBT bias mirror. The IP works from 3.0 to 3.6 V and from -40 to 105 C.

Every on-chip ground leaves through one VSS pin, and every testbench places 0.3 nH between that pin and the board ground. The output current returns through that inductance, so the chain's gain is set by degeneration and feedback in rppd resistors, whose corner and temperature drift are small, and moves by 3.4 dB over the corners and temperatures. The stability of the ground-return loop is measured at every corner, at the highest DAC code and with 1.5 times the nominal ground return.

## Block diagram

```
          CLK RST_N   DONE FAULT      IREF (100 uA sink)    VCC
           |    |      ^    ^            |                   |
        +--v----v------+----+--+  CMP   +----v----------------v--+
  GAIN->|       cal_sar        |<-------|    sense_comparator     |
        |   (SystemVerilog)    |------->| Rref 1.2 k, Rsense 12 ohm|
        +----------+-----------+   EN   +-----------+-------------+
                   | CODE[5:0]                      | VCCPA
 IBIAS --->+-------v-----+                          |
 (10 uA)   |  bias_dac   |                    choke (board)
           | DAC, mirror |                          |
           +-------+-----+                          |
                   | VBIAS                          |
 input match +-----v------+  DRIVE  +---------------v--+ RFOUT  output match
 low-pass -->| pa_driver  |-------->|    pa_output     |------> low-pass --> 50 ohm
 RFIN        | CE, RC fb  |         | cascode, Re, Rb  |
             +------------+         +------------------+
                 every ground of the IP: one VSS pin, 0.3 nH to the board ground
```

| Block | File | Function |
|---|---|---|
| pa_driver | spice/pa_driver.spice, layout/pa_driver.py | npn13G2 common-emitter stage with emitter degeneration and RC shunt feedback, its 6.1 mA set by a PMOS mirror of IBIAS and its Vce by collector-to-base feedback, input DC block, and the low-gain step: MIM-coupled shunts on OUT and the base, switched by sg13_hv NMOS from a GAIN level shifter. Drawn and extracted (capacitance only) |
| pa_output | spice/pa_output.spice, layout/pa_output.py | 8 separate npn13G2 cells with 80 ohm emitter and 2 kohm ballast resistors, a cascode above each, VCASC driver that sinks the cascodes' avalanche current. Drawn and extracted (capacitance only) |
| bias_dac | spice/bias_dac.spice | sg13_hv NMOS mirror of IBIAS into binary cells 1 to 32, a half-step cell that is off while EN is high and a base cell, PMOS fold into a scaled npn13G2 reference with an emitter follower on VBIAS, and a 10 uA leg that feeds the driver's PMOS mirror (PBIAS) |
| sense_comparator | spice/sense_comparator.spice | Rsense and Rref of 10 matched rsil units each, two-stage sg13_hv preamplifier, latch and SR latch that holds each decision until the next falling CLK edge |
| cal_sar | rtl/cal_sar.sv | reset synchroniser and binary search from code 32, DONE on the 8th rising CLK edge after the release, FAULT when the search ends at code 0 or 63, GAIN synchronised and held while the search runs (gain_held) |
| tiara_bias | spice/tiara_bias.spice | the analog top that joins the four blocks |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| RFIN | input | RF | driver input, behind the board's low-pass match |
| RFOUT | output | RF | cascode collector, to the choke and the board's low-pass match (100 ohm at RFOUT) |
| VCC, VSS | supply | 3.0 to 3.6 V | analog supply and the one ground |
| VCCPA | output | VCC minus 120 mV at target | supply of the collector choke, through Rsense. At most 1 nF may be placed on it, because the sensed drop must settle within 200 ns of each code step (1 nF with the 12 ohm Rsense is a 12 ns time constant) |
| VDD_LOGIC | supply | 1.08 to 1.32 V | calibration logic and comparator output |
| IBIAS | input | 10 uA into the pin | reference of the DAC and of the driver current (the pin settles at 1.84 to 2.19 V over the crossings, from `make crossings` on commit 728fc33 with the RF cores extracted) |
| IREF | input | 100 uA out of the pin | calibration reference, 10 mA target = IREF x Rref / Rsense |
| CLK | input | VDD_LOGIC | 2 MHz calibration clock. The comparator strobes while CLK is low |
| RST_N | input | VDD_LOGIC | power-on reset, asserted and released at any instant |
| GAIN | input | VDD_LOGIC | gain step, high for the high gain of the specification's rows. cal_sar passes it on as gain_held |
| DONE, FAULT | output | VDD_LOGIC | the code is held, and the search ended at a rail |

RST_N clears cal_sar at once, and its release reaches the search through two flip-flops clocked by CLK. EN rises on the 2nd rising CLK edge after the release with code 32 under trial, each later rising edge decides one bit, and DONE rises on the 8th rising edge after the release, 3.5 to 4.0 us after it at 2 MHz. A release within the first flip-flop's recovery or removal time of a rising edge (0.33 and 0.22 ns in the slow Liberty) may be taken by that edge or by the next one, so the 8 edges then count from either of them. FAULT rises with DONE whenever the search ends at code 0 or 63. This includes a target that lies less than one step above the current at code 0, for which Iq is within a step of its target.

## Results

One whole `.ci/run` on a clean clone of commit f9211b6, with an empty HOME and nothing else running, took 26.0 minutes on 8 cores (the tiara spec check 1329 s, its faults check 204 s). Every configuration ended in `SIGNOFF PASS`: tiara met all 38 rows and caught its three planted faults, and pa_driver and pa_output had zero DRC errors, an LVS match and their own rows met, with pa_output's layout fault caught. Both RF cores were simulated from their extraction (capacitance only), and bias_dac and sense_comparator as schematics with estimated wire loads. doc/datasheet.md gives every row's worst figure from that run, with the plots, and these are the thinnest:

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| s21 | 16.64 dB | ss_cold, 105 C | at least 15 dB (project row s21_floor: 16 dB) |
| s11 | -10.48 dB | ff_hot, 105 C | at most -8 dB |
| mu_ground_margin | 1.0072 | ff_hot, -40 C, 0.45 nH | at least 1 |
| p1db | 8.39 dBm (7.71 dBm at 105 C, row p1db_slow_hot) | ss_cold | at least 5 dBm |
| vce_driver | 1.437 V | ss_cold, 3.6 V | at most 1.5 V |
| power | 69.4 mW | tt | at most 80 mW |
| iq_error_mismatch | -1.39% | tt, sample 9 of 20 | within 6% |
| bias_loop_phase_margin | 50.8 degrees | ff_hot, 105 C | at least 45 degrees |
| model_p1db | -0.32 dB | ss_cold | within 1 dB |
| logic_hold_fast | 0.14 ns | fast corner of the flow | at least 0 |
| driver_compression | 0.41 dB | ff_hot | at most 0.5 dB |

The second harmonic misses its stretch target (-33.8 dBc at tt, target -35 dBc), which gates nothing. S21 runs from 16.64 to 20.06 dB over the corners and temperatures, a spread of 3.4 dB. Beyond the nominal board, the amplifier stays stable with up to 0.45 nH of ground return at every corner and temperature (doc/ground_margin.md), and the cascode's Vcb stays within its 3.5 V budget into a load of up to 1.5:1 at inductive phases but not at 3:1 (doc/load_mismatch.md). doc/current_density.md gives the DC current and capacity of every path of the drawn cores. The crossing records are in doc/crossings.md, the 200-sample mismatch record in doc/mismatch.md, the check of the calibration gain against a 1 ps run in doc/gain_1ps_check.md, and those three records were made before the gain-setting resistors moved to rppd and were not run again on this design. The model's records in doc/model.md come from `make model-records` on commit f798d03, on the current design.

## Tools and set-up

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at every corner and mismatch sample and judges each row of the specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench, with cal_sar under Icarus in the calibration bench |
| Icarus Verilog 13 | builds cal_sar for d_cosim and runs the logic testbenches |
| IHP SG13G2 PDK under $PDK_ROOT | device models and the kit's logic cells |
| Python 3 with numpy and pytest | the measurement code in tools/ and its tests |
| KLayout's Python module ($PYTHON_EXE) | draws the RF cores from the kit's fixed npn13G2 cell and its PCells (`make layout`) and renders their pictures |
| Magic and Netgen | used by `signoff` to extract and compare the drawn cores |
| OpenROAD-flow-scripts in $FLOW_HOME, with OpenROAD and Yosys | takes cal_sar to a routed layout on the ihp-sg13g2 platform and times it (`make flow`) |

On a fresh machine, two commands do everything. The first runs the main job, the whole circuit calibrating itself at the typical corner without mismatch samples and printing its figures, in a few minutes:

```
make calibration
```

The second passes the tests as CI does: it builds cal_sar, draws the cores, runs the measurement tests and runs `signoff run` on every configuration in signoff/ side by side (tiara.toml on all cores but one for each other configuration), and fails unless each verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`:

```
make check
```

`.ci/run` installs the Python packages if they are missing and then calls `make check`. To look at one bench at one corner while you work, use `signoff sim signoff/tiara.toml BENCH --corner tt`.

The longer records run outside CI, and each is one command:

| Command | Runs | Writes |
|---|---|---|
| `make crossings` | every block's short benches and the compression and calibration benches at the seven crossings of bench/crossings.toml, then the start-up cases and the drift deck at tt | build/crossings/ (logs and summary.md, from tools/crossings.py), recorded by hand in doc/crossings.md |
| `make mismatch` | the calibration bench at tt over 200 fixed-seed mismatch samples, and the comparator offset bench over 20 samples at tt, ss_cold and ff_hot | doc/mismatch.md, from tools/mismatch.py |
| `make model-records` | the model bench at tt and -40, 27 and 105 C (MODEL_TEMPS), then the model with each run's parameters: its AM-AM curve, its P1dB and its calibration from 8 to 12 uA of IBIAS | doc/model.md, from tools/model_records.py |
| `make gain-1ps-check` | the calibration bench at tt, and bench/tone_1ps.sp, which plays the same tone at the calibrated code at the calibration bench's step cap and at a 1 ps step | doc/gain_1ps_check.md, from tools/gain_check.py, which fails if the gains differ by more than 0.2 dB |
| `make ground-margin` | sparam, groundloop and kick at the three corners and -40, 27 and 105 C, with the ground return swept from 0.3 to 0.6 nH in 0.05 nH steps (MARGIN_LGND) | doc/ground_margin.md, from tools/ground_margin.py: the largest ground return at which mu >= 1, the ground-loop return ratio < 1 and the kick decays, at each point. It fails on a failed run, not on the rows that the sweep misses past the tolerated ground return |
| `make load-mismatch` | the stepped drive of the compression deck at 3.6 V and the three corners into 50 ohm, a 3:1 load at four phases and the inductive phase at 1.5:1, 2:1 and 2.5:1 (bench/margins.toml, bench compression_load) | doc/load_mismatch.md, from tools/load_mismatch.py: the cascode's Vcb and the Vce peaks at each corner's matched-load P1dB drive |
| `make datasheet-plots RUN="..."` | nothing: it reads the run folders of the last whole signoff run in build/signoff/tiara/spec | the datasheet plots doc/datasheet_*.png, from tools/datasheet_plots.py, each naming RUN in its footer |

The simulation targets take JOBS (default: every core), and the variables at the top of their Makefile rules narrow what runs, for example `make crossings CROSSINGS=ss_cold_hv CROSSING_BENCHES="sparam kick"` or `make mismatch MISMATCH_SAMPLES=4 OFFSET_SAMPLES=4`. Each fails if any run failed, after it has written its summary. On commit 728fc33, `make crossings JOBS=3` took 27 minutes and `make mismatch JOBS=5` 51 minutes, each beside the model work on 8 cores. bench/crossings.toml sits outside signoff/ because CI runs every configuration there. It holds the crossing corners and the benches of signoff/tiara.toml, and no rows, so nothing in it is judged.

## Testbenches

Every bench instantiates tiara_bias with the board of bench/board.spice: the ground return (0.3 nH, the parameter `lgnd`, so that `--at lgnd=0.45n` runs a bench with 0.45 nH), low-pass input (6.5 nH, 0.4 pF) and output matches with Q = 30 inductors, the choke from VCCPA with 1 nF on VCCPA, supply sources with 0.1 ohm and decoupling, and IBIAS and IREF with 300 Mohm and 1 pF beside them.

| Bench | Deck | Figures |
|---|---|---|
| sparam | bench/sparam.sp | S21 and S11 at 2.4 GHz at GAIN high and low from one run (gain_step_db, s21_low_db, s11_low_db, mu_low_min, iq_gain_shift_pct), mu from 0.1 to 10 GHz at the calibrated code and code 63 with the frequency of its least value and its least value from 1 to 5 GHz, the driver's Ic and Vce, VCASC and its sink current, CE Vce |
| compression | bench/compression.sp, post tools/compression.py | output P1dB, peak Vce and Vcb at P1dB drive, power, HD2 3 dB below P1dB, the driver's own compression, the mean currents of every drive step |
| calibration | bench/calibration.sp, post tools/tone.py | DONE, search cycles, Iq error before and after the search, the Rref current, gain of a -25 dBm tone |
| calibration_iref_open | bench/calibration_iref_open.sp | FAULT with IREF open |
| groundloop | bench/groundloop.sp | return ratio of the ground-return loop at the 0.3 nH |
| kick | bench/kick.sp | decay of the ringing after a current kick into VSS |
| comparator_offset | bench/comparator_offset.sp | the comparator's own input offset, by bisection |
| comparator_hold | bench/comparator_hold.sp | decisions that are wrong or do not hold through the rising CLK edge |
| settling | bench/settling.sp | sensed drop 200 ns after the largest code steps |
| transition | bench/transition.sp, post tools/transition.py | GAIN falls at 150 ns and rises at 550 ns under a -25 dBm tone at the calibrated code: the envelope against its final value from 200 ns after each edge, and the largest carrier-period mean of Iq against its mean before the edge |
| loopgain | tools/loopgain.py (command, with the circuit in bench/loopgain.cir) | phase and gain margin of each bias loop at codes 0 and 63, and the least of each over all loops and both codes |
| logic_bench | tb/cal_sar_tb.sv, by tb/run.sh | failed checks of cal_sar searching against the model's plant |
| logic_reset | tb/cal_sar_reset_tb.sv, by tb/run.sh | output bits of cal_sar that are X or Z after reset |
| model | model/model_bench.py (command, with its decks in model/decks/) | the model's P1dB less the transistors' (p1db_error_db), both P1dB figures and each stage's compression, the mean output-stage current at P1dB of both, the misfit of the output stage's clipping fit, and the block figures that set the model's parameters. Its Iq against code goes to iq_code.csv in the run folder, and the model's small-signal gain step beside the whole circuit's (model_gain_step_db, transistor_gain_step_db, gain_step_error_db) |
| model_calibration | model/model_bench.py --calibration | the model's calibrated Iq against IREF x 100 (iq_error_pct), from the block runs of the calibration plant alone (comparator threshold and delay, Iq against code) |
| output_gm | bench/pa_output_gm.sp | pa_output alone (signoff/pa_output.toml): its transconductance at 2.4 GHz into 100 ohm with 0.3 nH in its ground |
| driver_gain | bench/pa_driver_gain.sp | pa_driver alone (signoff/pa_driver.toml): DRIVE over the source EMF at 2.4 GHz into pa_output's input, with 0.3 nH in its ground and a 40 uA sink on PBIAS |
| startup (crossings only) | bench/startup.sp | settled value and settling time of the driver's collector, VCASC, the DAC's REF and VBIAS and Iq after a supply ramp from zero, and the IBIAS pin's peak |
| drift (crossings only) | bench/drift.sp | Iq against its 10 mA target from -40 to 105 C, with the code of a DC trim search at 27 C held |
| compression_load (margin records only) | bench/compression.sp, from bench/margins.toml | the compression deck with `load` set: 0 for 50 ohm, 1 to 4 for 16.7, 150, 30 + j40 and 30 - j40 ohm, 5 to 7 for 40 + j30, 34.5 + j36.2 and 46.2 + j19.2 ohm (2:1, 2.5:1 and 1.5:1 of the inductive phase) at the board port; Gear integration; no post script |
| pa_driver_op (crossings only) | bench/pa_driver_op.sp | DC current of every path of pa_driver at the calibrated code, for doc/current_density.md (run it at ff_hot) |
| tone_1ps (gain check only) | bench/tone_1ps.sp, post tools/tone.py | gain of the calibration tone at the DC trim search's code, at the calibration bench's 0.5 ns step cap and at a 1 ps step |
| calibration_ramp_fast, calibration_ibias_low, calibration_ibias_high, calibration_iref_low, calibration_iref_high (crossings only) | bench/calibration_*.sp | the calibration bench with the supplies ramped in 50 ns, IBIAS 20% low or high, or IREF 10% low or high |
| pa_output_op (crossings only) | bench/pa_output_op.sp | DC current of every path of pa_output at the calibrated code, and the eight collector currents with their spread, for doc/current_density.md |

Some decks run outside CI, from bench/crossings.toml, a configuration with the crossing corners of the specification's ranges and no locked rows: bench/startup.sp (start-up of each self-biased block from a supply ramp), bench/drift.sp (Iq over -40 to 105 C with the code calibrated at 27 C held), the calibration cases with a 50 ns supply ramp, IBIAS 20% low and high, and IREF 10% low and high, and bench/pa_output_op.sp (the DC currents of pa_output, run at ff_hot, which the configuration copies from the sign-off corners). Run one of them with `signoff sim bench/crossings.toml BENCH --corner CORNER`. `make crossings` runs all of them but pa_output_op, and doc/crossings.md records what was run.

The small-signal and compression benches find the calibrated code with a DC bisection in the deck. The compression drive is written by `make schedule` (tools/schedule.py): 1 dB steps of 20 carrier periods from -26 to -4 dBm, with the steps from -16 to -5 dBm held for 60 periods (25 ns) so that both stages' mean currents settle before they are read. In the runs of the driver's note the mean output current moved by less than 0.2% between 10-period windows after the first 30 periods of a held step. The post script fails the run if a held step's mean currents still move by 0.5% or more, or if the step at the P1dB drive or the step 3 dB below it is not a held one.

The calibration bench ramps the supplies from zero in 0.5 us (the board's `tramp`), releases RST_N at 0.8 us, reads Iq 0.25 us after DONE, takes its error against IREF x Rref / Rsense (10 mA at 100 uA) and then applies a -25 dBm tone for 20 carrier periods. The time step is capped at 0.5 ns and truncation control refines it at the clock edges and under the tone. At tt this cap gave the same Iq error (-0.115%) and tone gain (19.52 dB) as a 0.1 ns cap, in 56 s instead of 149 s (`signoff sim signoff/tiara.toml calibration --corner tt` with each cap on commit e176829, RF cores extracted), and `make gain-1ps-check` puts its gain 0.022 dB from a 1 ps run (doc/gain_1ps_check.md). One compression run on the two extracted cores took about 3.6 minutes on that commit. One model bench run took 5.4 minutes at tt (the 27 C run of `make model-records` on commit f798d03), 5.5 minutes at ss_cold and 5.6 minutes at ff_hot (`signoff sim signoff/tiara.toml model --corner ss_cold,ff_hot -j 2` on commit f21f734), each beside other simulations on the machine. The three driver runs at 8, 10 and 12 uA take about 4 of those minutes, and the bench took 3.8 minutes at tt before the driver was run at three IBIAS values. Its transistor run holds only a small-signal step and four held steps around the model's P1dB drive. The model_calibration bench makes only the comparator's DC and delay runs and the Iq runs, and took 11 to 17 s a corner on commit f798d03.

### Bias loops

The loopgain bench shows the stability of the four feedback loops of the bias blocks directly, not only through the settling bench's step response. tools/loopgain.py reads the cells' netlist from signoff ($SIGNOFF_NETLIST), finds each loop's break by the model and the nets of a device's terminals (so it also works on an extracted netlist, whose devices are renumbered), moves that terminal onto a probe and runs the whole circuit with the board in one ngspice deck. The probe is a 0 V source in series with the terminal and a 0 A source into the device's side, so the operating point is unchanged. The code is forced with the levels of bench/code_drive.inc (EN low), and each loop is swept from 10 Hz to 100 GHz at 50 points a decade at codes 0 and 63.

| Loop | Break | Measure |
|---|---|---|
| dac_mirror | bias_dac: base of XQFOLLOW on ref (ref, follower, VBIAS, ballast chain, bref, XQREF, cref, XRCREF, with the PMOS fold and XCCOMP at ref) | Tian's return ratio |
| dac_gate | bias_dac: gate of XMFOLLOW on IBIAS (IBIAS, gate-line follower, ngate, XMIN's gate, XMIN's drain) | Tian's return ratio |
| vcasc | pa_output: emitter of XQF on vcasc (divider, follower, both bypass MIMs, pull-down, cascode bases) | load over follower impedance at the emitter lead |
| driver_bias | pa_driver: the end of XRB on base (XMP1's current into OUT, XRB, the base of XQ1) | Tian's return ratio |

Tian's return ratio comes from two AC runs, one with 1 V in the probe and one with 1 A into the device's side, and it holds for any break through which the whole loop passes. A follower's feedback lies in its own Vbe, so no wire breaks it, and the two sides of its emitter lead are one-ports whose Tian ratio is zero. Its loop gain is therefore the voltage-injection ratio, the load's impedance over the follower's (gm times the load at low frequency). Every reading is taken against the cell's own VSS, and the injected current returns to it. Against the board ground the vcasc ratio also carries the ground-return loop through the 0.3 nH, which the ground-loop rows cover.

The phase margin is the least distance of the phase from -180 degrees over every crossing of |T| = 1. The gain margin is the least factor by which the loop gain may rise or fall before the Nyquist curve meets -1, read wherever the curve crosses the negative real axis. The run prints a note, and never passes silently, in these cases:

| Case | Printed |
|---|---|
| the phase never reaches -180 degrees while the magnitude of T is below 1 | the gain margin as the inverse of that magnitude at 100 GHz, a lower bound, which must be at least 20 dB or the run fails |
| the magnitude of T still at or above 1 at 100 GHz | the run fails |
| the magnitude of T below 1 at 10 Hz, or T neither in phase nor in antiphase there | the run fails (a probe with its sides swapped reads about -0.5) |
| T negative at 10 Hz | one open-loop right-half-plane pole is assumed, the run fails unless 1 + T circles zero once counterclockwise, and the gain margin also counts the fall of the loop gain to 1 at 10 Hz |
| 1 + T circling zero any other number of times | the run fails as unstable |

T is negative at low frequency in two places, and both come from an HBT's self-heating, which is slow enough to act below about 1 MHz. In dac_mirror at code 63 and -40 C (every corner) the reference XQREF does it, and in driver_bias at tt and -40 C and at ff_hot (every temperature) the driver XQ1 does it. With `selft=0` on that one device T turns positive (53 dB at tt and -40 C, 49 dB at ff_hot and 27 C), and a current kick into the probe of dac_mirror at tt, -40 C and code 63 died away within 10 us of a transient run. The unity crossings lie at 2.6 to 1300 MHz, far above the thermal pole.

The rows bias_loop_phase_margin (at least 45 degrees) and bias_loop_gain_margin (at least 10 dB) are judged at the three corners and at -40, 27 and 105 C. The table gives the least phase margin of each loop over both codes and the least gain margin over all loops, from `signoff sim signoff/tiara.toml loopgain --corner tt,ss_cold,ff_hot --at temp=-40,27,105 -j 2` on commit 06a82f0, with pa_driver and pa_output extracted (capacitance only) and bias_dac and sense_comparator as schematics. The table predates the change of the gain-setting resistors to rppd and was not made again. The clean-clone CI run of commit f9211b6, on the current design, reads a least phase margin of 50.8 degrees (ff_hot, 105 C) and a least gain margin of 22.1 dB (ff_hot, -40 C).

| Corner | Temperature (C) | dac_mirror PM (deg) | dac_gate PM (deg) | vcasc PM (deg) | driver_bias PM (deg) | Least gain margin (dB) |
|---|---|---|---|---|---|---|
| tt | -40 | 60.1 | 63.3 | 92.2 | 90.6 | 22.5 (dac_gate, code 63) |
| tt | 27 | 59.4 | 63.9 | 92.5 | 91.9 | 22.6 (dac_gate, code 63) |
| tt | 105 | 57.1 | 64.5 | 93.0 | 94.3 | 22.7 (dac_gate, code 63) |
| ss_cold | -40 | 62.9 | 64.3 | 92.4 | 92.1 | 22.8 (dac_gate, code 63) |
| ss_cold | 27 | 62.9 | 65.0 | 92.8 | 100.6 | 22.9 (dac_gate, code 63) |
| ss_cold | 105 | 62.6 | 65.6 | 93.4 | 106.8 | 23.1 (dac_gate, code 63) |
| ff_hot | -40 | 56.8 | 62.3 | 91.8 | 90.2 | 22.1 (dac_gate, code 63) |
| ff_hot | 27 | 54.9 | 63.0 | 92.2 | 91.0 | 22.3 (dac_gate, code 63) |
| ff_hot | 105 | 49.9 | 63.6 | 92.7 | 91.9 | 22.4 (dac_gate, code 63) |

The thinnest point is dac_mirror at ff_hot and 105 C, 4.9 degrees above the row. The gate-line loop sets the least gain margin everywhere, at its -180 degree crossing near 25 MHz. Each point takes about 11 s (ngspice runs the 16 sweeps in about 8 s). The overshoot of Iq in the settling bench comes from the DAC cells' switching charge rather than from these loops (see the note on the overshoot of Iq after a code step).

### Calibration logic

cal_sar is verified in Icarus by two testbenches in tb/. Both are command benches of signoff/tiara.toml that run at tt alone, because the RTL has no process corner. tb/run.sh compiles a testbench with rtl/cal_sar.sv and model/tiara_model.sv into $SIGNOFF_DIR (build/ when it is unset) and runs it. It fails when the compilation fails or when the run ends before it prints its figure, while a failed check is only counted in the figure. Run both with

```
make logic
```

which calls `signoff sim` on logic_bench and logic_reset, fails if a row is missed and leaves each testbench's log with one line for each case in build/logic/spec/BENCH/tt/. No build step is needed, because tb/run.sh compiles cal_sar from source.

The testbench tb/cal_sar_tb.sv runs cal_sar against the model's tiara_plant with its default parameters, at a 2 MHz CLK. RST_N is released on a falling CLK edge unless a case says otherwise. The comparator's target is moved with IREF. GAIN toggles every 230 ns through every search but the last two, so it changes at least twice within each trial and drifts across every phase of CLK. The testbench prints `failures`, the number of checks that failed.

| Cases | Expected end |
|---|---|
| 189 targets, a quarter, a half and three quarters of a step above the Iq of each code from 0 to 62 | the ideal code |
| 10 targets from a quarter step to 16 steps below code 0 and above code 63, and IREF open | code 0 or 63 with FAULT |
| CMP stuck at 0 and at 1, forced between plant and cal_sar | code 63 and code 0, both with FAULT |
| RST_N asserted 99 ns (CLK high) and 349 ns (CLK low) after each of rising edges 1 to 8, then a new search | reset values 1 ns after RST_N falls, then the ideal code |
| CLK stopped for 5 us after each of rising edges 1 to 7, held high, or held low after the next falling edge | outputs held through the stop, then the ideal code |
| RST_N released at 19 phases of CLK: 1, 10, 50 and 100 ps and 1 ns after a rising edge, at eighths of the period, 0.1 ns either side of the falling edge, and 1 ns, 100, 50, 10 and 1 ps before a rising edge | the ideal code, DONE on the 8th rising edge after the release |
| the bit under trial cleared (trial forced to 0 for 1 ns, then released) 100 ns after each of rising edges 2 to 7, with EN high | EN still high, then the search starts again at code 32 and ends at the ideal code with DONE on rising edge k + 7 after a clear after edge k |
| GAIN held low through a search | gain_held high up to DONE, low on the 9th rising edge |
| GAIN stepped after DONE, 1 ps, 0.1 ns, 1 ns, 125 ns, 250 ns, 375 ns, 499.9 ns and 499.999 ns after a rising edge, twice at each phase so that it rises and falls | gain_held follows on the 3rd rising edge after the step |

In every search the testbench checks that no output is X or Z after each rising edge, that EN is low after the first rising edge after the release and high from the second until DONE, that DONE rises on the 8th rising edge after the release (the specification allows 8 cycles), that the code equals the ideal code and that FAULT is high exactly when the code is 0 or 63. EN must be low with DONE, and code, DONE and FAULT must hold for two more cycles. gain_held must be high after every rising edge up to and including the one that raises DONE, and reset must set it high. Through the whole run a monitor checks every change of gain_held outside reset: it may change only on a rising CLK edge at which EN was low before the edge and is still low after it.

The targets a quarter, a half and three quarters of a step above the current at code 0 end at code 0 with FAULT, like the targets below code 0. FAULT therefore also marks a target that lies within one step of code 0's current.

A cleared trial holds EN high with no bit under trial, which in a search without a way out keeps DONE low for ever and the DAC's half-step cell off. It can arise from an upset, and in an earlier cal_sar, whose reset was released straight into every flip-flop, from a release close to a rising edge (see the note on the reset release that locks the search). cal_sar restarts the search from code 32 on the next rising edge whenever EN is high and no bit is under trial. The ideal code is the largest code whose Iq is at or below the plant's threshold, or code 0 when no code qualifies. Iq is tabulated from the model's own tiara_iq with the half step off, as during a search. The tolerance is zero codes, because the model's comparator has neither noise nor hysteresis and every target lies at least a quarter step from the Iq of a code. A search without DONE counts as failed checks, and a run that has not ended after 50 ms of simulated time prints its figure with one more failure.

The reset test tb/cal_sar_reset_tb.sv powers cal_sar up nine times: with CLK running, stopped low and stopped high, each with CMP from the plant and with CMP held at X, with CLK running and GAIN held at X, and with CLK running and RST_N released 1 ps before and 1 ps after a rising edge. Every input is X until a case starts. RST_N is then asserted for 2 us and GAIN is driven low, unless the case holds it at X. RST_N is released on a falling CLK edge when CLK runs, unless the case names another instant, and a stopped CLK starts 1 us after the release. The test prints `unknown_outputs`, the number of output bits (code[5:0], EN, DONE, FAULT, gain_held) that are X or Z at these instants:

| Instant | Cases |
|---|---|
| 1 ns after RST_N falls | all |
| at the release of RST_N, and 1 ns after it | all |
| 1 us after the release, before a stopped CLK starts | CLK stopped |
| 1 ns after rising edges 1 and 2 after the release, which only move the synchroniser and raise EN | all |
| 1 ns after rising edges 3 to 8, through DONE | CMP from the plant |
| 1 ns after rising edges 9 and 10, where gain_held takes GAIN | CMP from the plant, GAIN driven |

With CMP at X the code after the third rising edge depends on CMP and is X by design, so those cases end after the second edge. With GAIN at X, gain_held must stay high through DONE, and it takes the X on the edge after DONE by design. Note that the flip-flops of cal_sar act on an edge of RST_N or CLK, so in simulation a reset that is already low at time zero leaves every output X until the first rising CLK edge. The test therefore drives RST_N low after the inputs have been X, as a pin does while the logic supply comes up.

The planted fault tests/faults/fault_from_undecided_code.patch takes FAULT from the code before bit 0 is decided. It is caught by logic_bench, which then reads `failures = 13` (the searches that end at code 0 or 62), against 0 without it (tb/cal_sar_tb.sv built by hand with the patched cal_sar on commit 9eff80b).

| Row | Figure | Limit | Cases |
|---|---|---|---|
| logic_bench | 0 | at most 0 | 275 cases (259 searches and 16 GAIN steps), 9089 checks |
| logic_reset | 0 | at most 0 | 9 power-ups, 94 instants |

Both figures come from `signoff sim signoff/tiara.toml logic_bench logic_reset --corner tt` on commit 9eff80b, from RTL in Icarus 13 with the model's plant.

## Calibration logic flow

flow/run.sh takes cal_sar from rtl/cal_sar.sv to a routed GDS with the stock OpenROAD-flow-scripts in $FLOW_HOME on its ihp-sg13g2 platform, then times the routed block at each corner and prints the figures of the rows logic_setup_slow to logic_route and logic_recovery_slow to logic_removal_fast. Run it with:

```
make flow
```

It empties and uses build/flow/orfs, or $SIGNOFF_DIR/orfs when signoff runs it as the command bench logic_flow, on FLOW_CORES cores (default 2). `signoff sim signoff/tiara.toml logic_flow --corner tt` runs the same script and judges the nine rows. The flow's own `make lvs` fails as installed, and neither DRC nor LVS of this block is a row, so the script calls neither.

Yosys reads the SystemVerilog with its built-in slang frontend (SYNTH_HDL_FRONTEND = slang). The flow repairs timing at two corners that span the VDD_LOGIC range:

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C |

flow/constraint.sdc holds these constraints:

| Port | Constraint |
|---|---|
| clk | 500 ns period (2 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| cmp | valid 0 to 20 ns after the falling CLK edge, sampled on the next rising edge (the slowest decision in the crossings record took 10.5 ns) |
| rst_n, gain | asynchronous, a false path into their synchronisers |
| code, en, done, fault, gain_held | valid within 20 ns of the rising edge, with 0.2 pF on each code bit (the largest DAC switch gate), 0.02 pF on en and gain_held and 0.01 pF on done and fault |

rst_n only clears the two flip-flops of the reset synchroniser, and gain only reaches the first flip-flop of its own, so neither is timed. OpenSTA's check_setup therefore names gain and rst_n as inputs without an input delay and the D pin of gain's first flip-flop as an unconstrained endpoint. The synchroniser's output clears and releases every other flip-flop. That release leaves a flip-flop just after a rising edge and is timed against the next rising edge (recovery) and against the same edge (removal).

Every cell and net delay is derated by 5% (late 1.05, early 0.95) in the SDC, so both the flow's repair and the printed slack include it. After the flow, flow/slack.tcl opens the final database with one corner's Liberty alone, reads the SDC and the parasitics that the flow extracted with OpenRCX (the platform has one set of RC rules, used at both corners), fails if a loaded net has no parasitics, and prints the worst setup and hold slack. It then prints the worst recovery and removal slack (OpenSTA's asynchronous path group, with sta_recovery_removal_checks_enabled set), and fails unless every flip-flop with an asynchronous pin, other than the synchroniser's two, carries both checks. The setup and hold figures also cover these checks, because they are the worst over every path group. route_violations is the count in detailed routing's report, which must agree with the router's last count in its log. The script exits non-zero when the flow fails or any figure is missing.

On commit c5ad916, `signoff sim signoff/tiara.toml logic_flow --corner tt` took 66 s on 2 cores of the shared machine and read these figures from the routed layout with extracted parasitics:

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 17.994 ns |
| hold_slack_slow_ns | 0.371 ns |
| recovery_slack_slow_ns | 498.296 ns |
| removal_slack_slow_ns | 0.504 ns |
| setup_slack_fast_ns | 19.054 ns |
| hold_slack_fast_ns | 0.128 ns |
| recovery_slack_fast_ns | 499.178 ns |
| removal_slack_fast_ns | 0.174 ns |
| route_violations | 0 |

The worst setup paths are the code outputs against their 20 ns budget. The worst hold paths run between registers, and the worst removal paths from the synchroniser's output to the flip-flops of gain. Recovery and removal were checked at 17 flip-flops at each corner. The release of the synchroniser's own two flip-flops by rst_n is not timed, because rst_n may rise at any instant. A release within their recovery or removal window can leave the first one metastable, and the second one then has a whole CLK period for it to resolve. The same holds for gain. The flow can't rate this: the kit's Liberty gives no resolution time, so no figure covers the metastability of either synchroniser. EN is the AND of the synchroniser's output and the inverse of DONE, and DONE is cleared by that output, so EN can't pulse when RST_N falls. Static timing does not check this either.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file, with the reason for each size beside the device |
| bench/ | the board and the ngspice decks, the generated compression drive, and crossings.toml, the configuration of the crossings |
| rtl/ | cal_sar |
| tb/ | the logic testbench and reset test of cal_sar, and tb/run.sh, which compiles and runs either in Icarus |
| flow/ | the OpenROAD flow of cal_sar: config.mk, constraint.sdc, the track and global-routing scripts, run.sh and slack.tcl |
| layout/ | one KLayout script for each drawn core (`make layout` writes build/gds/, never committed) and the picture script |
| tools/, tests/ | the measurement code (FFT over whole carrier periods, P1dB interpolation, peak readings), the summaries of the crossing and mismatch runs, and their tests |
| signoff/ | tiara.toml (with the planted faults in the stability network, in the comparator's reference resistor and in cal_sar), the copied tiara.limits.toml, pa_driver.toml and pa_output.toml (each drawn core on its own: DRC, LVS and its row, and pa_output's layout fault), and pending, the list of everything that is not built or not met yet |
| model/ | the real-number model (tiara_model.sv), its testbench, and the model bench with its block decks |
| doc/ | design_review.rst, crossings.md and mismatch.md with the records of the longer runs, current_density.md with the DC current and capacity of every path of the drawn cores, notes/ with one note for each design failure met, pa_driver.png and pa_output.png (made by `make layout-pictures` from the GDS) |

## Open items

signoff/pending lists every row, part and planted fault that is not built or not met yet, and CI prints it. Every row and planted fault of the specification is built. One row of the specification, model_p1db, and the project's row model_degeneration_fit are listed as not met: both are met at tt, and both give no value at ss_cold, where the model bench's driver transient at 8 uA stops at its first step (doc/notes/model_driver_gain_low.md). The list also holds one item of the project's own: the cascode's Vcb into a mismatched load, which exceeds the 3.5 V budget of the plan (doc/load_mismatch.md, doc/notes/load_mismatch_clamp.md). The specification's switched-gain step is built, and its rows (gain_step and the rows at GAIN low) are project rows of tiara.toml. Power-down (TXON) of the plan is not built yet. Both RF cores are drawn and extracted, so every row of tiara.toml is judged with them extracted, while bias_dac and sense_comparator are simulated as schematics with estimated wire loads.

These were not checked: the voltages across the sg13_hv devices against the kit's safe operating area (during the supply ramp the IBIAS pin peaks at 4.87 V at ss_cold_hv with both supplies ramped together, and the DAC's input device sees 3.98 V from drain to source, from the startup deck of `make crossings` on commit 728fc33 with the RF cores extracted; while VCC is up and VDD_LOGIC is low, the DAC's input switch is off and the pin rises further, to the compliance of the IBIAS source, for as long as VDD_LOGIC stays low), and the amplifier's noise. The flow times both of its corners with the platform's one set of RC rules. The crossing and mismatch records (doc/crossings.md, doc/mismatch.md) were made on commit 728fc33, before the gain-setting resistors moved to rppd, and were not run again on this design. pa_output's VSS pin sits at the end of the array beside the bias block, not at its middle as the floor plan first placed it, so that the bias currents return to it without running under the array.
