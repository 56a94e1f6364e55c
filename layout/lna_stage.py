"""Layout of lna_stage: M1 and M2 with their replicas, the cascode gate capacitor, Rbias, Cex, Cc1 and C3."""

import math

import gdstk

import draw
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, rect,
                  via_array)

# sizes, kept equal to cells/lna_stage.spice
RATIO = 32
NREP = 3
NCAS = 3
FINGER_W = 2.0
L_INPUT = 0.13
L_CASCODE = 0.2
CEX_SIDE = 6.25
C3_SIDE = 22.0
CC1_SIDE = 51.6
RBIAS_W = 0.5
RBIAS_L = 58.0
DECAP_W = 24.0
DECAP_L = 1.0
DECAP_NG = 10
DECAP_UNITS = 4

# drawing choices
DUMMY_FINGERS = 2
RBIAS_SEGMENTS = 2
SECTION_GAP = 0.3
TAP = 0.78
TAP_SPACE = 0.9
PORT = 3.0
TM1_SPACE = 1.64
WIDE_SPACE = 0.6

# Via1 and Via2 along a 2 um strip, five at the least pitch in a single column
STRIP_VIAS = [0.16 + 0.42 * k for k in range(5)]


def um(value):
    return f"{round(value, 4):g}u"


def snap(value):
    return round(value / 0.005) * 0.005


cells = {}


