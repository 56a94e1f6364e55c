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

# Floorplan from the bottom: cg and rg, the sink row under its VSS rail, IN and the stopper, M3 under
# its VDD rail, then Cc3, all inside a ring of substrate taps
CG_X, CG_Y = 0.6, 0.6
RG_X, RG_Y = 38.5, 0.61
ROW_X, ROW_Y = 0.8, 43.0
RS_X, RS_Y = 39.0, 53.9
M3_X, M3_Y = 38.0, 55.73
CC_X, CC_Y = 0.6, 63.3
IBUF_X = (40.7, 41.1)
VDD_END = 62.0
RING_MARGIN = 1.0

# Straps for the 3.6 mA design current: 4 um of Metal1 and of Metal2 on each rail, so that either
# carries it alone within 1 mA/um, and 3 um or more of Metal2 or Metal3 on SOURCE (2 mA/um)
RAIL_WIDTH = 4.0
SINK_STRAP = (0.4, 3.6)
RISER_WIDTH = 3.0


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
rail = (unit_top + 0.40, unit_top + 0.40 + RAIL_WIDTH)
strap = (ROW_Y + SINK_STRAP[0], ROW_Y + SINK_STRAP[1])
for index, role in enumerate(ORDER):
    for k, x in enumerate(unit_strips):
        x += ROW_X + index * pitch
        if role == "dummy" or k % 2 == 0:
            draw.rect(top, draw.METAL1, x - 0.08, unit_top, x + 0.08, rail[0])
        elif role == "m4":
            draw.rect(top, draw.METAL1, x - 0.105, strap[0] + 0.15, x + 0.105, strap[1] - 0.15)
            draw.via_array(top, 0, x - 0.1, strap[0] + 0.25, x + 0.1, strap[1] - 0.25, inset=0)
strap_x = (ROW_X + pitch, ROW_X + (len(ORDER) - 1) * pitch)
draw.rect(top, draw.METAL2, strap_x[0], strap[0], strap_x[1], strap[1])

# VSS rail on Metal1 and Metal2, out to the tap ring on Metal1
draw.rect(top, draw.METAL1, ROW_X, rail[0], row_end, rail[1])
draw.rect(top, draw.METAL2, ROW_X, rail[0], row_end, rail[1])
draw.via_array(top, 0, ROW_X + 0.1, unit_top + 1.6, row_end - 0.1, rail[1] - 0.1, inset=0)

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

# IN: a Metal1 to Metal3 pad on the stopper's lower contact row
pad = (rail[1] + 0.6, RS_Y - 0.55)
draw.rect(top, draw.METAL1, RS_X + 0.02, pad[0], RS_X + RS_W - 0.02, RS_Y - 0.13)
for metal in (draw.METAL2, draw.METAL3):
    draw.rect(top, metal, RS_X + 0.02, pad[0], RS_X + RS_W - 0.02, pad[1])
for level in (0, 1):
    draw.via_array(top, level, RS_X + 0.15, pad[0] + 0.1, RS_X + RS_W - 0.15, pad[1] - 0.1, inset=0)

# Gate stopper: upper contact row on the follower's gate bar, whose Metal1 is widened to 1 um along
# the whole bar to spread GATE to every finger
m3_strips, m3_gates = draw.strips(follower), draw.fingers(follower)
m3_bar = gate_bar(top, M3_X + m3_gates[0][0], M3_X + m3_gates[-1][1], M3_Y)
draw.rect(top, draw.METAL1, M3_X + m3_gates[0][0], RS_Y + 0.63, M3_X + m3_gates[-1][1], m3_bar[1])

# Follower drains up to the VDD rail, Metal1 and Metal2, out to the VDD pin at its right end
m3_top = M3_Y + M3_W / M3_NG
m3_right = M3_X + m3_strips[-1] + 0.15
vdd_rail = (m3_top + 0.45, m3_top + 0.45 + RAIL_WIDTH)
for k, x in enumerate(m3_strips):
    x += M3_X
    if k % 2 == 0:
        draw.rect(top, draw.METAL1, x - 0.08, m3_top, x + 0.08, vdd_rail[0])
    else:
        draw.rect(top, draw.METAL1, x - 0.105, M3_Y, x + 0.105, m3_top)
        draw.via_array(top, 0, x - 0.1, M3_Y + 0.1, x + 0.1, m3_top - 0.1, inset=0)
