"""lna_buffer: follower M3, sink row with MB4 at its centre, gate filter and Cc3."""

import gdstk

import draw

# Sizes, equal to cells/lna_buffer.spice
M3_W, M3_L, M3_NG = 80, 0.13, 32
UNIT_W, UNIT_L, UNIT_NG = 8, 0.5, 2
SINK_UNITS = 30
RS_W, RS_L = 8, 0.5
RG_W, RG_L = 1, 39
CG_SIDE = 36.5
CC_SIDE = 63

ORDER = ["dummy"] + ["m4"] * (SINK_UNITS // 2) + ["mb4"] + ["m4"] * (SINK_UNITS // 2) + ["dummy"]

# Floorplan from the bottom: cg, rg and M3 with rs, then the sink row, then Cc3
CG_X, CG_Y = 0.6, 0.6
RG_X, RG_Y = 38.5, 0.61
M3_X, M3_Y = 44.6, 36.5
RS_X, RS_Y = 45.6, 34.67
ROW_X, ROW_Y = 0.8, 43.0
CC_X, CC_Y = 0.6, 50.1
SOURCE_X = (62.0, 63.6)
IBUF_X = (40.7, 41.1)


def gate_bar(top, x0, x1, edge):
    """Poly bar joining the finger ends below the channel, contacted to a Metal1 bar; returns the bar's y span."""
    draw.rect(top, draw.GATPOLY, x0, edge - 0.48, x1, edge - 0.18)
    count = int((x1 - x0 - 0.30) // 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for i in range(count):
        x = start + i * 0.36
        draw.rect(top, draw.CONT, x - 0.08, edge - 0.41, x + 0.08, edge - 0.25)
    draw.rect(top, draw.METAL1, x0, edge - 0.45, x1, edge - 0.21)
    return edge - 0.45, edge - 0.21


library = gdstk.Library()
top = library.new_cell("lna_buffer")
follower = draw.device("nmos", model="sg13_lv_nmos", w=f"{M3_W}u", l=f"{M3_L}u", ng=str(M3_NG))
unit = draw.device("nmos", model="sg13_lv_nmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=str(UNIT_NG))
stopper = draw.device("rppd", w=f"{RS_W}u", l=f"{RS_L}u", b="0")
filter_resistor = draw.device("rppd", w=f"{RG_W}u", l=f"{RG_L}u", b="0")
filter_cap = draw.device("cmim", w=f"{CG_SIDE}u", l=f"{CG_SIDE}u")
coupling = draw.device("cmim", w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")

unit_strips, unit_gates = draw.strips(unit), draw.fingers(unit)
pitch = unit_strips[-1] - unit_strips[0]
row_end = ROW_X + (len(ORDER) - 1) * pitch + unit_strips[-1] + 0.15
unit_top = ROW_Y + UNIT_W / UNIT_NG
tap = draw.device("ptap1", w=f"{row_end - ROW_X:.2f}u", l="1u")
for cell in (follower, unit, stopper, filter_resistor, filter_cap, coupling, tap):
    library.add(cell)

# Placement
for index in range(len(ORDER)):
    top.add(gdstk.Reference(unit, (ROW_X + index * pitch, ROW_Y)))
top.add(gdstk.Reference(tap, (ROW_X, unit_top + 0.45)))
top.add(gdstk.Reference(follower, (M3_X, M3_Y)))
top.add(gdstk.Reference(stopper, (RS_X, RS_Y)))
top.add(gdstk.Reference(filter_resistor, (RG_X, RG_Y)))
top.add(gdstk.Reference(filter_cap, (CG_X, CG_Y)))
top.add(gdstk.Reference(coupling, (CC_X, CC_Y)))

# Sink row: sources and dummies up to the tapped VSS rail, M4 drains on the SOURCE strap
rail = (unit_top + 0.40, unit_top + 1.50)
strap = ROW_Y + 2.0
draw.rect(top, draw.METAL1, ROW_X, rail[0], row_end, rail[1])
for index, role in enumerate(ORDER):
    for k, x in enumerate(unit_strips):
        x += ROW_X + index * pitch
        if role == "dummy" or k % 2 == 0:
            draw.rect(top, draw.METAL1, x - 0.08, unit_top, x + 0.08, rail[0])
        elif role == "m4":
            draw.via1_pair(top, x, strap)
draw.rect(top, draw.METAL2, ROW_X + pitch, strap - 0.5, SOURCE_X[1], strap + 0.5)

# Sink gates: both M4 halves on one Metal2 bar that passes over the MB4 diode
middle = ORDER.index("mb4")
groups = [(0, 0), (1, middle - 1), (middle, middle), (middle + 1, len(ORDER) - 2), (len(ORDER) - 1, len(ORDER) - 1)]
for first, last in groups:
    bar = gate_bar(top, ROW_X + first * pitch + unit_gates[0][0], ROW_X + last * pitch + unit_gates[-1][1], ROW_Y)
draw.rect(top, draw.METAL2, ROW_X + pitch, ROW_Y - 0.9, ROW_X + (len(ORDER) - 1) * pitch, ROW_Y - 0.13)
for index in (2, middle - 2, middle + 2, len(ORDER) - 3):
    draw.via1(top, ROW_X + index * pitch + unit_strips[1], sum(bar) / 2)

for index, outer in ((0, unit_strips[0]), (len(ORDER) - 1, unit_strips[-1])):
    x = ROW_X + index * pitch + outer
    gate_end = ROW_X + index * pitch + (unit_gates[0][0] if index == 0 else unit_gates[-1][1])
    draw.rect(top, draw.METAL1, x - 0.08, bar[0], x + 0.08, ROW_Y)
    draw.rect(top, draw.METAL1, min(x, gate_end) - 0.08, bar[0], max(x, gate_end) + 0.08, bar[1])

# MB4 diode, and IBUF down on Metal3 to the bottom of rg
diode = ROW_X + middle * pitch + unit_strips[1]
draw.rect(top, draw.METAL1, diode - 0.08, bar[1], diode + 0.08, ROW_Y)
draw.rect(top, draw.METAL1, diode - 0.2, ROW_Y - 1.7, diode + 0.2, bar[1])
draw.via_stack(top, diode, ROW_Y - 1.5, 0, 2)
rg_mid, rg_low, rg_high = RG_X + RG_W / 2, RG_Y - 0.28, RG_Y + RG_L + 0.28
draw.via_stack(top, rg_mid, rg_low, 0, 2)
draw.rect(top, draw.METAL3, rg_mid - 0.2, rg_low - 0.2, IBUF_X[1], rg_low + 0.2)
draw.rect(top, draw.METAL3, IBUF_X[0], rg_low - 0.2, IBUF_X[1], ROW_Y - 1.3)
draw.rect(top, draw.METAL3, diode - 0.2, ROW_Y - 1.7, IBUF_X[1], ROW_Y - 1.3)

# SINKGATE from the top of rg to the sink gate bar and to the top plate of cg
draw.via_stack(top, rg_mid, rg_high, 0, 5)
draw.rect(top, draw.METAL2, rg_mid - 0.2, rg_high, rg_mid + 0.2, ROW_Y - 0.13)
draw.rect(top, draw.TOPMETAL1, CG_X + CG_SIDE - 1.5, CG_Y + CG_SIDE - 1.5, rg_mid + 0.82, rg_high + 0.82)

# Bottom plate of cg to VSS through the left dummy's gate bar
x = ROW_X + (unit_gates[0][0] + unit_gates[-1][1]) / 2
draw.rect(top, draw.METAL1, x - 0.2, CG_Y + CG_SIDE - 0.1, x + 0.2, bar[1])
draw.via_stack(top, x, CG_Y + CG_SIDE - 0.1, 0, 4)

# Follower: drains up to the VDD rail, sources on a Metal2 strap to the SOURCE riser
m3_strips, m3_gates = draw.strips(follower), draw.fingers(follower)
m3_top = M3_Y + M3_W / M3_NG
vdd_rail = (m3_top + 0.40, m3_top + 1.30)
for k, x in enumerate(m3_strips):
    x += M3_X
    if k % 2 == 0:
        draw.rect(top, draw.METAL1, x - 0.08, m3_top, x + 0.08, vdd_rail[0])
    else:
        draw.via1_pair(top, x, M3_Y + 1.25)
draw.rect(top, draw.METAL1, M3_X, vdd_rail[0], M3_X + m3_strips[-1] + 0.15, vdd_rail[1])
draw.rect(top, draw.METAL2, M3_X, M3_Y + 0.75, SOURCE_X[1], M3_Y + 1.75)
m3_bar = gate_bar(top, M3_X + m3_gates[0][0], M3_X + m3_gates[-1][1], M3_Y)

# Gate stopper: upper contact row on the follower's gate bar
draw.rect(top, draw.METAL1, RS_X, RS_Y + 0.63, RS_X + RS_W, m3_bar[1])

# SOURCE riser to the bottom plate of Cc3
draw.rect(top, draw.METAL2, SOURCE_X[0], M3_Y + 0.75, SOURCE_X[1], CC_Y + 0.8)
draw.via_stack(top, sum(SOURCE_X) / 2, CC_Y + 0.3, 1, 4, columns=2, rows=2)

# Ports
draw.label(top, draw.METAL1, "IN", RS_X + RS_W / 2, RS_Y - 0.28)
draw.label(top, draw.TOPMETAL1, "OUT", CC_X + CC_SIDE / 2, CC_Y + CC_SIDE / 2)
draw.label(top, draw.METAL3, "IBUF", sum(IBUF_X) / 2, 2.0)
draw.label(top, draw.METAL1, "VDD", M3_X + 8.0, sum(vdd_rail) / 2)
draw.label(top, draw.METAL1, "VSS", ROW_X + 10.0, sum(rail) / 2)

draw.save(library, "lna_buffer")
