"""lna_decap: MOS bulk in three row pairs, the damping resistor upright on its left edge, the MIM halves above."""

import math

import gdstk

import draw

# Sizes, equal to cells/lna_decap.spice
MOS_W, MOS_L, MOS_NG = 160, 4, 16
UNITS_PER_ROW, PAIRS = 2, 3
RD_W, RD_L = 60, 0.5
MIM_W, MIM_L = 64, 50

FINGER = MOS_W / MOS_NG
RAIL = 1.1
RD_X, RD_Y = -1.5, 4.0
MIM_X, MIM_Y, MIM_GAP = 0.6, 9.4, 2.0


def via1_row(top, x, y0, y1):
    """Via1 all along an upright contact row of the resistor, under a Metal2 strap."""
    count = int((y1 - y0 - 0.19) // 0.48) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.48 / 2
    for i in range(count):
        y = start + i * 0.48
        draw.rect(top, draw.VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    draw.rect(top, draw.METAL2, x - 0.2, y0, x + 0.2, y1)


library = gdstk.Library()
top = library.new_cell("lna_decap")
mos = draw.device("nmos", model="sg13_lv_nmos", w=f"{MOS_W}u", l=f"{MOS_L}u", ng=str(MOS_NG))
resistor = draw.device("rppd", w=f"{RD_W}u", l=f"{RD_L}u", b="0")
mim = draw.device("cmim", w=f"{MIM_W}u", l=f"{MIM_L}u")
columns, gates = draw.strips(mos), draw.fingers(mos)
pitch = columns[-1] - columns[0]
spacing = columns[1] - columns[0]
row_end = (UNITS_PER_ROW - 1) * pitch + columns[-1] + 0.15
tap = draw.device("ptap1", w=f"{row_end:.2f}u", l="1u")
for cell in (mos, resistor, mim, tap):
    library.add(cell)

# Rows in pairs that face each other across one gate bar, with a tapped VSS rail between pairs
rails = [0.0]
pairs = []
for pair in range(PAIRS):
    low = rails[-1] + RAIL + 0.4
    high = low + FINGER + 0.66
    pairs.append((low, high))
    rails.append(high + FINGER + 0.4)

# Placement
for low, high in pairs:
    for y in (low, high):
        for k in range(UNITS_PER_ROW):
            top.add(gdstk.Reference(mos, (k * pitch, y)))
for y in rails:
    top.add(gdstk.Reference(tap, (0, y + 0.05)))
top.add(gdstk.Reference(resistor, (RD_X, RD_Y), rotation=math.pi / 2))
for k in range(2):
    top.add(gdstk.Reference(mim, (MIM_X + k * (MIM_W + MIM_GAP), MIM_Y)))

# Every S/D strip out to its rail, rails joined at the right edge
for low, high in pairs:
    for k in range(UNITS_PER_ROW * (len(columns) - 1) + 1):
        x = columns[0] + k * spacing
        draw.rect(top, draw.METAL1, x - 0.08, low - 0.4, x + 0.08, low)
        draw.rect(top, draw.METAL1, x - 0.08, high + FINGER, x + 0.08, high + FINGER + 0.4)
for y in rails:
    draw.rect(top, draw.METAL1, 0, y, row_end + 1.4, y + RAIL)
draw.rect(top, draw.METAL1, row_end + 0.4, 0, row_end + 1.4, rails[-1] + RAIL)

# Gate bars, run out on Metal1 to the resistor's right contact row (DAMP)
for low, high in pairs:
    edge = low + FINGER
    draw.rect(top, draw.GATPOLY, gates[0][0], edge + 0.18, (UNITS_PER_ROW - 1) * pitch + gates[-1][1], edge + 0.48)
    for k in range(UNITS_PER_ROW):
        for x0, x1 in gates:
            count = int((x1 - x0 - 0.30) // 0.36) + 1
            start = k * pitch + (x0 + x1) / 2 - (count - 1) * 0.36 / 2
            for i in range(count):
                x = start + i * 0.36
                draw.rect(top, draw.CONT, x - 0.08, edge + 0.25, x + 0.08, edge + 0.41)
    draw.rect(top, draw.METAL1, RD_X + 0.13, edge + 0.21, (UNITS_PER_ROW - 1) * pitch + gates[-1][1], edge + 0.45)

# Resistor contact rows on Metal2; the left one (VDD) climbs to TopMetal1 every 4 um
damp_x, vdd_x = RD_X + 0.28, RD_X - 0.78
via1_row(top, damp_x, RD_Y + 0.02, RD_Y + RD_W - 0.02)
via1_row(top, vdd_x, RD_Y + 0.02, RD_Y + RD_W - 0.02)
for y in range(int(RD_Y) + 2, int(RD_Y + RD_W) - 1, 4):
    draw.via_stack(top, vdd_x, y, 1, 5)

# MIM top plates joined on TopMetal1 to the VDD strip, bottom plates down to the inner rails
draw.rect(top, draw.TOPMETAL1, vdd_x - 0.82, RD_Y, MIM_X + 1.0, RD_Y + RD_W)
draw.rect(top, draw.TOPMETAL1, MIM_X + MIM_W - 1.0, MIM_Y + 1.0, MIM_X + MIM_W + MIM_GAP + 1.0, MIM_Y + MIM_L - 1.0)
for y in rails[1:-1]:
    for x in range(6, int(row_end) - 4, 16):
        draw.via_stack(top, x, y + RAIL / 2, 0, 4)

# Ports
draw.label(top, draw.TOPMETAL1, "VDD", vdd_x, RD_Y + RD_W / 2)
draw.label(top, draw.METAL1, "VSS", row_end + 0.9, rails[-1] / 2)

draw.save(library, "lna_decap")
