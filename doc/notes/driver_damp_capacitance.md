# Driver stability follows the current source's drain capacitance

## Symptom
When pa_driver was drawn, its estimated wire loads were removed and the junction areas of XMP1 were set to the drawn ones. `signoff sim signoff/tiara.toml sparam --corner ff_hot` on that schematic (tiara.toml without the layout key of pa_driver, pa_output extracted) then gave mu of 0.936 at -40 C (3.2 GHz) and 0.976 at 27 C.

## Cause
The interstage damping relies on the drain capacitance of XMP1 to VCC at node damp. The old junction areas (ad = as = 537.6 um2, 0.6 um of drain for each finger) gave 0.35 pF at 2.4 GHz and 1.9 V on damp (tt, one ngspice op and ac of XMP1 alone). The drawn fingers share their diffusion strips (ad = as = 170.24 um2 in all), and their drain capacitance is 0.21 pF. Without the wire loads but with the old areas, mu at ff_hot and -40 C was 0.999, and with both it was 1.0042.

## Fix
The extraction supplies the wiring at damp (about 55 fF to VCC). With pa_driver extracted, `signoff sim signoff/tiara.toml sparam --corner ff_hot` gives mu of at least 1.0047 (-40 C, 3.0 GHz), and the row holds at every corner. Note that a run on the schematic of pa_driver (`--schematic`, or without its layout key) no longer represents damp and reads mu below 1 at ff_hot. The margin is small, so a change of XMP1's finger count, XRDMP or the drain wiring must be checked on the extraction at ff_hot and -40 C.

XMP1 was later redrawn as 47 fingers of 27.6 um for 6.1 mA (see the note on the driver bias from a current source), which changes its drain area and perimeter. On that extraction the clean-clone CI run of commit 242dae4 read mu of 1.0077 at ff_hot and -40 C, the least over the three corners and temperatures. The drain capacitance of the new drawing was not measured on its own.

XRDMP was later redrawn as a 9 um rppd with a wider drain bar and riser, so that it carries the collector current (see the note on the driver damping resistor). On that extraction (commit 970208c) mu reads 1.0078 at ff_hot and -40 C, and its least value from 1 to 5 GHz fell from 1.046 to 1.022.
