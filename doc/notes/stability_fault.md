# Planted fault: supply bypass without its damping resistor

## Slip
The planted circuit fault supply_bypass_undamped draws the damped supply bypass of pa_output without its 70 ohm series resistor, so the 4 pF MIM sits straight from VCC to VSS. The patch changes the layout script and the schematic together, so LVS still matches and the extraction carries the slip. The tiara configuration expects it to fail the mu row.

A designer can easily make this slip, because a MIM from the supply to ground is the usual on-chip decoupling, and the resistor looks like a part that only costs area. On this IP it is not, because the board holds VCC at the bench ground, so an undamped MIM forms a tank with the 0.3 nH ground return (see the note on the on-chip supply bypass resonance).

## Catch
With the patch, mu falls to its least value near 3.4 GHz instead of at 10 GHz. The figures below come from the extracted pa_output (capacitance only), with the schematics of the other blocks, on commit b1b8140 without and with the patch. Each was made with `make layout` followed by `signoff sim signoff/tiara.toml sparam --corner CORNER`.

| Corner | Temperature | mu without the patch | mu with the patch |
|---|---|---|---|
| tt | -40 C | 1.0085 | 1.0077 |
| tt | 27 C | 1.0091 | 0.904 |
| tt | 105 C | 1.0094 | 0.799 |
| ff_hot | -40 C | 1.0080 | 0.945 |
| ff_hot | 27 C | 1.0088 | 0.526 |
| ff_hot | 105 C | 1.0093 | 0.206 |
| ss_cold | all three | 1.0089 to 1.0093 | 1.0081 to 1.0082 |

The sign-off run of the faults alone (`signoff run signoff/tiara.toml --only faults -j 2`) reported the fault as caught by spec:mu, with 5 of the 9 values outside and the lowest at 0.206 (ff_hot, 105 C). It took 19 minutes.

The other stability rows do not see this slip. At tt the extracted ground_loop stays at 0.414 and ground_loop_crossing at 0.193, because the groundloop bench sums only the currents that the transistors return into VSS. The kick ratio rises from 1.1e-6 to 7.7e-3 but stays far below 1.

## Candidates that were not caught
Each was tried on the schematic (`signoff sim ... --schematic`) at tt and ff_hot, with the sparam, groundloop and kick benches. None failed any row, and the figures stayed close to the clean schematic.

| Slip | Least mu | Largest ground_loop | Largest ground_loop_crossing | kick_decay |
|---|---|---|---|---|
| none (clean schematic) | 1.0080 | 0.528 | 0.418 | 1.1e-6 |
| VCASC bypass (XCCASC1, XCCASC2) left out | 1.0078 | 0.531 | 0.420 | 1.1e-6 |
| VCASC bypass returned to VCC | 1.0079 | 0.619 | 0.412 | 1.0e-6 |
| output snubber returned to VSS | 1.0089 | 0.527 | 0.418 | 1.2e-6 |
| output snubber without its 80 ohm resistor | 1.0042 | 0.528 | 0.418 | 1.1e-6 |

The output snubber was once returned to VSS and did lower mu (see the note on the output snubber returned to VSS), but at its present 80 ohm and 0.2 pF the return no longer shows in any row.