for metal in (draw.METAL1, draw.METAL2):
    draw.rect(top, metal, M3_X, vdd_rail[0], VDD_END, vdd_rail[1])
draw.via_array(top, 0, M3_X + 0.1, vdd_rail[0] + 0.1, VDD_END - 0.1, vdd_rail[1] - 0.1, inset=0)

# Follower sources: Metal2 to Metal4 plates over the device with a via array at every level, and a
# Metal5 plate that runs over the VDD rail into the bottom plate of Cc3
plate_bottom = M3_Y - 0.1
draw.rect(top, draw.METAL2, M3_X, plate_bottom, m3_right, m3_top + 0.1)
for metal in (draw.METAL3, draw.METAL4):
    draw.rect(top, metal, M3_X, plate_bottom, m3_right, CC_Y - 0.05)
draw.rect(top, draw.METAL5, M3_X, plate_bottom, m3_right, CC_Y)
draw.via_array(top, 1, M3_X + 0.1, M3_Y, m3_right - 0.1, m3_top, inset=0)
for level in (2, 3):
    draw.via_array(top, level, M3_X + 0.1, M3_Y, m3_right - 0.1, CC_Y - 0.3, inset=0)

# SOURCE riser on Metal3 from the plate down across the VSS rail to the sink strap
riser = (m3_right - RISER_WIDTH, m3_right)
draw.rect(top, draw.METAL3, riser[0], strap[0], riser[1], plate_bottom)
draw.via_array(top, 1, riser[0] + 0.1, strap[0] + 0.1, riser[1] - 0.1, strap[1] - 0.1, inset=0)

# Substrate tap ring around the whole block, tied to the VSS rail on Metal1. The side bars stop short
# of the top and bottom ones, and one pSD shape each bridges the gap so that no pSD notch is left.
(x0, y0), (x1, y1) = top.bounding_box()
inner = (x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN)
outer = (inner[0] - 1.0, inner[1] - 1.0, inner[2] + 1.0, inner[3] + 1.0)
across = draw.device("ptap1", w=f"{outer[2] - outer[0]:.2f}u", l="1u")
upright = draw.device("ptap1", w="1u", l=f"{inner[3] - inner[1] - 0.6:.2f}u")
for cell in (across, upright):
    library.add(cell)
top.add(gdstk.Reference(across, (outer[0], outer[1])))
top.add(gdstk.Reference(across, (outer[0], inner[3])))
top.add(gdstk.Reference(upright, (outer[0], inner[1] + 0.3)))
top.add(gdstk.Reference(upright, (inner[2], inner[1] + 0.3)))
for left in (outer[0], inner[2]):
    draw.rect(top, draw.PSD, left - 0.03, outer[1], left + 1.03, outer[3])
draw.rect(top, draw.METAL1, outer[0] + 0.1, outer[1] + 0.1, outer[2] - 0.1, inner[1] - 0.1)
draw.rect(top, draw.METAL1, outer[0] + 0.1, inner[3] + 0.1, outer[2] - 0.1, outer[3] - 0.1)
draw.rect(top, draw.METAL1, outer[0] + 0.1, outer[1] + 0.1, inner[0] - 0.1, outer[3] - 0.1)
draw.rect(top, draw.METAL1, inner[2] + 0.1, outer[1] + 0.1, outer[2] - 0.1, outer[3] - 0.1)
draw.rect(top, draw.METAL1, inner[0] - 0.1, rail[0], ROW_X, rail[1])
draw.rect(top, draw.METAL1, row_end, rail[0], inner[2] + 0.1, rail[1])

# Ports
draw.label(top, draw.METAL3, "IN", RS_X + RS_W / 2, sum(pad) / 2)
draw.label(top, draw.TOPMETAL1, "OUT", CC_X + CC_SIDE / 2, CC_Y + CC_SIDE / 2)
draw.label(top, draw.METAL3, "IBUF", sum(IBUF_X) / 2, 2.0)
draw.label(top, draw.METAL2, "VDD", VDD_END - 2.0, sum(vdd_rail) / 2)
draw.label(top, draw.METAL2, "VSS", ROW_X + 10.0, sum(rail) / 2)

draw.save(library, "lna_buffer")