def kit(pcell, **params):
    key = (pcell, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = draw.device(pcell, **params)
    return cells[key]


def nmos(fingers, length, width=FINGER_W):
    return kit("nmos", model="sg13_lv_nmos", w=um(fingers * width), l=um(length), ng=str(fingers))


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


class Section:
    """One MOS PCell in a row, with its strips numbered from the outer end of its half."""

    def __init__(self, cell, from_right=False):
        self.cell = cell
        self.width = max(box[1][0] for box in boxes(cell, draw.ACTIV))
        self.height = max(box[1][1] for box in boxes(cell, draw.ACTIV))
        self.from_right = from_right

    def place(self, x, y):
        x, y = snap(x), snap(y)
        self.x0, self.x1, self.y0, self.y1 = x, x + self.width, y, y + self.height
        self.centre = x + self.width / 2
        top.add(gdstk.Reference(self.cell, (x, y)))
        self.fingers = sorted(x + (box[0][0] + box[1][0]) / 2 for box in boxes(self.cell, GATPOLY))
        self.finger_half = (boxes(self.cell, GATPOLY)[0][1][0] - boxes(self.cell, GATPOLY)[0][0][0]) / 2
        strips = sorted(x + (box[0][0] + box[1][0]) / 2 for box in boxes(self.cell, METAL1))
        self.strips = strips[::-1] if self.from_right else strips

    def strips_of(self, parity):
        return sorted(self.strips[parity::2])


def row_span(sections):
    """Width of a row and the distance from its left end to the centre of its middle section."""
    widths = [section.width for section in sections]
    middle = len(sections) // 2
    return sum(widths) + SECTION_GAP * (len(widths) - 1), sum(widths[:middle]) + SECTION_GAP * middle + widths[middle] / 2


def place_row(sections, y, x_centre):
    x = x_centre - row_span(sections)[1]
    for section in sections:
        section.place(x, y)
        x += section.width + SECTION_GAP


def cap_plates(cell):
    """Metal5 bottom plate and TopMetal1 top plate of a cmim cell, as (x0, y0, x1, y1)."""
    (m5,) = boxes(cell, METAL5)
    (tm1,) = boxes(cell, TOPMETAL1)
    return (*m5[0], *m5[1]), (*tm1[0], *tm1[1])


def place_cap(cell, x, y):
    """Places a cmim with the lower left corner of its Metal5 plate at (x, y) and returns both plates."""
    m5, tm1 = cap_plates(cell)
    dx, dy = snap(x - m5[0]), snap(y - m5[1])
    top.add(gdstk.Reference(cell, (dx, dy)))
    return (m5[0] + dx, m5[1] + dy, m5[2] + dx, m5[3] + dy), (tm1[0] + dx, tm1[1] + dy, tm1[2] + dx, tm1[3] + dy)


cuts = {}


def vias(name, level, x0, y0, x1, y1, **options):
    """Via array counted under a connection's name for the resistance table."""
    count = via_array(top, level, x0, y0, x1, y1, **options)
    cuts.setdefault(name, {}).setdefault(level, 0)
    cuts[name][level] += count
    return count


def plane(layers, x0, y0, x1, y1):
    for layer in layers:
        rect(top, layer, x0, y0, x1, y1)


def strip_vias(name, xs, y0, levels=(0,)):
    """Via1 (and Via2 above it) four times along each 2 um strip, on Metal1 widened to 0.21 um."""
    for x in xs:
        rect(top, METAL1, x - 0.105, y0, x + 0.105, y0 + FINGER_W)
        for level in levels:
            for dy in STRIP_VIAS:
                vias(name, level, x - 0.095, y0 + dy - 0.095, x + 0.095, y0 + dy + 0.095, inset=0)


def gate_bar(name, fingers, half, edge, side, rows=2):
    """Poly bar beyond the channel on one side (+1 above, -1 below), contacts all along it.

    Two rows of contacts at the least pitch and Metal1 over them, so the bar adds next to nothing
    to the gate resistance. One row is enough for the dummies."""
    x0, x1 = min(fingers) - half - 0.085, max(fingers) + half + 0.085
    depth = 1.03 if rows == 2 else 0.48
    rect(top, GATPOLY, x0, edge + side * 0.17, x1, edge + side * depth)
    count = int((x1 - x0 - 0.3) / 0.34) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
    centres = (0.39, 0.81) if rows == 2 else (0.325,)
    for i in range(count):
        x = snap(start + i * 0.34)
        for centre in centres:
            y = edge + side * centre
            rect(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    cuts.setdefault(name, {}).setdefault("cont", 0)
    cuts[name]["cont"] += count * len(centres)
    metal = (0.25, 0.95) if rows == 2 else (0.2, 0.46)
    rect(top, METAL1, x0, edge + side * metal[0], x1, edge + side * metal[1])
    return x0, x1


labels = []


def port(text, x0, y0, x1, y1):
    rect(top, TOPMETAL2, x0, y0, x1, y1)
    labels.append((TOPMETAL2, text, (x0 + x1) / 2, (y0 + y1) / 2))


def pad_stack(name, x0, y0, x1, y1, bottom, top_level):
    """Metal pads and full via arrays from metal index bottom to top_level over one rectangle."""
    for level in range(bottom, top_level):
        rect(top, draw.METALS[level], x0, y0, x1, y1)
        vias(name, level, x0, y0, x1, y1)
    rect(top, draw.METALS[top_level], x0, y0, x1, y1)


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
decaps = [Section(nmos(DECAP_NG, DECAP_L, DECAP_W)) for _ in range(DECAP_UNITS)]
cex, c3, cc1 = (kit("cmim", w=um(side), l=um(side)) for side in (CEX_SIDE, C3_SIDE, CC1_SIDE))
rbias = kit("rppd", w=um(RBIAS_W), l=um(RBIAS_L / RBIAS_SEGMENTS), b="0",
            NumberOfSegments=str(RBIAS_SEGMENTS), SegmentConnection="Serial", SegmentSpacing="2u")

# floorplan, bottom up
# tap row, the cascode gate capacitor between two gate bars, the cascode row, the tap bar between
# the rows, the input row and its gate bar, the tap row above it, Rbias, then Cc1 and C3.
ring_x0 = 3.0
rows_x0 = ring_x0 + TAP + TAP_SPACE
span_cascode = row_span(row_cascode)
centre = snap(rows_x0 + span_cascode[1])
y_decap = 2.2
y_cascode = snap(y_decap + DECAP_W + 1.2)
cascode_top = y_cascode + FINGER_W
y_ring_mid = cascode_top + 0.75
y_input = cascode_top + 2.3
input_top = y_input + FINGER_W
y_ring_top = input_top + 1.33

place_row(row_cascode, y_cascode, centre)
place_row(row_input, y_input, centre)
decap_span = sum(section.width for section in decaps) + SECTION_GAP * (len(decaps) - 1)
x = centre - decap_span / 2
for section in decaps:
    section.place(x, y_decap)
    x += section.width + SECTION_GAP
rows_x1 = max(dummy_cas_right.x1, dummy_in_right.x1)
ring_x1 = rows_x1 + TAP_SPACE + TAP

# substrate ring
# Rows along the bottom, between the rows and above the input row, joined by two columns, so the
# ring closes round M1 and its own tap bar runs under M2 and the capacitor too.
ring_width = ring_x1 - ring_x0
for y in (0.03, y_ring_mid, y_ring_top):
    top.add(gdstk.Reference(kit("ptap1", w=um(ring_width), l=um(TAP)), (ring_x0, snap(y))))
    rect(top, METAL1, ring_x0 + 0.14, y + 0.09, ring_x1 - 0.14, y + TAP - 0.09)
for y0, y1 in ((0.03 + TAP, y_ring_mid), (y_ring_mid + TAP, y_ring_top)):
    column = kit("ptap1", w=um(TAP), l=um(y1 - y0))
    for x in (ring_x0, ring_x1 - TAP):
        top.add(gdstk.Reference(column, (x, snap(y0))))
        rect(top, METAL1, x + 0.14, y0 - 0.3, x + TAP - 0.14, y1 + 0.3)

# Rbias above the top ring row, body to the left, both terminals at MB1's centre line
# A quarter turn counterclockwise maps (x, y) to (-y, x), so the terminals face right.
rbias_m1 = sorted(boxes(rbias, METAL1), key=lambda box: (box[0][1], box[0][0]))
term_x = -(rbias_m1[0][0][1] + rbias_m1[0][1][1]) / 2
rbias_y = snap(y_ring_top + TAP + 0.5 + 0.2)
rbias_dx = snap(mb1.centre + 1.0 - term_x)
top.add(gdstk.Reference(rbias, (rbias_dx, rbias_y), rotation=math.pi / 2))
rbias_terms = [(rbias_dx + term_x, rbias_y + (box[0][0] + box[1][0]) / 2) for box in rbias_m1[:2]]
rbias_top = rbias_y + max(box[1][0] for box in boxes(rbias, draw.PSD))

# capacitors
# Cc1 at the left and C3 at the right over the rows, Cex right of the ring beside the input row.
(cex_m5, cex_tm1), (c3_m5, c3_tm1), (cc1_m5, cc1_tm1) = (cap_plates(cell) for cell in (cex, c3, cc1))
cex_size, c3_size, cc1_size = (m5[2] - m5[0] for m5 in (cex_m5, c3_m5, cc1_m5))
g5_top = input_top + 2.4
cex_plate, cex_top = place_cap(cex, ring_x1 + WIDE_SPACE, g5_top - cex_size)
rfin_pad = 4.0
caps_y = snap(max(rbias_top + 0.3, g5_top + WIDE_SPACE))
cc1_x = rfin_pad + TM1_SPACE - (cc1_tm1[0] - cc1_m5[0]) + 0.1
cc1_plate, cc1_top = place_cap(cc1, cc1_x, caps_y)
c3_plate, c3_top = place_cap(c3, cc1_plate[2] + WIDE_SPACE + 0.4, caps_y)
b_pad = (snap(c3_top[2] + TM1_SPACE), snap(c3_top[2] + TM1_SPACE + 4.0))
width = max(b_pad[1], cex_plate[2] + 0.5)
height = max(cc1_plate[3], c3_plate[3])

for cell in cells.values():
    library.add(cell)

# S: input row sources to the S port
# Every source strip takes four Via1 and four Via2 through a Metal2 strap of its own, and full
# arrays go on up to TopMetal2, which carries the current to the port. A Metal2 plate over the
# row would add about 30 fF from G to S through the gate fingers' edges.
s_strips = m1a.strips_of(0) + m1b.strips_of(0)
s_halves = [(min(section.strips_of(0)) - 0.105, max(section.strips_of(0)) + 0.105) for section in (m1a, m1b)]
strip_vias("S", s_strips, y_input, levels=(0, 1))
for x in s_strips:
    rect(top, METAL2, x - 0.105, y_input, x + 0.105, input_top)
s_high = input_top - 0.25
for x0, x1 in s_halves:
    rect(top, METAL3, x0, y_input, x1, input_top)
    rect(top, METAL4, x0, y_input, x1, s_high)
    for level in (2, 3):
        vias("S", level, x0, y_input, x1, s_high)
s5 = (s_halves[0][0], cascode_top + WIDE_SPACE, cex_plate[0] + 1.0, s_high)
rect(top, METAL5, *s5)
s_tm1 = (s_halves[0][0], cascode_top + 0.05, cex_top[0] - TM1_SPACE, s_high)
rect(top, TOPMETAL1, *s_tm1)
vias("S", 4, s5[0], s5[1], s_tm1[2], s5[3])
# TopMetal2 reaches 20 um down over the cascode row and the capacitor, so the run to the port stays
# under 0.03 ohm.
s_tm2 = (s_halves[0][0], s_high - 20.0, width, s_high)
rect(top, TOPMETAL2, *s_tm2)
vias("S", 5, *s_tm1)
port("S", width - PORT, y_cascode - 6.0, width, s_high)

# mid: input row drains down to Metal1 buses, across the tap bar on Metal2, and up from the cascode row
mid_in = (y_input - 0.62, y_input - 0.22)
mid_cas = (cascode_top + 0.22, cascode_top + 0.62)
mid_plates = []
for section_in, section_cas in ((m1a, m2a), (m1b, m2b)):
    xs_in, xs_cas = section_in.strips_of(1), section_cas.strips_of(0)
    for x in xs_in:
        rect(top, METAL1, x - 0.08, mid_in[0], x + 0.08, y_input)
    for x in xs_cas:
        rect(top, METAL1, x - 0.08, cascode_top, x + 0.08, mid_cas[1])
    rect(top, METAL1, min(xs_in) - 0.08, mid_in[0], max(xs_in) + 0.08, mid_in[1])
    rect(top, METAL1, min(xs_cas) - 0.08, mid_cas[0], max(xs_cas) + 0.08, mid_cas[1])
    mid_plate = (min(min(xs_in), min(xs_cas)) - 0.08, cascode_top + 0.3, max(max(xs_in), max(xs_cas)) + 0.08, y_input - 0.3)
    rect(top, METAL2, *mid_plate)
    mid_plates.append(mid_plate)
    vias("mid", 0, min(xs_in) - 0.08, mid_in[0], max(xs_in) + 0.08, mid_in[1])
    vias("mid", 0, min(xs_cas) - 0.08, mid_cas[0], max(xs_cas) + 0.08, mid_cas[1])
# the two halves of mid meet on Metal3 over rmid
jumper = (mid_plates[0][2] - 3.0, cascode_top + 0.3, mid_plates[1][0] + 3.0, y_input - 0.3)
rect(top, METAL3, *jumper)
vias("mid", 1, jumper[0], jumper[1], mid_plates[0][2], jumper[3])
vias("mid", 1, mid_plates[1][0], jumper[1], jumper[2], jumper[3])

# rmid: MB1's drains down and MB2's sources up, on Metal2 between the mid plates
rmid_in, rmid_cas = mb1.strips_of(1), mb2.strips_of(0)
for x in rmid_in:
    rect(top, METAL1, x - 0.105, y_input - 0.545, x + 0.105, y_input)
    vias("rmid", 0, x - 0.095, y_input - 0.495, x + 0.095, y_input - 0.305, inset=0)
for x in rmid_cas:
    rect(top, METAL1, x - 0.105, cascode_top, x + 0.105, cascode_top + 0.545)
    vias("rmid", 0, x - 0.095, cascode_top + 0.305, x + 0.095, cascode_top + 0.495, inset=0)
rect(top, METAL2, min(rmid_in + rmid_cas) - 0.105, cascode_top + 0.255, max(rmid_in + rmid_cas) + 0.105, y_input - 0.255)

# dummies and MB1's sources on the tap bar between the rows
ring_mid_metal = (y_ring_mid + 0.09, y_ring_mid + 0.69)
# Each dummy and its bar sit on one Metal1 block down to the tap bar.
for dummy in (dummy_in_left, dummy_in_right):
    gate_bar("dummy", dummy.fingers, dummy.finger_half, y_input, -1, rows=1)
    for x in dummy.strips:
        rect(top, METAL1, x - 0.08, y_input - 0.3, x + 0.08, y_input)
    rect(top, METAL1, min(dummy.strips) - 0.08, ring_mid_metal[1] - 0.1, max(dummy.strips) + 0.08, y_input - 0.2)
for x in mb1.strips_of(0):
    rect(top, METAL1, x - 0.08, ring_mid_metal[1] - 0.1, x + 0.08, y_input)
for dummy in (dummy_cas_left, dummy_cas_right):
    gate_bar("dummy", dummy.fingers, dummy.finger_half, cascode_top, 1, rows=1)
    for x in dummy.strips:
        rect(top, METAL1, x - 0.08, cascode_top, x + 0.08, cascode_top + 0.3)
    rect(top, METAL1, min(dummy.strips) - 0.08, cascode_top + 0.2, max(dummy.strips) + 0.08, ring_mid_metal[0] + 0.1)

istg_x = mb1.centre

# G: gate bars of both halves of M1
g_bars = [gate_bar("G", section.fingers, section.finger_half, input_top, 1) for section in (m1a, m1b)]
# Only Metal1 and Metal2 stay at the bar. Metal2 fingers cross the tap ring, and every via above Via1 sits
# beyond it, because G plates beside S's plates over the row couple straight into Cex.
g_strip = (input_top + 0.25, input_top + 0.95)
g_tm1_top = cc1_top[1] - TM1_SPACE
g_zone = (y_ring_top + TAP + 0.2, g_tm1_top)
g_tm1_low = g_zone[0]
g_right_start = rbias_terms[1][0] + 0.2 + WIDE_SPACE
for x0, x1 in g_bars:
    vias("G", 0, x0, g_strip[0], x1, g_strip[1], pitch=0.41)
    rect(top, METAL2, x0, g_strip[0], x1, g_strip[1])
    count = int((x1 - x0 - 1.5) / 3.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 3.5 / 2
    for i in range(count):
        x = snap(start + i * 3.5)
        rect(top, METAL2, x - 0.75, g_strip[0], x + 0.75, g_zone[0] + 0.5)
    x0 = max(x0, g_right_start) if x0 > istg_x else x0
    plane([METAL2, METAL3, METAL4], x0, g_zone[0], x1, g_zone[1])
    for level in (1, 2, 3):
        vias("G", level, x0, g_zone[0], x1, g_zone[1])
g5 = (g_bars[0][0], g_zone[0], cex_plate[0] - WIDE_SPACE, g_zone[1])
rect(top, METAL5, *g5)
rect(top, TOPMETAL1, g_bars[0][0], g_tm1_low, width, g_tm1_top)
vias("G", 4, g5[0], g_tm1_low, g5[2], g_tm1_top)

# Cex: bottom plate on S, top plate on the G TopMetal1
rect(top, TOPMETAL1, cex_top[0], cex_top[1], cex_top[2], g_tm1_top)

# G port and C3: the G TopMetal1 widens at the right edge and runs up onto C3's top plate
rect(top, TOPMETAL1, cc1_top[2] + TM1_SPACE, g_tm1_low, width, c3_top[1] - TM1_SPACE)
rect(top, TOPMETAL1, c3_plate[0] + 1.2, g_tm1_low, c3_plate[2] - 1.2, c3_top[1] + 2.0)
g_port = (cc1_top[2] + TM1_SPACE, g_tm1_low, width, c3_top[1] - TM1_SPACE)
vias("G", 5, *g_port)
port("G", *g_port)

# Rbias: G terminal on the G Metal5, ISTG terminal on the ISTG line
draw.via_stack(top, rbias_terms[0][0], rbias_terms[0][1], 0, 4, rows=2)
rect(top, METAL5, rbias_terms[0][0] - 0.31, g5[3] - 0.5, rbias_terms[0][0] + 0.31, rbias_terms[0][1] + 0.5)

# ISTG: MB1's gate bar, MB2's drains and Rbias on one Metal4 line
mb1_bar = gate_bar("ISTG", mb1.fingers, mb1.finger_half, input_top, 1)
plane([METAL2, METAL3], mb1_bar[0], g_strip[0], mb1_bar[1], g_strip[1])
for level in (0, 1):
    vias("ISTG", level, mb1_bar[0], g_strip[0], mb1_bar[1], g_strip[1], pitch=0.41)
vias("ISTG", 2, istg_x - 0.3, g_strip[0], istg_x + 0.3, g_strip[1], pitch=0.41)
istg_strips = mb2.strips_of(1)
strip_vias("ISTG", istg_strips, y_cascode, levels=(0, 1))
for x in istg_strips:
    rect(top, METAL2, x - 0.105, y_cascode, x + 0.105, cascode_top)
rect(top, METAL3, min(istg_strips) - 0.105, y_cascode, max(istg_strips) + 0.105, cascode_top)
vias("ISTG", 2, istg_x - 0.3, y_cascode, istg_x + 0.3, cascode_top, pitch=0.41)
draw.via_stack(top, rbias_terms[1][0], rbias_terms[1][1], 0, 3, rows=2)
rect(top, METAL4, istg_x - 0.3, y_cascode, istg_x + 0.3, rbias_terms[1][1] + 0.3)
rect(top, METAL4, istg_x - 0.3, rbias_terms[1][1] - 0.3, rbias_terms[1][0] + 0.2, rbias_terms[1][1] + 0.3)
labels.append((METAL4, "ISTG", istg_x, (cascode_top + y_input) / 2))

# D: cascode drains on Metal3 and Metal4 plates, down to the D port under the capacitor
# There is no D plate on Metal5 over the row, so S's TopMetal1 can reach down beside it for a second
# row of TopVia2 and adds little at D.
d_strips = m2a.strips_of(1) + m2b.strips_of(1)
d_halves = [(min(section.strips_of(1)) - 0.105, max(section.strips_of(1)) + 0.105) for section in (m2a, m2b)]
strip_vias("D", d_strips, y_cascode, levels=(0, 1))
for x in d_strips:
    rect(top, METAL2, x - 0.105, y_cascode, x + 0.105, cascode_top)
d_gap = (min(istg_strips) - 0.5, max(istg_strips) + 0.5)
d_plate = (y_cascode, cascode_top)
d_port = (istg_x - PORT / 2, 0.0, istg_x + PORT / 2, 4.0)
for x0, x1 in ((d_halves[0][0], d_gap[0]), (d_gap[1], d_halves[1][1])):
    plane([METAL3, METAL4], x0, d_plate[0], x1, d_plate[1])
    vias("D", 2, x0, d_plate[0], x1, d_plate[1])
d_landing = (d_gap[0] - 2.5, d_plate[0], d_gap[1] + 2.5, d_plate[1])
rect(top, METAL5, *d_landing)
for x0, x1 in ((d_landing[0], d_gap[0]), (d_gap[1], d_landing[2])):
    vias("D", 3, x0, d_plate[0], x1, d_plate[1])
rect(top, METAL5, d_port[0], d_port[1], d_port[2], d_plate[1])
pad_stack("D", *d_port, 4, 6)
port("D", *d_port)

# cascode gate bar, shared with the top end of the capacitor's fingers
decap_top = y_decap + DECAP_W
vdd_fingers = m2a.fingers + mb2.fingers + m2b.fingers
vdd_bar = gate_bar("VDD", vdd_fingers, m2a.finger_half, y_cascode, -1)
decap_fingers = [x for section in decaps for x in section.fingers]
assert vdd_bar[0] < min(decap_fingers) - 0.5 and max(decap_fingers) + 0.5 < vdd_bar[1], "capacitor wider than M2"
vdd_strip = (decap_top + 0.25, y_cascode - 0.25)
rect(top, METAL2, vdd_bar[0], vdd_strip[0], vdd_bar[1], vdd_strip[1])
vias("VDD", 0, vdd_bar[0], vdd_strip[0], vdd_bar[1], vdd_strip[1], pitch=0.41)
vias("VDD", 1, vdd_bar[0], vdd_strip[0], vdd_bar[1], y_cascode - 0.65, pitch=0.41)

# capacitor fingers fed from below as well, through islands between the strips
# The fingers are 24 um long, so a second feed quarters the gate poly's share of the resistance.
decap_poly = (y_decap - 1.03, y_decap - 0.17)
rect(top, GATPOLY, min(decap_fingers) - decaps[0].finger_half, decap_poly[0],
     max(decap_fingers) + decaps[0].finger_half, decap_poly[1])
island = (y_decap - 0.95, y_decap - 0.25)
for x in decap_fingers:
    for y in (y_decap - 0.81, y_decap - 0.39):
        rect(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(top, METAL1, x - 0.2, island[0], x + 0.2, island[1])
    rect(top, METAL2, x - 0.2, island[0], x + 0.2, island[1])
    for level in (0, 1):
        vias("VDD", level, x - 0.2, island[0], x + 0.2, island[1], inset=0.005, pitch=0.41)
cuts["VDD"]["cont"] += 2 * len(decap_fingers)

# capacitor strips: Metal2 along each for its length, Metal1 down to the tap row
tap_metal_top = 0.03 + 0.69
for section in decaps:
    for x in section.strips:
        rect(top, METAL1, x - 0.105, y_decap, x + 0.105, decap_top)
        rect(top, METAL2, x - 0.105, y_decap, x + 0.105, decap_top)
        vias("decap strips", 0, x - 0.095, y_decap + 0.05, x + 0.095, decap_top - 0.05, inset=0)
        rect(top, METAL1, x - 0.08, tap_metal_top - 0.1, x + 0.08, y_decap)

# VDD: Metal3 over the capacitor joins both bars and reaches the port at the left edge
# The plate stops 0.6 um short of the cascode row's Metal3 (M3.f), so one row of Via2 on the bar.
vdd_plane = (0.0, island[0], vdd_bar[1], y_cascode - 0.6)
rect(top, METAL3, *vdd_plane)
vdd_port = (0.0, island[0] + 2.0, 2.6, vdd_strip[1] - 2.0)
rect(top, METAL4, *vdd_port)
vias("VDD port", 2, *vdd_port)
labels.append((METAL4, "VDD", 1.3, (vdd_port[1] + vdd_port[3]) / 2))

# B: C3's bottom plate out to the right edge
b_ext = (c3_plate[2] - 1.0, c3_plate[1], width, c3_plate[3])
rect(top, METAL5, *b_ext)
b_rect = (b_pad[0], c3_plate[1] + 2.0, width, c3_plate[3] - 2.0)
rect(top, TOPMETAL1, *b_rect)
vias("B", 4, *b_rect)
vias("B", 5, *b_rect)
port("B", *b_rect)

# RFIN: Cc1's bottom plate out to the left edge
rfin_rect = (0.0, cc1_plate[1] + 2.0, rfin_pad, cc1_plate[1] + 14.0)
rect(top, METAL5, 0.0, rfin_rect[1], cc1_plate[0] + 1.0, rfin_rect[3])
rect(top, TOPMETAL1, *rfin_rect)
vias("RFIN", 4, *rfin_rect)
vias("RFIN", 5, *rfin_rect)
port("RFIN", *rfin_rect)

# A: Cc1's top plate straight up to the top edge
a_rect = (cc1_top[2] - 14.0, cc1_top[3] - 4.5, cc1_top[2] - 2.0, height)
rect(top, TOPMETAL1, a_rect[0], a_rect[1], a_rect[2], cc1_top[3])
vias("A", 5, a_rect[0], a_rect[1], a_rect[2], cc1_top[3])
port("A", *a_rect)

# labels
labels.append((METAL1, "VSS", (ring_x0 + ring_x1) / 2, 0.42))
for metal, text, x, y in labels:
    draw.label(top, metal, text, x, y)

path = draw.save(library, "lna_stage")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
for name, levels in cuts.items():
    print(name, {str(level): count for level, count in levels.items()})
