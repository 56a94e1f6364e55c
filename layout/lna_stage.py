"""Layout of lna_stage: M1 and M2 with their replicas, Rbias, Cex, Cc1 and C3."""

import math

import gdstk

import draw
from draw import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, VIA1, VIA2, rect

# sizes, kept equal to cells/lna_stage.spice
RATIO = 32
NREP = 3
NCAS = 3
FINGER_W = 2.0
L_INPUT = 0.13
L_CASCODE = 0.2
CEX_SIDE = 6.25
C3_SIDE = 20.4
CC1_SIDE = 51.6
RBIAS_W = 0.5
RBIAS_L = 58.0

# drawing choices
DUMMY_FINGERS = 2
RBIAS_SEGMENTS = 2
SECTION_GAP = 0.3
ROW_GAP = 1.3
STRIPE = 0.5
BUS_PITCH = 4.0
PORT = 3.0
TM1_SPACE = 1.64

# gate bar offsets from the active edge: poly, contacts, Metal1, taps
POLY_BAR = (0.17, 0.48)
CONT_BAR = (0.25, 0.41)
METAL_BAR = (0.20, 0.46)
BAR_Y = 0.33


def um(value):
    return f"{round(value, 4):g}u"


cells = {}


def kit(pcell, **params):
    key = (pcell, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = draw.device(pcell, **params)
    return cells[key]


def nmos(fingers, length):
    return kit("nmos", model="sg13_lv_nmos", w=um(fingers * FINGER_W), l=um(length), ng=str(fingers))


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


class Section:
    """One MOS PCell in a row, with its strips numbered from the outer end of its half."""

    def __init__(self, cell, from_right=False):
        self.cell = cell
        self.width = max(box[1][0] for box in boxes(cell, draw.ACTIV))
        self.from_right = from_right

    def place(self, top, x, y):
        self.x0, self.x1, self.y0 = x, x + self.width, y
        self.centre = x + self.width / 2
        top.add(gdstk.Reference(self.cell, (x, y)))
        self.fingers = sorted(x + (box[0][0] + box[1][0]) / 2 for box in boxes(self.cell, GATPOLY))
        strips = sorted(x + (box[0][0] + box[1][0]) / 2 for box in boxes(self.cell, METAL1))
        self.strips = strips[::-1] if self.from_right else strips

    def strips_of(self, parity):
        return sorted(self.strips[parity::2])


def row_span(sections):
    """Width of a row and the distance from its left end to the centre of its middle section."""
    widths = [section.width for section in sections]
    middle = len(sections) // 2
    return sum(widths) + SECTION_GAP * (len(widths) - 1), sum(widths[:middle]) + SECTION_GAP * middle + widths[middle] / 2


def place_row(top, sections, y, x_centre):
    x = x_centre - row_span(sections)[1]
    for section in sections:
        section.place(top, x, y)
        x += section.width + SECTION_GAP


def cap_plates(cell):
    """Metal5 bottom plate and TopMetal1 top plate of a cmim cell, as (x0, y0, x1, y1)."""
    (m5,) = boxes(cell, METAL5)
    (tm1,) = boxes(cell, TOPMETAL1)
    return (*m5[0], *m5[1]), (*tm1[0], *tm1[1])


def place_cap(top, cell, x, y):
    """Places a cmim with the lower left corner of its Metal5 plate at (x, y) and returns both plates."""
    m5, tm1 = cap_plates(cell)
    dx, dy = x - m5[0], y - m5[1]
    top.add(gdstk.Reference(cell, (dx, dy)))
    return (x, y, m5[2] + dx, m5[3] + dy), (tm1[0] + dx, tm1[1] + dy, tm1[2] + dx, tm1[3] + dy)


def via(layer, x, y):
    rect(top, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strip_vias(xs, y):
    for x in xs:
        rect(top, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        via(VIA1, x, y)


def gate_bar(fingers, edge, side):
    """Poly bar beyond the channel on one side (+1 above, -1 below), a contact on every finger."""
    x0, x1 = min(fingers) - 0.15, max(fingers) + 0.15
    rect(top, GATPOLY, x0, edge + side * POLY_BAR[0], x1, edge + side * POLY_BAR[1])
    for x in fingers:
        rect(top, CONT, x - 0.08, edge + side * CONT_BAR[0], x + 0.08, edge + side * CONT_BAR[1])
    rect(top, METAL1, x0, edge + side * METAL_BAR[0], x1, edge + side * METAL_BAR[1])
    return x0, x1


def bar_tap(x, y, top_level):
    """Via1 straight onto a 0.26 um Metal1 bar, so that no wider Metal1 pad comes near the strips."""
    via(VIA1, x, y)
    draw.via_stack(top, x, y, 1, top_level)


def bus_stacks(xs, y, keep_out):
    placed = []
    for x in xs:
        if all(abs(x - other) > 1.2 for other in keep_out) and (not placed or x - placed[-1] >= BUS_PITCH):
            draw.via_stack(top, x, y, 1, 5)
            placed.append(x)
    return placed


labels = []


def port(text, x0, y0, x1, y1):
    rect(top, TOPMETAL2, x0, y0, x1, y1)
    labels.append((TOPMETAL2, text, (x0 + x1) / 2, (y0 + y1) / 2))


def interdigitated(main, replica, length):
    """Dummies, half the main device, its replica, the other half, dummies."""
    return [
        Section(nmos(DUMMY_FINGERS, length)),
        Section(nmos(main // 2, length)),
        Section(nmos(replica, length)),
        Section(nmos(main - main // 2, length), from_right=True),
        Section(nmos(DUMMY_FINGERS, length)),
    ]


library = gdstk.Library("lna_stage")
top = gdstk.Cell("lna_stage")
library.add(top)

# devices
n_input, n_cascode = NREP * RATIO, NCAS * RATIO
row_input = interdigitated(n_input, NREP, L_INPUT)
row_cascode = interdigitated(n_cascode, NCAS, L_CASCODE)
dummy_in_left, m1a, mb1, m1b, dummy_in_right = row_input
dummy_cas_left, m2a, mb2, m2b, dummy_cas_right = row_cascode
cex, c3, cc1 = (kit("cmim", w=um(side), l=um(side)) for side in (CEX_SIDE, C3_SIDE, CC1_SIDE))
rbias = kit("rppd", w=um(RBIAS_W), l=um(RBIAS_L / RBIAS_SEGMENTS), b="0",
            NumberOfSegments=str(RBIAS_SEGMENTS), SegmentConnection="Serial", SegmentSpacing="2u")

# rows
# Cc1 sits at the left, C3 at the right with Cex below it, and both rows run under them flush
# with the right edge, so that M1b lies under Cex and the G and S ports. Each row is centred on
# its replica, MB1 among the fingers of M1 and MB2 among those of M2.
(cex_m5, cex_tm1), (c3_m5, c3_tm1), (cc1_m5, _) = (cap_plates(cell) for cell in (cex, c3, cc1))
cex_size, c3_size, cc1_size = (m5[2] - m5[0] for m5 in (cex_m5, c3_m5, cc1_m5))
spans = [row_span(row) for row in (row_input, row_cascode)]
width = max(cc1_size + 0.6 + c3_size, max(span[0] for span in spans) + 2.3)
centre = min(width - 1.2 - (span[0] - span[1]) for span in spans)
# The tap's pSD, 0.03 um beyond its 0.78 um active, ends on the bottom edge.
y_cascode = 0.03 + 0.78 + 0.9
y_input = y_cascode + FINGER_W + ROW_GAP
cascode_top = y_cascode + FINGER_W
input_top = y_input + FINGER_W
place_row(top, row_cascode, y_cascode, centre)
place_row(top, row_input, y_input, centre)
row_left = min(dummy_cas_left.x0, dummy_in_left.x0)
row_right = max(dummy_cas_right.x1, dummy_in_right.x1)

# substrate tap under the cascode row
tap_top = y_cascode - 0.9
tap = kit("ptap1", w=um(row_right - row_left + 1.0), l="0.78u")
top.add(gdstk.Reference(tap, (row_left - 0.2, tap_top - 0.78)))

# Rbias, folded in two segments, its terminals above MB1 and its body over M1a
# A quarter turn counterclockwise maps (x, y) to (-y, x), so the terminals face right.
rbias_m1 = sorted(boxes(rbias, METAL1), key=lambda box: (box[0][1], box[0][0]))
g_term = (mb1.centre, input_top + 1.8)
istg_term = (mb1.centre, g_term[1] + rbias_m1[1][0][0] - rbias_m1[0][0][0])
term_x = -(rbias_m1[0][0][1] + rbias_m1[0][1][1]) / 2
term_y = (rbias_m1[0][0][0] + rbias_m1[0][1][0]) / 2
top.add(gdstk.Reference(rbias, (g_term[0] - term_x, g_term[1] - term_y), rotation=math.pi / 2))

# capacitors
# Every TopMetal1 stack keeps TM1.b (1.64 um) from the top plates, whose inset differs with size.
cap_bottom = input_top + 4.5
cex_right = min(width - 2.6, width - 2.5 - TM1_SPACE - 0.06 + cex_m5[2] - cex_tm1[2])
cc1_plate, cc1_top = place_cap(top, cc1, 0.0, cap_bottom)
cex_plate, cex_top = place_cap(top, cex, cex_right - cex_size, cap_bottom)
g_y = cex_top[3] - 2.05
assert g_y - 1.99 >= cex_top[1], "Cex is too small for its TopVia2 array"
c3_bottom = max(cex_plate[3] + 0.6, g_y + 1.0 + TM1_SPACE + 0.06 - (c3_tm1[1] - c3_m5[1]))
c3_plate, c3_top = place_cap(top, c3, width - c3_size, c3_bottom)
height = max(cc1_top[3] + TM1_SPACE + 0.06 + 1.0 + PORT / 2, c3_plate[3])

for cell in cells.values():
    library.add(cell)

# stripes
# Metal2 runs in two narrow stripes over each row, the lower one on odd strips and the upper
# one on even strips. Stripes as wide as the finger allows added about 10 fF from S and from D
# to mid.
low = (0.1, 0.1 + STRIPE)
high = (FINGER_W - 0.1 - STRIPE, FINGER_W - 0.1)
low_y, high_y = sum(low) / 2, sum(high) / 2
stripes = {}
for name, section, parity, band in (
    ("s_a", m1a, 0, high), ("mid_a_in", m1a, 1, low),
    ("s_b", m1b, 0, high), ("mid_b_in", m1b, 1, low),
    ("rmid_in", mb1, 1, low),
    ("mid_a_cas", m2a, 0, high), ("d_a", m2a, 1, low),
    ("mid_b_cas", m2b, 0, high), ("d_b", m2b, 1, low),
    ("rmid_cas", mb2, 0, high), ("istg_cas", mb2, 1, low),
):
    xs = section.strips_of(parity)
    y0, y1 = section.y0 + band[0], section.y0 + band[1]
    strip_vias(xs, (y0 + y1) / 2)
    stripes[name] = (min(xs) - 0.15, y0, max(xs) + 0.15, y1)
    rect(top, METAL2, *stripes[name])

# S is one stripe across M1a, MB1 and M1b, since MB1's sources go down to VSS on Metal1.
rect(top, METAL2, stripes["s_a"][0], y_input + high[0], stripes["s_b"][2], y_input + high[1])

# mid and rmid across the row gap
plates = {}
for name, lower, upper in (("a", "mid_a_cas", "mid_a_in"), ("b", "mid_b_cas", "mid_b_in"), ("r", "rmid_cas", "rmid_in")):
    x0 = max(stripes[lower][0], stripes[upper][0])
    x1 = min(stripes[lower][2], stripes[upper][2])
    plates[name] = (x0, stripes[lower][1], x1, stripes[upper][3])
    rect(top, METAL2, *plates[name])
gap_y = (cascode_top + y_input) / 2
rect(top, METAL3, plates["a"][2] - 0.6, gap_y - 0.25, plates["b"][0] + 0.6, gap_y + 0.25)
via(VIA2, plates["a"][2] - 0.3, gap_y)
via(VIA2, plates["b"][0] + 0.3, gap_y)

# gate bars
g_bar_y = input_top + BAR_Y
gate_bar(m1a.fingers, input_top, 1)
gate_bar(m1b.fingers, input_top, 1)
gate_bar(mb1.fingers, input_top, 1)
vdd_bar = gate_bar(m2a.fingers + mb2.fingers + m2b.fingers, cascode_top, 1)

# dummies and MB1's sources on VSS
# The input row's dummy bars and MB1's sources meet a Metal1 rail under the row, and the
# cascode row's dummies go down to the substrate tap.
for dummy in (dummy_in_left, dummy_in_right):
    gate_bar(dummy.fingers, y_input, -1)
for x in dummy_in_left.strips + mb1.strips_of(0) + dummy_in_right.strips:
    rect(top, METAL1, x - 0.08, y_input - METAL_BAR[1], x + 0.08, y_input)
for dummy in (dummy_cas_left, dummy_cas_right):
    gate_bar(dummy.fingers, y_cascode, -1)
    for x in dummy.strips:
        rect(top, METAL1, x - 0.08, y_cascode - METAL_BAR[1], x + 0.08, y_cascode)
    rect(top, METAL1, min(dummy.strips) - 0.08, tap_top - 0.4, max(dummy.strips) + 0.08, y_cascode - METAL_BAR[0])
rail_top = y_input - METAL_BAR[0]
rect(top, METAL1, dummy_in_left.x0, y_input - METAL_BAR[1], row_right + 0.8, rail_top)
rect(top, METAL1, row_right + 0.3, tap_top - 0.4, row_right + 0.8, rail_top)

# VDD, the cascode gates, left of the rows
vdd = (row_left - 0.5, cascode_top + BAR_Y)
rect(top, METAL1, vdd[0] - 0.2, cascode_top + METAL_BAR[0], vdd_bar[0], cascode_top + METAL_BAR[1])
draw.via_stack(top, *vdd, 0, 3)
rect(top, METAL4, vdd[0] - 0.45, vdd[1] - 0.45, vdd[0] + 0.45, vdd[1] + 0.45)

# G across MB1, which has a gate bar of its own
jumper = (input_top + 0.85, input_top + 1.15)
g_left, g_right = m1a.fingers[-1], min(m1b.fingers)
for x in (g_left, g_right):
    via(VIA1, x, g_bar_y)
    rect(top, METAL2, x - 0.15, g_bar_y - 0.145, x + 0.15, jumper[1])
rect(top, METAL2, g_left - 0.15, jumper[0], g_right + 0.15, jumper[1])
via(VIA1, *g_term)
rect(top, METAL2, g_term[0] - 0.15, jumper[0], g_term[0] + 0.15, g_term[1] + 0.145)

# ISTG: MB1's gate, MB2's drain and Rbias on one Metal4 line
istg_low = y_cascode + low_y
bar_tap(mb1.centre, g_bar_y, 3)
bar_tap(*istg_term, 3)
draw.via_stack(top, mb2.centre, istg_low, 1, 3)
rect(top, METAL4, mb1.centre - 0.2, istg_low - 0.2, mb1.centre + 0.2, istg_term[1] + 0.2)

# G trunk from M1b's bar to C3's bottom plate, passing left of Cex
g_trunk = cex_plate[0] - 1.1
assert m1b.x0 + 0.5 < g_trunk < m1b.x1 - 0.5, "M1b must lie under the G trunk"
bar_tap(g_trunk, g_bar_y, 4)
rect(top, METAL5, g_trunk - 0.5, g_bar_y - 0.2, g_trunk + 0.5, c3_plate[1] + 0.5)

# G port from Cex's top plate, with a stack down to C3's bottom plate
cex_x = (cex_top[0] + cex_top[2]) / 2
draw.via_stack(top, cex_x, g_y, 5, 6, columns=2, rows=2)
draw.via_stack(top, width - 1.5, g_y, 4, 6)
rect(top, METAL5, width - 2.0, g_y - 0.31, width - 1.0, c3_plate[1] + 0.5)
port("G", cex_x - 1.99, g_y - 1.99, width, g_y + 1.99)

# S strap from the stripe straight up to Cex's bottom plate
s_y = y_input + high_y
s_strap = (cex_plate[0] + 0.5, cex_plate[0] + 2.5)
assert s_strap[1] < m1b.x1 - 0.5, "M1b must lie under the S strap"
draw.via_stack(top, sum(s_strap) / 2, s_y, 1, 3, columns=4)
rect(top, METAL4, s_strap[0], s_y - 0.2, s_strap[1], cap_bottom + 1.5)
draw.via_stack(top, sum(s_strap) / 2, cap_bottom + 1.0, 3, 4, columns=4, rows=2)

# S and D current on TopMetal1
# Each stripe carries only the fingers between two stacks, and the thick TopMetal1 carries the
# stage current to the port, which keeps the narrow stripes within their current density.
s_xs = [x for x in m1a.strips_of(1) + m1b.strips_of(1) if not s_strap[0] - 1.2 < x < s_strap[1] + 1.2]
s_stacks = bus_stacks(sorted(s_xs), s_y, [mb1.centre, g_trunk])
rect(top, TOPMETAL1, s_stacks[0] - 0.9, s_y - 0.9, width - 0.5, s_y + 0.9)
draw.via_stack(top, width - 1.5, s_y, 5, 6)
port("S", width - PORT, s_y - PORT / 2, width, s_y + PORT / 2)

d_y = y_cascode + low_y
d_xs = [x for name, section in (("d_a", m2a), ("d_b", m2b))
        for x in section.strips_of(0) if stripes[name][0] < x < stripes[name][2]]
d_stacks = bus_stacks(sorted(d_xs), d_y, [mb2.centre])
rect(top, TOPMETAL1, d_stacks[0] - 0.9, d_y - 0.9, d_stacks[-1] + 0.9, d_y + 0.9)
draw.via_stack(top, mb2.centre, d_y, 5, 6)
port("D", mb2.centre - PORT / 2, 0.0, mb2.centre + PORT / 2, d_y + 1.0)

# B from C3's top plate
b_y = (c3_top[1] + c3_top[3]) / 2
draw.via_stack(top, c3_top[2] - 1.05, b_y, 5, 6, rows=3)
port("B", c3_top[2] - 2.05, b_y - 2.98, width, b_y + 2.98)

# RFIN from Cc1's top plate
rfin_y = (cc1_top[1] + cc1_top[3]) / 2
draw.via_stack(top, cc1_top[0] + 1.05, rfin_y, 5, 6, rows=3)
port("RFIN", 0.0, rfin_y - 2.98, cc1_top[0] + 2.05, rfin_y + 2.98)

# A from Cc1's bottom plate
a_x = cc1_plate[2] - PORT
rect(top, METAL5, a_x - PORT / 2, cc1_plate[3] - 0.5, a_x + PORT / 2, height)
draw.via_stack(top, a_x, height - PORT / 2, 4, 6)
port("A", a_x - PORT / 2, height - PORT, a_x + PORT / 2, height)

# labels
labels += [
    (METAL4, "ISTG", mb1.centre, (g_bar_y + g_term[1]) / 2),
    (METAL4, "VDD", *vdd),
    (METAL1, "VSS", (row_left + row_right) / 2, tap_top - 0.39),
]
for metal, text, x, y in labels:
    draw.label(top, metal, text, x, y)

path = draw.save(library, "lna_stage")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
