# PA driver layout

import sys

import pya

from drawing import (CONTACT, NWELL, POLY, STACK, THICK_OXIDE, VIA, begin, box, fixed_npn, label, layout, no_fill,
                     pcell, place, snap, stack, via_array, write)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_driver.gds"

# Device sizes in um, as in spice/pa_driver.spice
SIZE = {
    "XCIN": dict(w=60, l=60),
    "XRS": dict(w=2, l=10.2),
    "XRSI": dict(w=4, l=10.2),
    "XCSI": dict(w=15, l=15),
    "XRE": dict(w=24.2, l=3.27),
    "XRB": dict(w=1, l=21.4),
    "XRF": dict(w=2, l=130),
    "XCF": dict(w=60, l=60),
    "XRL": dict(w=2, l=3.35),
    "XCL": dict(w=50, l=50),
    "XCD": dict(w=16, l=16),
    "XMP0": dict(w=2, l=1, ng=1),
    "XMP1": dict(w=1297.2, l=1, ng=47),
    "XCPB": dict(w=26, l=26),
    "XRDMP": dict(w=9, l=6.66),
    "XCGO": dict(w=50, l=50),
    "XRGO": dict(w=10, l=0.8),
    "XMGO": dict(w=60, l=0.45, ng=8),
    "XRKO": dict(w=0.5, l=7.5),
    "XCGB": dict(w=50, l=50),
    "XRGB": dict(w=4, l=1.8),
    "XMGB": dict(w=30, l=0.45, ng=4),
    "XRKB": dict(w=0.5, l=7.5),
    "XMGIP": dict(w=4, l=0.5, ng=1),
    "XMGIN": dict(w=2, l=0.5, ng=1),
    "XMLSP1": dict(w=1, l=1, ng=1),
    "XMLSP2": dict(w=1, l=1, ng=1),
    "XMLSN1": dict(w=4, l=0.5, ng=1),
    "XMLSN2": dict(w=4, l=0.5, ng=1),
    "XMGDP": dict(w=2, l=1, ng=1),
    "XMGDN": dict(w=1, l=1, ng=1),
    "XRGD": dict(w=0.5, l=36.8),
}
HBT_CELLS = 4

# Contact strip of each resistor kind, as (near, far) distance from the end of its body
RESISTOR_STRIP = {"rsil": (0.07, 0.33), "rppd": (0.13, 0.43), "rhigh": (0.15, 0.41)}
FINGER_PITCH = 1.38

top = begin("pa_driver")


def resistor(kind, name, x, y):
    """Place a straight resistor with its body from (x, y) upward; return its end strips."""
    size = SIZE[name]
    place(pcell(kind, **size), x, y)
    near, far = RESISTOR_STRIP[kind]
    left, right = x + 0.02, x + size["w"] - 0.02
    return {"bottom": (left, y - far, right, y - near),
            "top": (left, y + size["l"] + near, right, y + size["l"] + far)}


