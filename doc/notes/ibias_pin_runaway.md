# First operating point failed at slow transistors with fast passives

## Symptom
At slow HBT and MOS with fast resistors and MIMs, -40 C and 3.0 V (corner ss_fastrc_cold_lv of bench/crossings.toml), the sparam deck's first operating point, at code 0, failed dynamic gmin stepping, true gmin stepping and source stepping, and converged only by ngspice's transient fallback (`signoff sim bench/crossings.toml sparam --corner ss_fastrc_cold_lv`, schematic). The log also held the warning that the HBT temperature limiting function received NaN. The later operating points of the trim search converged by gmin stepping, and the figures were plausible (code 41, S21 17.08 dB).

## Cause
The IBIAS pin had no path of its own. The 10 uA bench source flows into the drain of the DAC's input device, whose gate line is driven by an NMOS follower with its drain at VCC. Until VCC is high enough for that follower to conduct, nothing but the 300 Mohm beside the source and junction leakage holds the pin, so it flies up. A DC sweep of VCC from 0 to 3.0 V at this corner (plain ngspice on the deck signoff wrote for the sparam run, schematic) put IBIAS at 14.2 V for VCC up to 0.6 V, falling to 2.3 V only above 1.2 V. Source stepping ramps VCC and IBIAS together from zero and must cross that region, and Newton's first iterations start with every MOS off, where the pin sees a current source into a teraohm. The startup deck shows that the same happens in a real power-up: with the supplies ramped in 0.5 us the pin peaked at 14.2 V (`signoff sim bench/crossings.toml startup --corner ss_fastrc_cold_lv`, schematic, before the fix).

Other small changes to the circuit also let this one operating point converge, such as removing any one block or adding a nodeset, so the failure was marginal. The pin's runaway was the only fault in the circuit among them, and it is also an over-voltage on the follower's gate.

The NaN warning is not the cause. It is printed at the first iteration of every deck with the bias DAC in place, at tt as well, and it stays after the fix.

## Fix
Two stacked diode-connected sg13_hv NMOS (1 um by 1 um) now run from IBIAS to the DAC's gate line in bias_dac. In operation they see about the follower's Vgs and leak 0.6 nA at ff_hot and 3.6 V, which is 0.006% of IBIAS (plain ngspice operating point, schematic). When VCC is low they carry IBIAS to the gate line and its 40 uA sink.

With the clamp, at the same corner (schematic):
- The DC sweep of VCC keeps IBIAS at or below 3.4 V.
- The operating point with gmin stepping switched off converges by source stepping, where it failed before.
- The sparam deck's first operating point converges by dynamic gmin stepping, without the transient fallback, and every sparam figure is unchanged (code 41, S21 17.077 dB, mu_min 1.0078). At tt the sparam figures are unchanged as well.
- In the startup deck IBIAS peaks at 4.47 V during the 0.5 us ramp, with at most 2.69 V from gate to source on the follower, and settles at 2.277 V as before.
