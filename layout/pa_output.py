# PA output stage layout

import sys

from drawing import begin, box, fixed_npn, label, no_fill, pcell, place, stack, via_array, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_output.gds"

UNITS = 8
PITCH = 30.0

top = begin("pa_output")
npn = fixed_npn()


# npn13G2 pins, relative to the cell origin
def npn_cell(x, y):
    place(npn, x, y)
    return {"E": (x - 0.925, y - 0.77, x + 0.925, y + 0.785),
            "B": (x - 0.965, y - 1.26, x + 0.975, y - 1.01),
            "C": (x - 0.975, y + 1.01, x + 0.975, y + 1.26)}


def strip_vias(x, y1, y2):
    # one via row on a 0.25 um strip, enclosed by 0.03 um across it
    via_array("M1", x - 0.8, y1, x + 0.8, y2, inset_y=0.02)


# Devices, each created once
emitter_resistor = pcell("rppd", w=8, l=2.2)
ballast_resistor = pcell("rppd", w=1, l=7.5)
coupling_cap = pcell("cmim", w=26, l=26)
cascode_bypass = pcell("cmim", w=117, l=27.3)
divider_top = pcell("rppd", w=1, l=12.9)
divider_low = pcell("rppd", w=1, l=19.4)
divider_cap = pcell("cmim", w=60, l=60)
pulldown = pcell("rppd", w=5, l=12.86)
snubber_resistor = pcell("rsil", w=4, l=44.6)
snubber_cap = pcell("cmim", w=11.5, l=11.5)
bypass_resistor = pcell("rsil", w=2, l=18.9)
bypass_cap = pcell("cmim", w=52, l=52)
ground_tap = pcell("ptap1", w=28, l=1)
row_tap = pcell("ptap1", w=226, l=1)
bias_tap = pcell("ptap1", w=1, l=46.4)
follower_tap = pcell("ptap1", w=30.5, l=1)

# Floor plan heights
GROUND = (44.0, 54.0)
TOP_GROUND = (44.0, 64.0)
BIAS_GROUND = (46.0, 54.0)
VBIAS_BUS = (56.0, 57.5)
Y_CE = 76.6
Y_CASCODE = 114.0
MIM_ROW = 16.0
BYPASS_ROW = 82.1
OUT_BAR = (114.5, 120.5)
VCC_BAR = (124.0, 128.0)
RIGHT = 414.0
LEFT = -18.0

# Ground tree, its root and the VSS pin
LEAF = 3.85
ROOT = 3.5 * PITCH + LEAF
PIN = (222.0, 232.0)

# Draw one unit eight times
for unit in range(UNITS):
    x0 = unit * PITCH
    xa, xb = x0, x0 + 7.7
    n = unit + 1

    # Common-emitter pair and its cascode pair
    ce = [npn_cell(x, Y_CE) for x in (xa, xb)]
    cascode = [npn_cell(x, Y_CASCODE) for x in (xa, xb)]

    # Emitters join and return through the emitter resistor to the ground tree
    box("M2", xa - 0.925, Y_CE - 0.77, xb + 0.925, Y_CE + 0.785)
    place(emitter_resistor, x0 - 0.15, 55.0)
    box("M1", x0 - 0.13, 57.33, x0 + 7.83, 57.63)
    box("M1", x0 + 2.87, 57.33, x0 + 4.83, 73.0)  # 1.2 mA, 1.96 um Metal1
    via_array("M1", x0 + 2.87, 72.27, x0 + 4.83, 73.0, inset_y=0.03)  # 1.2 mA, 8 Via1
    box("M2", x0 + 2.85, 72.27, x0 + 4.85, Y_CE + 0.785)  # 1.2 mA, 2 um Metal2
    box("M1", x0 - 0.13, GROUND[1] - 0.5, x0 + 7.83, 54.87)  # 1.2 mA, 7.96 um Metal1
    label("M2", f"e{n}", x0 + 3.85, 74.0)

    # Bases, ballast resistor from VBIAS and coupling MIM
    box("M1", x0 - 7.2, Y_CE - 2.2, xb + 0.975, Y_CE - 1.01)
    label("M1", f"b{n}", x0 - 5.5, Y_CE - 1.6)
    place(ballast_resistor, x0 - 7.2, 60.0)
    box("M1", x0 - 7.18, VBIAS_BUS[0], x0 - 6.22, 59.87)
    stack("M1", "M3", x0 - 7.2, VBIAS_BUS[0], x0 - 6.2, VBIAS_BUS[1])
    box("M1", x0 - 7.18, 67.63, x0 - 6.22, Y_CE - 1.01)
    place(coupling_cap, x0 - 11.1, MIM_ROW)
    box("M5", x0 - 4.9, MIM_ROW + 26.0, x0 - 3.9, Y_CE - 1.01)
    stack("M1", "M5", x0 - 4.9, Y_CE - 2.2, x0 - 3.9, Y_CE - 1.01)

    # Collectors feed the cascode emitters
    for device in ce:
        x = device["C"][0] + 0.975
        strip_vias(x, *device["C"][1::2])  # 0.6 mA, 3 Via1
        box("M2", x - 0.925, Y_CE + 1.035, x + 0.925, Y_CASCODE)  # 0.6 mA, 1.85 um Metal2
    box("M2", xa - 0.925, Y_CE + 3.95, xb + 0.925, Y_CE + 4.75)
    label("M2", f"c{n}", xa, Y_CE + 4.35)

    # Cascode collectors rise to the OUT bar
    for device in cascode:
        x = device["C"][0] + 0.975
        strip_vias(x, *device["C"][1::2])  # 0.6 mA, 3 Via1
        stack("M2", "M5", x - 0.925, Y_CASCODE + 1.035, x + 0.925, Y_CASCODE + 3.3)  # 0.6 mA, 20 vias a level
        via_array("M5", x - 0.925, Y_CASCODE + 1.035, x + 0.925, Y_CASCODE + 3.3)  # 0.6 mA, 2 TopVia1
        via_array("TM1", x - 1.2, Y_CASCODE + 1.0, x + 1.2, Y_CASCODE + 3.4)  # 0.6 mA, 1 TopVia2

    # Cascode bases reach the bypass plate in the gap between units
    stack("M1", "M5", x0 + 12.5, Y_CASCODE - 2.2, x0 + 14.5, Y_CASCODE - 1.01)
    box("M5", x0 + 12.5, BYPASS_ROW, x0 + 14.5, Y_CASCODE - 1.01)