def vias(x1, y1, x2, y2):
    """Count the vias of each level inside a rectangle, for the progress report."""
    area = pya.Region(pya.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    counts = []
    for lower, (layer, _, _, _) in VIA.items():
        inside = pya.Region(top.shapes(layout.layer(*layer))) & area
        if not inside.is_empty():
            counts.append(f"{inside.count()} above {lower}")
    return ", ".join(counts)


def mim(name, x, y):
    """Place a MIM with its lower left corner at (x, y); return the MIM outline."""
    size = SIZE[name]
    place(pcell("cmim", **size), x, y)
    return (x, y, x + size["w"], y + size["l"])


def top_plate(plate, x1, y1, x2, y2):
    # TopMetal2 reaches a top plate from above, kept 1 um inside the MIM
    box("TM2", x1, y1, x2, y2)
    via_array("TM1", max(x1, plate[0] + 1.0), max(y1, plate[1] + 1.0),
              min(x2, plate[2] - 1.0), min(y2, plate[3] - 1.0))


def end_pad(strip, upper, outward, length=2.0, width=None):
    """Widen a resistor end strip outward into a pad and stack it up to a metal; return the pad."""
    x1, y1, x2, y2 = strip
    if width is None and upper == "TM2":
        width = max(x2 - x1, 2.2)
    if width is not None:
        middle = (x1 + x2) / 2
        x1, x2 = middle - width / 2, middle + width / 2
    if outward > 0:
        pad = (x1, y1, x2, y1 + length)
    else:
        pad = (x1, y2 - length, x2, y2)
    box("M1", *pad)
    box("M1", *strip)
    stack("M1", upper, *pad)
    return pad


npn = fixed_npn()

# Floor plan
VSS_BAR = (0.0, 8.0)
X_Q, Y_Q, Q_PITCH = 152.0, 18.5, 7.7
BASE_LINE = (Y_Q - 2.2, Y_Q - 1.01)
RE_TOP = 13.78
OUT_BAR = (128.5, 134.5)
Y_FEEDBACK = 24.0
TOP_OF_LOAD = 124.0
X_DAMP, Y_DAMP = 180.0, 110.0
X_MP, Y_MP = 196.0, 140.0
FINGER_WIDTH = SIZE["XMP1"]["w"] / SIZE["XMP1"]["ng"]
DRAIN_BAR = (Y_MP + FINGER_WIDTH + 0.4, Y_MP + FINGER_WIDTH + 3.0)
VCC_BAR = (Y_MP + FINGER_WIDTH + 4.0, Y_MP + FINGER_WIDTH + 9.0)
LEFT = 0.0
Q_RIGHT = X_Q + (HBT_CELLS - 1) * Q_PITCH
Q_MIDDLE = (X_Q + Q_RIGHT) / 2
SPINE = (X_Q - 2.0, Q_RIGHT + 1.9)

# Common-emitter HBT, Nx = 4 as four parallel fixed cells
# Each collector strip is widened upward to hold two rows of Via1.
for index in range(HBT_CELLS):
    x = X_Q + index * Q_PITCH
    place(npn, x, Y_Q)
    box("M1", x - 0.925, Y_Q + 1.01, x + 0.925, Y_Q + 1.8)  # 1.55 mA, 1.85 um Metal1 and 8 Via1
    collector_vias = via_array("M1", x - 0.925, Y_Q + 1.01, x + 0.925, Y_Q + 1.8, inset_x=0.03, inset_y=0.02)
print(f"pa_driver: {collector_vias} Via1 on each collector")

# Substrate ties above and right of the HBT row, down to the VSS bar on Metal2
tie_top = (X_Q - 3.0, Y_Q + 4.3, Q_RIGHT + 2.9, Y_Q + 5.3)
tie_right = (Q_RIGHT + 3.9, Y_Q - 4.0, Q_RIGHT + 4.9, tie_top[3])
for x1, y1, x2, y2 in (tie_top, tie_right):
    place(pcell("ptap1", w=snap(x2 - x1), l=snap(y2 - y1)), x1, y1)
box("M1", tie_top[2] - 0.2, tie_top[1] + 0.08, tie_right[0] + 0.2, tie_top[3] - 0.08)
for x, y in ((tie_top[0] - 1.4, tie_top[1]), (tie_right[0], tie_right[1])):
    box("M1", x, y + 0.08, tie_top[0] + 0.5 if x < tie_top[0] else x + 1.0, y + 0.92)
    via_array("M1", x, y + 0.08, x + 1.0, y + 0.92, inset_x=0.02, inset_y=0.02)
    box("M2", x, VSS_BAR[1] - 1.0, x + 1.0, y + 0.92)

# Base line along the cells, out to the input side
box("M1", 70.5, BASE_LINE[0], Q_RIGHT + 0.975, BASE_LINE[1])
label("M1", "base", 90.0, sum(BASE_LINE) / 2)

# Degeneration straight down from the emitters to the VSS bar
x_re = Q_MIDDLE - SIZE["XRE"]["w"] / 2
degeneration = resistor("rppd", "XRE", x_re, snap(RE_TOP - SIZE["XRE"]["l"]))
emitter_pad = (degeneration["top"][0], degeneration["top"][1], degeneration["top"][2], degeneration["top"][3] + 0.7)
box("M1", *emitter_pad)  # 6.2 mA, 24.2 um Metal1
via_array("M1", *emitter_pad)
box("M2", X_Q - 0.925, degeneration["top"][1], Q_RIGHT + 0.925, Y_Q + 0.77)  # 6.2 mA, 25 um Metal2
label("M2", "emit", Q_MIDDLE, Y_Q - 3.0)
box("M1", degeneration["bottom"][0], VSS_BAR[1] - 0.5, degeneration["bottom"][2], degeneration["bottom"][3])  # 6.2 mA, 24.2 um Metal1

# Collectors join and rise to the OUT spine
box("M2", X_Q - 0.925, Y_Q + 1.025, Q_RIGHT + 0.925, Y_Q + 6.0)  # 6.2 mA, 25 um Metal2
stack("M2", "TM2", X_Q - 0.925, Y_Q + 2.5, Q_RIGHT + 0.925, Y_Q + 6.0)  # 6.2 mA, 25 um Metal2 to TopMetal2
box("TM2", SPINE[0], Y_Q + 2.5, SPINE[1], OUT_BAR[1])  # 6.2 mA, 27 um TopMetal2

# Input MIM at the RFIN pin, base stopper to the base line
cin = mim("XCIN", 8.0, 22.0)
top_plate(cin, LEFT, 46.0, 30.0, 56.0)
label("TM2", "RFIN", LEFT + 1.0, 51.0, port=True)
stopper = resistor("rsil", "XRS", 71.0, 20.0)
box("M1", stopper["bottom"][0], BASE_LINE[0], stopper["bottom"][2], stopper["bottom"][3])
pad = end_pad(stopper["top"], "M5", +1)
box("M5", cin[2], pad[1], pad[2], pad[3])
label("M5", "input", pad[0] + 1.0, pad[1] + 1.0)

# Input snubber from RFIN to VCC
snubber = resistor("rsil", "XRSI", 12.0, 88.0)
pad = end_pad(snubber["bottom"], "TM2", -1)
box("TM2", pad[0], 46.0, pad[2], pad[3])
pad = end_pad(snubber["top"], "TM2", +1)
csi = mim("XCSI", 22.0, 100.0)
top_plate(csi, pad[0], pad[1], csi[0] + 10.0, csi[1] + 6.0)
label("TM2", "isnub", pad[0] + 2.0, pad[1] + 1.0)
box("M5", csi[0] + 8.0, csi[3], csi[0] + 12.0, VCC_BAR[1])
stack("M3", "M5", csi[0] + 8.0, VCC_BAR[0], csi[0] + 12.0, VCC_BAR[1])

# Feedback MIM beside the base, feedback resistor up beside the collector spine
cf = mim("XCF", 78.0, 22.0)
box("M5", 100.0, BASE_LINE[0], 104.0, cf[1])
stack("M1", "M5", 100.0, BASE_LINE[0], 104.0, BASE_LINE[1])
feedback = resistor("rsil", "XRF", 141.0, Y_FEEDBACK)
pad = end_pad(feedback["bottom"], "TM2", -1)
top_plate(cf, cf[2] - 20.0, pad[1], pad[2], cf[1] + 8.0)
label("TM2", "fb", cf[2] - 10.0, cf[1] + 4.0)
pad = end_pad(feedback["top"], "TM2", +1)
box("TM2", pad[0], OUT_BAR[0], pad[2], pad[3])

# Collector-feedback bias resistor from the base line to the spine
bias = resistor("rppd", "XRB", 146.0, 19.5)
box("M1", bias["bottom"][0], BASE_LINE[0], bias["bottom"][2], bias["bottom"][3])
pad = end_pad(bias["top"], "TM2", +1, width=2.5)
box("TM2", pad[0], pad[1], SPINE[0], pad[3])

# OUT bar along the top of the resistors
out_end = 216.0
box("TM2", 140.5, OUT_BAR[0], out_end, OUT_BAR[1])
label("TM2", "OUT", out_end - 1.0, sum(OUT_BAR) / 2, port=True)

# Roll-off MIM from the spine to the VSS bar
cd = mim("XCD", 184.0, 15.0)
top_plate(cd, SPINE[1] - 0.5, cd[1] + 3.0, cd[2] - 2.0, cd[3] - 1.0)
box("M5", cd[2] - 0.5, VSS_BAR[0] + 2.0, cd[2] + 3.0, cd[1] + 1.0)
stack("M2", "M5", cd[2] - 0.5, VSS_BAR[0] + 2.0, cd[2] + 3.0, VSS_BAR[1] - 2.0)

# Load resistor hangs from the OUT bar, its MIM returns to the VSS bar
load = resistor("rppd", "XRL", 210.0, TOP_OF_LOAD - SIZE["XRL"]["l"])
pad = end_pad(load["top"], "TM2", +1)
box("TM2", pad[0], pad[1], pad[2], OUT_BAR[1])
pad = end_pad(load["bottom"], "TM2", -1)
cl = mim("XCL", 216.0, 14.0)
top_plate(cl, pad[0], cl[1] + 1.0, cl[0] + 20.0, cl[1] + 16.0)
box("TM2", pad[0], cl[1] + 1.0, pad[2], pad[3])
label("TM2", "load", cl[0] + 10.0, cl[1] + 8.0)
box("M5", cl[0] + 19.0, VSS_BAR[0] + 2.0, cl[0] + 29.0, cl[1])
stack("M2", "M5", cl[0] + 19.0, VSS_BAR[0] + 2.0, cl[0] + 29.0, VSS_BAR[1] - 2.0)

# Damping resistor beside the spine, drains' current in at the top and out to the spine at the bottom
# Its contact bars limit the current (0.3 mA for each contact pitch), so the body is 9 um wide.
damping = resistor("rppd", "XRDMP", X_DAMP, Y_DAMP)
pad = end_pad(damping["bottom"], "TM2", -1, length=3.0)  # 6.2 mA, 8.96 um Metal1 to TopMetal2
print(f"pa_driver: XRDMP to OUT, vias {vias(*pad)}")
box("TM2", SPINE[1] - 0.5, pad[1], pad[2], pad[3])  # 6.2 mA, 3 um TopMetal2
pad = end_pad(damping["top"], "M3", +1, length=3.0)  # 6.2 mA, 8.96 um Metal1 to Metal3
print(f"pa_driver: XRDMP to damp, vias {vias(*pad)}")

# Riser from the damping resistor to the drain bar
riser = (damping["top"][0] + 2.0, damping["top"][2] - 2.0)
for metal in ("M2", "M3"):
    box(metal, riser[0], pad[1], riser[1], DRAIN_BAR[1])  # 6.2 mA, 4.96 um Metal2 and Metal3
via_array("M2", riser[0], pad[3], riser[1], DRAIN_BAR[0] - 0.3)
label("M2", "damp", sum(riser) / 2, pad[3] + 3.0)


def pmos_row(name, x0, y0, drain_via=True):
    """Draw a PMOS with its gates joined below and its source strips up to the VCC bar."""
    size = SIZE[name]
    fingers = size["ng"]
    place(pcell("pmosHV", **size), x0, y0)
    length = fingers * FINGER_PITCH + 0.3
    height = size["w"] / fingers

    # Poly bar under the gates with a contact under each finger
    box(None, x0 + 0.34, y0 - 0.9, x0 + 1.34 + (fingers - 1) * FINGER_PITCH, y0 - 0.18, purpose=POLY)
    contacts = top.shapes(layout.layer(*CONTACT))
    for finger in range(fingers):
        x = x0 + 0.76 + finger * FINGER_PITCH
        contacts.insert(pya.DBox(snap(x), snap(y0 - 0.71), snap(x + 0.16), snap(y0 - 0.55)))

    # Sources rise to the VCC bar, drains stop short for their via
    for strip in range(fingers + 1):
        x = x0 + 0.07 + strip * FINGER_PITCH
        if strip % 2 == 0:
            box("M1", x, y0 + height, x + 0.16, VCC_BAR[0] + 0.5)  # 0.26 mA in XMP1, 0.16 um Metal1
        elif drain_via:
            box("M1", x - 0.065, y0 + height, x + 0.225, DRAIN_BAR[1])  # 0.26 mA, 0.29 um Metal1 and 5 Via1
            via_array("M1", x - 0.065, y0 + height + 0.5, x + 0.225, DRAIN_BAR[1], inset_x=0.05)
    return length


# Current source, one row under the VCC bar
mirror_length = pmos_row("XMP1", X_MP, Y_MP)

# Drain bar out to the riser
for metal in ("M2", "M3"):
    box(metal, riser[0], DRAIN_BAR[0], X_MP + mirror_length, DRAIN_BAR[1])  # 6.2 mA, 2.6 um Metal2 and Metal3
via_array("M2", riser[0], DRAIN_BAR[0], X_MP + mirror_length, DRAIN_BAR[1])

# Diode of the 10 uA leg beside the mirror
x_diode = snap(X_MP + mirror_length + 2.0)
pmos_row("XMP0", x_diode, Y_MP, drain_via=False)
box("M1", x_diode + 1.45, Y_MP - 0.79, x_diode + 1.61, Y_MP)

# One well and one thick-oxide area over both devices, tied by a row of n taps under the VCC bar
well_right = x_diode + 1.68 + 0.62
box(None, X_MP - 1.5, Y_MP - 4.6, well_right + 0.9, VCC_BAR[0] + 3.5, purpose=NWELL)
box(None, X_MP - 0.62, Y_MP - 1.3, well_right, Y_MP + FINGER_WIDTH + 0.62, purpose=THICK_OXIDE)
n_tap = pcell("ntap1", w=1, l=1)
x = X_MP
while x < well_right - 1.0:
    place(n_tap, x, VCC_BAR[0] + 1.5)
    x += 10.0

# Tie the well below the fingers too, because a tall finger leaves its far end over 20 um from the top row
x = X_MP
while x < x_diode - 1.0:
    place(n_tap, x, Y_MP - 3.6)
    via_array("M1", x + 0.08, Y_MP - 3.57, x + 0.92, Y_MP - 2.63, inset_x=0.02, inset_y=0.02)
    last_tap = x
    x += 10.0

# Wire the lower taps to the VCC bar, on Metal4 across the drain bar
strap = (Y_MP - 3.57, Y_MP - 2.63)
box("M2", X_MP, strap[0], last_tap + 1.0, strap[1])
for x in (X_MP, last_tap):
    stack("M2", "M4", x, strap[0], x + 1.0, strap[1])
    box("M4", x, strap[0], x + 1.0, VCC_BAR[1])
    via_array("M3", x, VCC_BAR[0], x + 1.0, VCC_BAR[1])

# PBIAS line under the gates, out to its pin above the VCC bar, and its MIM to VCC
x_pbias = snap(x_diode + 4.2)
box("M1", X_MP + 0.71, Y_MP - 0.79, x_pbias + 2.5, Y_MP - 0.47)
stack("M1", "TM2", x_pbias, Y_MP - 2.6, x_pbias + 2.5, Y_MP - 0.47)
box("M4", x_pbias, Y_MP - 2.6, x_pbias + 2.5, VCC_BAR[1] + 1.0)
label("M4", "PBIAS", x_pbias + 1.25, VCC_BAR[1] + 0.5, port=True)
cpb = mim("XCPB", x_pbias + 5.5, Y_MP + 8.0 - SIZE["XCPB"]["l"])
top_plate(cpb, x_pbias, Y_MP - 2.6, cpb[0] + 14.0, Y_MP + 4.0)
box("M5", cpb[0] + 2.0, cpb[3], cpb[2] - 2.0, VCC_BAR[1])
stack("M3", "M5", cpb[0] + 2.0, VCC_BAR[0], cpb[2] - 2.0, VCC_BAR[1])
RIGHT = snap(cpb[2] + 2.0)

# VCC bar
for metal in ("M1", "M2", "M3"):
    box(metal, LEFT, VCC_BAR[0], RIGHT, VCC_BAR[1])  # 6.2 mA, 5 um Metal1 to Metal3
via_array("M1", LEFT, VCC_BAR[0], RIGHT, VCC_BAR[1])
via_array("M2", LEFT, VCC_BAR[0], RIGHT, VCC_BAR[1])
label("M3", "VCC", LEFT + 1.0, sum(VCC_BAR) / 2, port=True)

# VSS bar with substrate taps
box("M1", LEFT, VSS_BAR[0], RIGHT, VSS_BAR[1])  # 6.2 mA, 8 um Metal1 and Metal2
box("M2", LEFT, VSS_BAR[0], RIGHT, VSS_BAR[1])
via_array("M1", LEFT, VSS_BAR[0], RIGHT, VSS_BAR[1])
p_tap = pcell("ptap1", w=1, l=1)
x = LEFT + 2.0
while x < RIGHT - 2.0:
    place(p_tap, x, VSS_BAR[0] + 1.0)
    x += 20.0
label("M2", "VSS", Q_MIDDLE, sum(VSS_BAR) / 2, port=True)


def nmos_row(name, x0, y0, gate_left, source_end, drain_end, upper):
    """Draw an NMOS with its gates joined below, sources down to source_end and drains up to drain_end."""
    size = SIZE[name]
    fingers, length = size["ng"], size["l"]
    pitch = length + 0.38
    place(pcell("nmosHV", **size), x0, y0)
    height = size["w"] / fingers
    last_gate = x0 + 0.34 + length + (fingers - 1) * pitch

    # Poly bar under the gates, a contact under each finger, Metal1 gate line out to the left
    box(None, x0 + 0.34, y0 - 0.9, last_gate, y0 - 0.18, purpose=POLY)
    contacts = top.shapes(layout.layer(*CONTACT))
    for finger in range(fingers):
        x = x0 + 0.34 + length / 2 - 0.08 + finger * pitch
        contacts.insert(pya.DBox(snap(x), snap(y0 - 0.71), snap(x + 0.16), snap(y0 - 0.55)))
    box("M1", gate_left, y0 - 0.79, last_gate, y0 - 0.47)

    # Stack every strip up to upper along its whole length, because the strips between two fingers carry most
    metals = STACK[:STACK.index(upper) + 1]
    for strip in range(fingers + 1):
        x = x0 + 0.15 + strip * pitch
        box("M1", x - 0.145, y0, x + 0.145, y0 + height)
        for lower, metal in zip(metals, metals[1:]):
            via_array(lower, x - 0.145, y0, x + 0.145, y0 + height, inset_x=0.05)
            if strip % 2 == 0:
                box(metal, x - 0.145, source_end, x + 0.145, y0 + height)
            else:
                box(metal, x - 0.145, y0, x + 0.145, drain_end)
    return x0 + fingers * pitch + 0.3


# Low-gain step, floor plan
OUT_SWITCH = (273.0, 50.0)
BASE_SWITCH = 64.0
BASE_GATE_RISER = (60.0, 61.0)
GSW_RUN = (9.0, 10.0)
GSW_RISER = (1.0, 2.0)
VSS_STRAP = (143.5, 145.5)
STRAP_END = 72.5
NMOS_TOP = 154.5
PMOS_BOTTOM = 162.0
TRACK = {"gsw": 156.0, "ghigh": 157.0, "glow": 158.0, "gainb": 159.0, "GAIN": 160.0, "gdrive": 161.0}
GATE_RESISTOR = (56.0, 100.0)
TRACK_HEIGHT = 0.4
VDD_LOGIC_LINE = (168.0, 169.2)

# OUT branch MIM above XCL, its top plate on the OUT bar
cgo = mim("XCGO", 216.0, 70.0)
top_plate(cgo, 216.0, 110.0, 236.0, OUT_BAR[1])  # 5.9 mA peak, 20 um TopMetal2 and 36 TopVia2
print(f"pa_driver: XCGO to OUT, vias {vias(216.0, 110.0, 236.0, OUT_BAR[1])}")

# XRGO right of the bottom plate's corner, gout on Metal5
rgo = resistor("rppd", "XRGO", OUT_SWITCH[0] - 1.0, OUT_SWITCH[1] + 15.0)
pad = end_pad(rgo["top"], "M5", +1)  # 5.9 mA peak, 9.96 um Metal1 to Metal5, 84 vias a level
print(f"pa_driver: XRGO to gout, vias {vias(*pad)}")
box("M5", pad[0], pad[1], pad[2], cgo[1] + 4.0)  # 5.9 mA peak, 9.96 um Metal5
box("M5", cgo[2] - 1.0, cgo[1] - 4.0, pad[2], cgo[1] + 4.0)  # 5.9 mA peak, 8 um Metal5
pad = end_pad(rgo["bottom"], "M2", -1)  # 5.9 mA peak, 84 Via1
print(f"pa_driver: XRGO to gosw, vias {vias(*pad)}")

# OUT switch under XRGO, drains up to it and sources down to the VSS bar
x, y = OUT_SWITCH
switch_right = nmos_row("XMGO", x, y, x - 3.5, y - 0.3, y + 7.8, "M3")  # 1.5 mA peak, inner strips to Metal3
stack("M2", "M3", x - 1.0, y + 7.8, switch_right + 6.0, rgo["bottom"][3])  # 5.9 mA peak, 7 um Metal2 and Metal3
box("M2", x - 2.2, VSS_BAR[1] - 1.0, switch_right + 6.0, y - 0.3)  # 5.9 mA peak, 15 um Metal2
stack("M2", "M3", x - 1.0, y - 3.3, switch_right, y - 0.3)

# Tie the substrate either side of the OUT switch to its source block
for x_tie in (x - 2.2, switch_right + 1.0):
    place(pcell("ptap1", w=1, l=7.5), x_tie, y)
    via_array("M1", x_tie, y + 0.1, x_tie + 1.0, y + 7.4, inset_x=0.1)
    box("M2", x_tie, y - 0.5, x_tie + 1.0, y + 7.5)

# Keeper from gosw to the source block, 20 uA peak
keeper = resistor("rhigh", "XRKO", switch_right + 5.0, y - 1.0)
box("M1", keeper["bottom"][0], y - 2.1, keeper["bottom"][2], keeper["bottom"][3])
via_array("M1", keeper["bottom"][0], y - 2.1, keeper["bottom"][2], y - 1.2)
box("M1", keeper["top"][0], keeper["top"][1], keeper["top"][2], y + 9.0)
via_array("M1", keeper["top"][0], y + 7.9, keeper["top"][2], y + 9.0)

# Base branch MIM above XCF, its top plate down onto XCF's bottom plate
cgb = mim("XCGB", 80.0, 89.0)
base_tap = (100.0, 83.5, 106.0, 87.5)
box("M5", base_tap[0], cf[3], base_tap[2], base_tap[3] + 0.5)
box("TM1", *base_tap)
via_array("M5", *base_tap)
via_array("TM1", *base_tap)
top_plate(cgb, base_tap[0], base_tap[1], base_tap[2], cgb[1] + 6.0)

# XRGB beside the bottom plate's upper corner, gbase on Metal5
rgb = resistor("rppd", "XRGB", STRAP_END + 0.5, 148.0)
pad = end_pad(rgb["bottom"], "M5", -1)  # 2.9 mA peak, 32 vias a level
box("M5", pad[0], cgb[3], cgb[0] + 1.0, pad[3])  # 2.9 mA peak, 8 um Metal5
pad = end_pad(rgb["top"], "M2", +1)  # 2.9 mA peak, 32 Via1
gbsw_bar = (NMOS_TOP + 0.5, NMOS_TOP + 2.5)
box("M2", pad[0], pad[1], pad[2], gbsw_bar[1])  # 2.9 mA peak, 3.96 um Metal2

# Base switch beside the level shifter, on the same VSS strap
y_gate = NMOS_TOP - SIZE["XMGB"]["w"] / SIZE["XMGB"]["ng"]
switch_right = nmos_row("XMGB", BASE_SWITCH, y_gate, BASE_GATE_RISER[0], VSS_STRAP[1], gbsw_bar[0], "M3")  # 1.5 mA peak
stack("M2", "M3", BASE_SWITCH, gbsw_bar[0], pad[2], gbsw_bar[1])  # 2.9 mA peak, 2 um Metal2 and Metal3
stack("M2", "M3", BASE_SWITCH - 0.3, VSS_STRAP[0], switch_right, VSS_STRAP[1])  # 2.9 mA peak, 32 Via2
keeper = resistor("rhigh", "XRKB", 69.5, NMOS_TOP - SIZE["XRKB"]["l"])
box("M1", keeper["bottom"][0], VSS_STRAP[1] - 0.5, keeper["bottom"][2], keeper["bottom"][3])
box("M1", keeper["top"][0], keeper["top"][1], keeper["top"][2], gbsw_bar[1] - 0.1)
via_array("M1", keeper["top"][0], gbsw_bar[0], keeper["top"][2], gbsw_bar[1] - 0.1)

# Feed the VSS strap and its substrate ties up the left edge
stack("M1", "M2", LEFT, VSS_STRAP[0], STRAP_END, VSS_STRAP[1])  # 2.9 mA peak, 2 um Metal1 and Metal2
box("M2", LEFT, VSS_BAR[1] - 1.0, LEFT + 4.0, VSS_STRAP[1])  # 2.9 mA peak, 4 um Metal2
place(pcell("ptap1", w=66, l=1), LEFT + 5.0, VSS_STRAP[0] + 0.5)

# Level shifter, NMOS below and PMOS above the gate tracks
stubs = {net: [] for net in TRACK}


def logic_mos(kind, name, x0, gate, drain, source_end):
    """Place a one-finger hv MOS, its gate and drain on Metal2 stubs to their tracks and its source strip outward."""
    size = SIZE[name]
    width, length = size["w"], size["l"]
    nmos = kind == "nmosHV"
    y0 = NMOS_TOP - width if nmos else PMOS_BOTTOM
    place(pcell(kind, **size), x0, y0)
    toward = 1 if nmos else -1
    edge = y0 + width if nmos else y0

    # Gate head with one contact, beyond the active edge that faces the tracks
    x_gate = x0 + 0.34 + length / 2
    y_contact = edge + toward * 0.38
    box(None, x0 + 0.34, edge + toward * 0.1, x0 + 0.34 + length, y_contact + toward * 0.15, purpose=POLY)
    top.shapes(layout.layer(*CONTACT)).insert(
        pya.DBox(snap(x_gate - 0.08), snap(y_contact - 0.08), snap(x_gate + 0.08), snap(y_contact + 0.08)))
    box("M1", x_gate - 0.16, y_contact - 0.15, x_gate + 0.16, y_contact + 0.15)
    via_array("M1", x_gate - 0.16, y_contact - 0.15, x_gate + 0.16, y_contact + 0.15, inset_x=0.02, inset_y=0.02)
    stubs[gate].append((x_gate, y_contact - toward * 0.15, toward))

    # Drain strip widened for its via column
    x_drain = x0 + length + 0.53
    box("M1", x_drain - 0.145, y0, x_drain + 0.145, y0 + width)
    via_array("M1", x_drain - 0.145, y0, x_drain + 0.145, y0 + width, inset_x=0.05)
    stubs[drain].append((x_drain, y0 if nmos else y0 + width, toward))

    # Source strip away from the tracks
    box("M1", x0 + 0.07, min(source_end, edge - toward * width), x0 + 0.23, max(source_end, edge - toward * width))


COLUMN = {"A": 8.0, "B": 13.0, "C": 18.0, "D": 23.0}
PMOS_SHIFT = 2.4
vcc_source = VCC_BAR[0] + 0.5
vss_source = VSS_STRAP[1] - 0.5
logic_mos("nmosHV", "XMGIN", COLUMN["A"], "GAIN", "gainb", vss_source)
logic_mos("pmosHV", "XMGIP", COLUMN["A"] + PMOS_SHIFT, "GAIN", "gainb", VDD_LOGIC_LINE[1])
logic_mos("nmosHV", "XMLSN1", COLUMN["B"], "GAIN", "glow", vss_source)
logic_mos("pmosHV", "XMLSP1", COLUMN["B"] + PMOS_SHIFT, "ghigh", "glow", vcc_source)
logic_mos("nmosHV", "XMLSN2", COLUMN["C"], "gainb", "ghigh", vss_source)
logic_mos("pmosHV", "XMLSP2", COLUMN["C"] + PMOS_SHIFT, "glow", "ghigh", vcc_source)
logic_mos("nmosHV", "XMGDN", COLUMN["D"], "ghigh", "gdrive", vss_source)
logic_mos("pmosHV", "XMGDP", COLUMN["D"] + PMOS_SHIFT, "ghigh", "gdrive", vcc_source)

# Run the stubs on Metal2 to the tracks on Metal3
for net, y in TRACK.items():
    ends = [x for x, _, _ in stubs[net]]
    for x, start, toward in stubs[net]:
        box("M2", x - 0.1, start, x + 0.1, y + TRACK_HEIGHT if toward > 0 else y)
        via_array("M2", x - 0.1, y, x + 0.1, y + TRACK_HEIGHT)
    if net == "gsw":
        ends += [GSW_RISER[0], BASE_GATE_RISER[1]]
    if net == "gdrive":
        ends += [GATE_RESISTOR[0] + 0.75]
    box("M3", min(ends) - 0.3, y, max(ends) + 0.3, y + TRACK_HEIGHT)

# Widen the GAIN track under its pin
box("M3", LEFT, TRACK["GAIN"] - 0.3, LEFT + 1.6, TRACK["GAIN"] + 0.7)
box("M3", LEFT, TRACK["GAIN"], COLUMN["A"] + 1.0, TRACK["GAIN"] + TRACK_HEIGHT)
label("M3", "GAIN", LEFT + 1.0, TRACK["GAIN"] + 0.2, port=True)

# Feed the input inverter's source and its own well tap from the VDD_LOGIC line
box("M2", LEFT, VDD_LOGIC_LINE[0], COLUMN["A"] + PMOS_SHIFT + 0.5, VDD_LOGIC_LINE[1])
label("M2", "VDD_LOGIC", LEFT + 1.0, sum(VDD_LOGIC_LINE) / 2, port=True)
x_source = COLUMN["A"] + PMOS_SHIFT + 0.15
box("M1", x_source - 0.145, VDD_LOGIC_LINE[0], x_source + 0.145, VDD_LOGIC_LINE[1])
via_array("M1", x_source - 0.145, VDD_LOGIC_LINE[0], x_source + 0.145, VDD_LOGIC_LINE[1], inset_x=0.05)
x_tap = COLUMN["A"] - 1.5
place(pcell("ntap1", w=1, l=1), x_tap, PMOS_BOTTOM + 2.0)
box("M1", x_tap + 0.08, PMOS_BOTTOM + 2.03, x_tap + 0.92, VDD_LOGIC_LINE[1])
via_array("M1", x_tap + 0.08, VDD_LOGIC_LINE[0], x_tap + 0.92, VDD_LOGIC_LINE[1])

# Keep the two wells 2 um apart, the kit's least for wells on different nets, and tie the VCC one under the VCC bar
box(None, x_tap - 0.7, PMOS_BOTTOM - 1.0, COLUMN["A"] + PMOS_SHIFT + 1.8, VDD_LOGIC_LINE[1] + 0.8, purpose=NWELL)
box(None, COLUMN["B"] + PMOS_SHIFT - 1.2, PMOS_BOTTOM - 1.0, COLUMN["D"] + PMOS_SHIFT + 2.6, VCC_BAR[0] + 3.5,
    purpose=NWELL)
for column in "BCD":
    place(pcell("ntap1", w=1, l=1), COLUMN[column] + PMOS_SHIFT, VCC_BAR[0] + 1.5)

# Take gsw down the left edge and along the VSS bar to the OUT switch, and across to the base switch
box("M4", GSW_RISER[0], GSW_RUN[0], GSW_RISER[1], TRACK["gsw"] + TRACK_HEIGHT)  # 0.28 mA peak, 1 um Metal4
via_array("M3", GSW_RISER[0], TRACK["gsw"], GSW_RISER[1], TRACK["gsw"] + TRACK_HEIGHT)
box("M4", GSW_RISER[0], GSW_RUN[0], OUT_SWITCH[0] - 2.5, GSW_RUN[1])
stack("M1", "M4", OUT_SWITCH[0] - 3.5, OUT_SWITCH[1] - 1.1, OUT_SWITCH[0] - 2.5, OUT_SWITCH[1] - 0.1)
box("M4", OUT_SWITCH[0] - 3.5, GSW_RUN[0], OUT_SWITCH[0] - 2.5, OUT_SWITCH[1] - 0.1)
stack("M1", "M4", BASE_GATE_RISER[0], y_gate - 1.0, BASE_GATE_RISER[1], y_gate)
box("M4", BASE_GATE_RISER[0], y_gate - 1.0, BASE_GATE_RISER[1], TRACK["gsw"] + TRACK_HEIGHT)
via_array("M3", BASE_GATE_RISER[0], TRACK["gsw"], BASE_GATE_RISER[1], TRACK["gsw"] + TRACK_HEIGHT)

# Gate resistor below the VSS strap, from gdrive on Metal4 down to the base switch's gate riser
gate_resistor = resistor("rhigh", "XRGD", *GATE_RESISTOR)
pad = end_pad(gate_resistor["top"], "M4", +1, width=1.0)  # 33 uA peak, 1 um Metal1 to Metal4
box("M4", pad[0], pad[1], pad[2], TRACK["gdrive"] + TRACK_HEIGHT)
via_array("M3", pad[0], TRACK["gdrive"], pad[2], TRACK["gdrive"] + TRACK_HEIGHT)
pad = end_pad(gate_resistor["bottom"], "M4", -1, width=1.0)
box("M4", pad[0], pad[1], BASE_GATE_RISER[1], pad[1] + 1.0)
box("M4", BASE_GATE_RISER[0], pad[1], BASE_GATE_RISER[1], y_gate - 1.0)

no_fill()
write(OUTPUT)
