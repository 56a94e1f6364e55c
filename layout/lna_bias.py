"""lna_bias: PMOS mirror row in common centroid with its gate decoupling MIM above."""

import gdstk

import draw

# Sizes, equal to cells/lna_bias.spice
W, L, NG = 24, 2, 4
CAP_W, CAP_L = 111, 12

ORDER = ["dummy", "mp0", "mp1", "mp2", "mp2", "mp1", "mp0", "mp0", "mp1", "mp2", "mp2", "mp1", "mp0", "dummy"]
DRAIN = {"mp0": "IREF", "mp1": "ISTG", "mp2": "IBUF"}

FINGER = W / NG
STRAP = {"IREF": 5.05, "ISTG": 3.05, "IBUF": 1.05}
RAIL = (-1.45, -0.40)
BAR = (FINGER + 0.21, FINGER + 0.45)
CAP_X, CAP_Y = 3.0, 8.0


def gate_bar(top, x0, x1):
    """Poly bar joining the finger ends above the channel, contacted to a Metal1 bar."""
    draw.rect(top, draw.GATPOLY, x0, FINGER + 0.18, x1, FINGER + 0.48)
    count = int((x1 - x0 - 0.30) // 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for i in range(count):
        x = start + i * 0.36
        draw.rect(top, draw.CONT, x - 0.08, FINGER + 0.25, x + 0.08, FINGER + 0.41)
    draw.rect(top, draw.METAL1, x0, BAR[0], x1, BAR[1])


library = gdstk.Library()
top = library.new_cell("lna_bias")
pmos = draw.device("pmos", model="sg13_lv_pmos", w=f"{W}u", l=f"{L}u", ng=str(NG))
cap = draw.device("cmim", w=f"{CAP_W}u", l=f"{CAP_L}u")
columns, gates = draw.strips(pmos), draw.fingers(pmos)
pitch = columns[-1] - columns[0]
row_end = (len(ORDER) - 1) * pitch + columns[-1] + 0.15
ntap = draw.device("ntap1", w=f"{row_end:.2f}u", l="1u")
ptap = draw.device("ptap1", w="1u", l="1u")
for cell in (pmos, cap, ntap, ptap):
    library.add(cell)

# Placement: neighbours share their source strip, and one NWell holds the row and its tie
for index in range(len(ORDER)):
    top.add(gdstk.Reference(pmos, (index * pitch, 0)))
top.add(gdstk.Reference(ntap, (0, RAIL[0])))
top.add(gdstk.Reference(cap, (CAP_X, CAP_Y)))
top.add(gdstk.Reference(ptap, (row_end + 1.0, RAIL[0])))
draw.rect(top, draw.NWELL, -0.31, RAIL[0] - 0.24, row_end + 0.31, FINGER + 0.31)

# Sources down to the VDD rail, drains to their straps
draw.rect(top, draw.METAL1, 0, RAIL[0], row_end, RAIL[1])
for index, role in enumerate(ORDER):
    for k, x in enumerate(columns):
        x += index * pitch
        if role == "dummy" or k % 2 == 0:
            draw.rect(top, draw.METAL1, x - 0.08, RAIL[1], x + 0.08, 0)
        else:
            draw.via1_pair(top, x, STRAP[DRAIN[role]])
first = pitch + columns[0] - 0.3
last = (len(ORDER) - 2) * pitch + columns[-1] + 0.3
for net, y in STRAP.items():
    draw.rect(top, draw.METAL2, first, y - 0.45, last if net == "IREF" else row_end, y + 0.45)

# Gates: one IREF bar over the mirror, dummies tied to VDD at their outer strip
gate_bar(top, pitch + gates[0][0], (len(ORDER) - 2) * pitch + gates[-1][1])
for index in (0, len(ORDER) - 1):
    gate_bar(top, index * pitch + gates[0][0], index * pitch + gates[-1][1])
    x = index * pitch + (columns[0] if index == 0 else columns[-1])
    gate_end = index * pitch + (gates[0][0] if index == 0 else gates[-1][1])
    draw.rect(top, draw.METAL1, x - 0.08, 0, x + 0.08, BAR[1])
    draw.rect(top, draw.METAL1, min(x, gate_end) - 0.08, BAR[0], max(x, gate_end) + 0.08, BAR[1])

# Diode: IREF strap up to the gate bar at every MP0 unit
bar_y = sum(BAR) / 2
for index, role in enumerate(ORDER):
    if role == "mp0":
        x = index * pitch + (columns[1] + columns[2]) / 2
        draw.rect(top, draw.METAL2, x - 0.2, STRAP["IREF"], x + 0.2, bar_y + 0.2)
        draw.via1(top, x, bar_y)

# MIM: bottom plate to VDD through the left dummy's gate bar, top plate to IREF past the right end
stack_y = CAP_Y - 1.0
x = (columns[1] + columns[2]) / 2
draw.rect(top, draw.METAL1, x - 0.2, BAR[0], x + 0.2, stack_y)
draw.via_stack(top, x, stack_y, 0, 4)
draw.rect(top, draw.METAL5, x - 0.2, stack_y, x + 0.2, CAP_Y)

x = CAP_X + CAP_W + 3.0
draw.rect(top, draw.METAL1, x - 0.2, BAR[0], x + 0.2, stack_y)
draw.via_stack(top, x, stack_y, 0, 5)
draw.rect(top, draw.TOPMETAL1, CAP_X + CAP_W - 1.0, stack_y - 0.82, x + 0.82, CAP_Y + 2.0)

# Ports
draw.label(top, draw.METAL1, "IREF", pitch + gates[0][0] + 0.5, bar_y)
draw.label(top, draw.METAL2, "ISTG", row_end - 0.5, STRAP["ISTG"])
draw.label(top, draw.METAL2, "IBUF", row_end - 0.5, STRAP["IBUF"])
draw.label(top, draw.METAL1, "VDD", row_end / 2, sum(RAIL) / 2)
draw.label(top, draw.METAL1, "VSS", row_end + 1.5, RAIL[0] + 0.5)

draw.save(library, "lna_bias")