# Cascode base line, OUT bars
box("M1", -3.35, Y_CASCODE - 2.2, (UNITS - 1) * PITCH + 14.5, Y_CASCODE - 1.01)
label("M1", "VCASC", 13.5, Y_CASCODE - 1.6)
box("TM1", -3.0, Y_CASCODE + 1.0, (UNITS - 1) * PITCH + 11.0, Y_CASCODE + 3.4)  # 10 mA, 2.4 um TopMetal1
box("TM2", -3.0, OUT_BAR[0], RIGHT, OUT_BAR[1])  # 10 mA, 6 um TopMetal2
label("TM2", "OUT", RIGHT - 2.0, sum(OUT_BAR) / 2, port=True)

# Ground tree under the units
# Each level joins two returns of the level below at its middle, so every emitter sees the same metal
# to the root. Nothing else returns DC through the tree.
for pair in range(UNITS // 2):
    middle = 2 * pair * PITCH + LEAF + PITCH / 2
    stack("M1", "M2", middle - 16.0, GROUND[0], middle + 16.0, GROUND[1])  # 1.2 mA, 10 um Metal1 and Metal2
    place(ground_tap, middle - 14.0, GROUND[0] + 1.0)
    via_array("M2", middle - 2.0, GROUND[0], middle + 2.0, GROUND[1])  # 2.5 mA, 168 Via2
for quad in range(UNITS // 4):
    middle = 4 * quad * PITCH + LEAF + 1.5 * PITCH
    box("M3", middle - 32.0, GROUND[0], middle + 32.0, GROUND[1])  # 2.5 mA, 10 um Metal3
    box("M4", middle - 32.0, TOP_GROUND[0], middle + 32.0, TOP_GROUND[1])  # and 20 um Metal4
    via_array("M3", middle - 32.0, GROUND[0], middle + 32.0, GROUND[1])
    stack("M4", "TM1", middle - 2.0, GROUND[0], middle + 2.0, GROUND[1])  # 4.9 mA, 168 Via4, 44 TopVia1
box("TM1", ROOT - 62.0, TOP_GROUND[0], ROOT + 62.0, TOP_GROUND[1])  # 4.9 mA, 20 um TopMetal1

# Root to the pin
# The trunk carries the eight emitter currents together, so its drop is the same for every unit.
stack("M2", "TM2", ROOT - 2.0, GROUND[0], ROOT + 2.0, GROUND[1])  # 9.8 mA, 44 TopVia1, 10 TopVia2
box("TM2", ROOT - 4.0, TOP_GROUND[0], PIN[1], TOP_GROUND[1])  # 9.8 mA, 20 um TopMetal2
stack("M1", "TM2", PIN[0], GROUND[0], PIN[1], GROUND[1])  # 13.3 mA, 10 um TopMetal2, 441 vias a level
label("TM2", "VSS", sum(PIN) / 2, sum(GROUND) / 2, port=True)

# Substrate taps along both HBT rows
# Tie them to the root alone, so that no tree current flows through them.
Y_CE_TAP = Y_CE + 4.4
Y_CASCODE_TAP = Y_CASCODE + 4.3
place(row_tap, -4.0, Y_CE_TAP)
place(row_tap, -4.0, Y_CASCODE_TAP)
box("M2", ROOT - 1.0, GROUND[1], ROOT + 1.0, Y_CASCODE_TAP + 1.0)
via_array("M1", ROOT - 1.0, Y_CE_TAP + 0.08, ROOT + 1.0, Y_CE_TAP + 0.92)
via_array("M1", ROOT - 1.0, Y_CASCODE_TAP + 0.08, ROOT + 1.0, Y_CASCODE_TAP + 0.92)

# VBIAS bus
box("M3", LEFT, VBIAS_BUS[0], (UNITS - 1) * PITCH - 6.2, VBIAS_BUS[1])
label("M3", "VBIAS", LEFT + 1.0, sum(VBIAS_BUS) / 2, port=True)

# IN trunk, a balanced tree from the middle to the eight coupling MIMs
MIDDLE = (UNITS - 1) * PITCH / 2 + 1.9
leaves = [unit * PITCH + 1.9 for unit in range(UNITS)]
box("TM2", MIDDLE - 1.5, 0.0, MIDDLE + 1.5, 5.0)
box("TM2", MIDDLE - 2 * PITCH - 1.5, 2.0, MIDDLE + 2 * PITCH + 1.5, 5.0)
for side in (-1, 1):
    branch = MIDDLE + side * 2 * PITCH
    box("TM2", branch - 1.5, 2.0, branch + 1.5, 10.0)
    box("TM2", branch - PITCH - 1.5, 7.0, branch + PITCH + 1.5, 10.0)
    for twig in (branch - PITCH, branch + PITCH):
        box("TM2", twig - 1.5, 7.0, twig + 1.5, 15.0)
        box("TM2", twig - PITCH / 2 - 1.5, 12.0, twig + PITCH / 2 + 1.5, 15.0)
for leaf in leaves:
    box("TM2", leaf - 1.5, 12.0, leaf + 1.5, 22.0)
    via_array("TM1", leaf - 1.5, MIM_ROW + 0.9, leaf + 1.5, 22.0)
label("TM2", "IN", MIDDLE, 1.0, port=True)

# Cascode bypass, two MIMs along the cascode bases with the top plates to VSS at the root
place(cascode_bypass, -10.6, BYPASS_ROW)
place(cascode_bypass, 107.4, BYPASS_ROW)
box("TM2", 100.0, 100.0, 114.0, 108.0)
via_array("TM1", 101.0, 100.0, 105.5, 108.0)
via_array("TM1", 108.5, 100.0, 113.0, 108.0)
box("TM2", ROOT - 4.0, TOP_GROUND[1], ROOT + 4.0, 100.0)

# Follower, four cells in parallel
Y_FOLLOWER = 96.0
follower = [npn_cell(238.0 + 7.7 * index, Y_FOLLOWER) for index in range(4)]
box("M1", 234.65, Y_FOLLOWER - 2.2, 268.6, Y_FOLLOWER - 1.01)
for device in follower:
    x = device["C"][0] + 0.975
    strip_vias(x, *device["C"][1::2])  # 0.75 mA, 3 Via1
    box("M2", x - 0.925, Y_FOLLOWER + 1.035, x + 0.925, Y_FOLLOWER + 5.5)  # 0.75 mA, 1.85 um Metal2
stack("M2", "M3", 237.075, Y_FOLLOWER + 2.5, 262.025, Y_FOLLOWER + 5.5)  # 3.3 mA, 3 um Metal2 and Metal3
stack("M2", "M3", 259.2, Y_FOLLOWER + 5.5, 262.025, VCC_BAR[1])  # 3.3 mA, 2.8 um Metal2 and Metal3

# Follower emitters join on the VCASC plate
box("M2", 224.0, Y_FOLLOWER - 3.0, 262.025, Y_FOLLOWER + 0.77)  # 3.0 mA, 3.8 um Metal2
stack("M2", "M5", 224.0, Y_FOLLOWER - 3.0, 231.5, Y_FOLLOWER + 0.77)  # 3.0 mA, 120 vias a level

# Pull-down from VCASC, straight down to the pin
place(pulldown, 226.5, 56.5)
box("M1", 226.52, GROUND[1] - 0.5, 231.48, 56.37)  # 3.2 mA, 4.96 um Metal1
box("M1", 226.52, 69.49, 231.48, 71.2)
stack("M1", "M5", 226.5, 69.9, 231.5, 71.2)  # 3.2 mA, 30 vias a level
box("M5", 224.0, 69.9, 231.5, Y_FOLLOWER + 0.77)  # 3.2 mA, 7.5 um Metal5

# Divider diodes and resistors
low_diode = npn_cell(238.0, 64.0)
top_diode = npn_cell(238.0, 83.0)
# Leave base and collector straight out and join them away from the cell, because Magic hangs on
# a capacitance of inf when the short runs beside the collector strip.
for y, bottom, height in ((64.0, 57.4, 69.0), (83.0, 78.5, Y_FOLLOWER - 1.01)):
    box("M1", 237.1, y - 5.0, 238.9, y - 1.01)
    box("M1", 237.1, y - 5.0, 243.0, y - 4.0)
    box("M1", 237.1, y + 1.02, 238.9, y + 5.5)
    box("M1", 237.1, y + 4.5, 243.0, y + 5.5)
    box("M1", 242.0, bottom, 243.0, height)
box("M2", 237.075, BIAS_GROUND[1], 238.925, low_diode["E"][3])
place(divider_low, 246.0, 58.0)
box("M1", 242.0, 57.4, 246.98, 57.87)
box("M2", top_diode["E"][2], top_diode["E"][1], 247.0, top_diode["E"][3])
box("M2", 246.0, 77.53, 247.0, top_diode["E"][3])
box("M1", 246.02, 77.53, 246.98, 78.3)
via_array("M1", 246.02, 77.53, 246.98, 78.3)
place(divider_top, 252.0, 62.0)
box("M1", 252.02, 75.03, 252.98, Y_FOLLOWER - 1.01)
box("M1", 252.02, 61.0, 259.5, 61.87)
stack("M1", "M3", 258.5, 61.0, 259.5, 61.87)
box("M3", 258.5, 61.0, 259.5, Y_FOLLOWER + 5.5)

# Divider bypass MIM, top plate on divtop
place(divider_cap, 270.0, 50.0)
stack("M1", "TM2", 266.0, 92.0, 268.6, Y_FOLLOWER - 1.01)
box("TM2", 266.0, 91.0, 276.0, 97.0)
via_array("TM1", 271.0, 91.0, 276.0, 97.0)
stack("M2", "M5", 272.0, 49.4, 326.0, BIAS_GROUND[1])

# Bias ground from the pin, apart from the tree
stack("M1", "M2", PIN[1], BIAS_GROUND[0], RIGHT, BIAS_GROUND[1])  # 0.3 mA, 8 um Metal1 and Metal2
for index in range(6):
    place(ground_tap, 236.0 + 29.0 * index, BIAS_GROUND[0] + 1.0)

# Substrate taps beside the divider diodes and the follower
place(bias_tap, 232.6, 55.0)
box("M1", 232.68, BIAS_GROUND[1] - 0.5, 233.52, 55.2)
place(follower_tap, 234.0, Y_FOLLOWER + 4.4)
box("M1", 232.68, Y_FOLLOWER + 4.48, 235.0, Y_FOLLOWER + 5.32)

# VCC bar
box("M3", 231.0, VCC_BAR[0], RIGHT, VCC_BAR[1])  # 3.3 mA, 4 um Metal3
label("M3", "VCC", RIGHT - 2.0, sum(VCC_BAR) / 2, port=True)

# Supply bypass, damped by its series resistor
place(bypass_cap, 336.0, 40.0)
stack("M2", "M5", 340.0, BIAS_GROUND[0], 384.0, BIAS_GROUND[1])
place(bypass_resistor, 400.0, 80.0)
box("M1", 400.02, 98.97, 401.98, VCC_BAR[1])
stack("M1", "M3", 400.0, VCC_BAR[0], 402.0, VCC_BAR[1])
box("TM2", 384.6, 75.0, 402.0, 79.9)
via_array("TM1", 384.6, 75.0, 387.0, 79.9)
stack("M1", "TM2", 398.5, 75.0, 402.0, 79.9)
box("M1", 400.02, 75.0, 401.98, 79.93)

# Output snubber, returned to VCC
place(snubber_resistor, 392.0, 66.0)
box("M1", 392.02, 110.67, 395.98, 113.5)
stack("M1", "TM2", 392.0, 110.7, 396.0, 113.5)
box("TM2", 392.0, 110.7, 396.0, OUT_BAR[0] + 0.5)
place(snubber_cap, 400.0, 56.0)
box("M1", 392.02, 62.0, 398.7, 65.93)
stack("M1", "TM2", 394.4, 62.0, 396.5, 65.93)
box("TM2", 394.4, 61.0, 411.0, 65.93)
via_array("TM1", 401.0, 61.0, 411.0, 65.93)
box("M5", 404.0, 66.0, 408.0, VCC_BAR[1])
stack("M3", "M5", 404.0, VCC_BAR[0], 408.0, VCC_BAR[1])

# Keep the chip's fill off the core
no_fill()
write(OUTPUT)
