"""lna_bank_lo: fixed MIM and a 3-bit switched MIM array in a dummy ring, with rppd bias and one inverter a bit."""

import gdstk

import draw
from draw import rect

# Sizes, equal to cells/lna_bank_lo.spice
FIXED_SIDE = 44.7
UNIT_SIDE = {0: 19.7, 1: 19.6, 2: 19.6}
SWITCH = {0: (60, 10), 1: (120, 20), 2: (240, 40)}
RPPD_W, RPPD_L = 0.5, 96
PMOS_W, NMOS_W = 1, 0.5

# Array: nine columns by four rows, the middle two rows active, split by the switch channel.
# The largest bit sits next to the fixed MIM, so the most current takes the shortest strip.
DUMMY_SIDE = 19.6
PITCH = 22.0
BITS = [None, 2, 2, 2, 2, 1, 1, 0, None]

# Channel heights, from the switch Activ bottom at y = 0
FINGER = 6.0
UPPER_EDGE = FINGER + 4.0
LOWER_EDGE = -3.3
BAR_ROWS = 10
BAR_HEIGHT = 0.40 + 0.48 * (BAR_ROWS - 1)
BAR_A = (FINGER + 0.9, FINGER + 0.9 + BAR_HEIGHT)
BAR_B = (-0.6 - BAR_HEIGHT, -0.6)
STRAP = 2.5
GATE_Y = FINGER + 0.33
TAP_Y = -2.4
TRACK = {"a2": 0.05, "b2": 0.75, "a1": 1.45, "b1": 2.15, "a0": 2.85, "b0": 3.55}
TRIM = {2: 4.2, 1: 4.9, 0: 5.6}

# Dummy ties and fixed MIM ties sit this far outside the MIM edge, so their TopMetal1
# pads keep 1.64 um from the top plates, whose inset in the PCell varies with the side.
TIE = 2.8

# Fixed MIM ring: TopMetal1 from RING_INNER to RING beyond the MIM edge, on Metal5 throughout.
# TopMetal2 of the two nets keeps SPACE apart, and the port pads take the left edge.
RING_INNER = 1.7
RING = 8.2
SPACE = 2.0
SPINE = 4.0
ARRAY_GAP = 1.6
SLIT_FREE = 28.0


def plate_inset(cell):
    """Inset of a cmim cell's TopMetal1 plate from its MIM edge."""
    mim = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == draw.MIM][0]
    plate = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == draw.TOPMETAL1][0]
    return plate[0][0] - mim[0][0]


def switch_wiring(top, x0, fingers, trim_y):
    """Odd strips to the upper bar (a), even strips to the lower bar (b), fingers joined by a poly bar."""
    width = 0.51 * fingers + 0.3

    # Metal2 only over the strip end next to its own bar, so that a and b fingers never run
    # side by side. Full-length fingers raised the coupling across the off switch of bit 2
    # from 44 to 92 fF in the extraction.
    for i in range(fingers + 1):
        cx = x0 + 0.15 + 0.51 * i
        y0 = FINGER - STRAP if i % 2 else 0
        rect(top, draw.METAL1, cx - 0.105, y0, cx + 0.105, y0 + STRAP)
        for j in range(5):
            cy = y0 + 0.27 + 0.48 * j
            rect(top, draw.VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        if i % 2:
            rect(top, draw.METAL2, cx - 0.13, y0 + 0.05, cx + 0.13, BAR_A[1])
        else:
            rect(top, draw.METAL2, cx - 0.13, BAR_B[0], cx + 0.13, STRAP - 0.05)

    rect(top, draw.GATPOLY, x0 + 0.24, FINGER + 0.18, x0 + width - 0.24, FINGER + 0.48)
    for i in range(fingers):
        cx = x0 + 0.405 + 0.51 * i
        rect(top, draw.CONT, cx - 0.08, FINGER + 0.25, cx + 0.08, FINGER + 0.41)
    x_gate, x_a, x_b = x0 + width + 0.6, x0 + width + 1.4, x0 + width + 2.2
    rect(top, draw.METAL1, x0 + 0.24, FINGER + 0.20, x_gate, FINGER + 0.46)
    draw.via_stack(top, x_gate, GATE_Y, 0, 3)
    rect(top, draw.METAL4, x_gate - 0.15, trim_y - 0.15, x_gate + 0.15, GATE_Y)

    # bars up to Metal5 in ten rows of cuts across the whole switch, partly under the unit plates
    rect(top, draw.METAL2, x0, BAR_A[0], x_a + 0.15, BAR_A[1])
    rect(top, draw.METAL2, x0, BAR_B[0], x_b + 0.15, BAR_B[1])
    for bar in (BAR_A, BAR_B):
        draw.via_fill(top, 1, 4, x0, bar[0], x0 + width, bar[1])
    return x_gate, x_a, x_b


def draw_bank(name, upper, lower, fixed_side, unit_side, switch, dummy_side, pitch, straps):
    """The bank with the a-side units (and the fixed MIM's top plate) on net upper, the b side on lower."""
    library = gdstk.Library()
    top = library.new_cell(name)
    devices = {}

    def place(cell, x, y):
        if cell.name not in devices:
            devices[cell.name] = cell
            library.add(cell)
        top.add(gdstk.Reference(devices[cell.name], (x, y)))

    # unit array
    rows = {0: UPPER_EDGE + pitch + dummy_side / 2, 1: UPPER_EDGE + dummy_side / 2,
            2: LOWER_EDGE - dummy_side / 2, 3: LOWER_EDGE - pitch - dummy_side / 2}
    centre_x = [j * pitch + dummy_side / 2 for j in range(len(BITS))]
    right = centre_x[-1] + dummy_side / 2 + 0.6
    half = dummy_side / 2
    for row, cy in rows.items():
        for j, bit in enumerate(BITS):
            cx = centre_x[j]
            active = bit is not None and row in (1, 2)
            side = unit_side[bit] if active else dummy_side
            cell = draw.device("cmim", w=f"{side}u", l=f"{side}u")
            place(cell, cx - side / 2, cy - side / 2)
            if active:
                plate = side - 2 * plate_inset(cell)
                draw.via_fill(top, 5, 6, cx - plate / 2, cy - plate / 2, cx + plate / 2, cy + plate / 2)
                continue

            # Dummies sit on VSS through a Metal5 ring, each top plate tied to the ring by its own
            # TopMetal2 patch, and the tank strips pass over none but the two next to the fixed MIM.
            # Tied to N and P under the strips instead, they put 68 fF rather than 32 fF from N to
            # VSS in bank_lo.
            outward = {0: 1, 1: -1, 2: 1, 3: -1}[row]
            edge = cy + outward * half
            tie = edge + outward * TIE
            rect(top, draw.METAL5, cx - 1, edge, cx + 1, tie + outward * 0.6)
            if row in (1, 2) and j == 0:
                # the strips to the fixed MIM pass over this one, so its tie stays on TopMetal1
                draw.via_stack(top, cx, tie, 4, 5)
                rect(top, draw.TOPMETAL1, cx - 1, edge - outward * 1.0, cx + 1, tie + outward * 0.82)
            else:
                via = cy if row in (0, 3) else edge - outward * 1.45
                draw.via_stack(top, cx, tie, 4, 6)
                draw.via_stack(top, cx, via, 5, 6)
                rect(top, draw.TOPMETAL2, cx - 1, via, cx + 1, tie + outward * 1.0)
            if row in (0, 3) and j < len(BITS) - 1:
                rect(top, draw.METAL5, cx + half, cy - 2, centre_x[j + 1] - half, cy + 2)
            if row < 3 and j in (0, len(BITS) - 1):
                rect(top, draw.METAL5, cx - 2, rows[row + 1] + half, cx + 2, cy - half)

    # ring down to the channel VSS rail at column 8
    draw.via_stack(top, centre_x[-1], TAP_Y + 0.5, 0, 4)

    # Fixed MIM left of the array, above the lower strip's height, so that net lower runs straight
    # from its pad along the ring's bottom side into the lower strip. The bottom side reaches down
    # to the array's bottom row for more cuts and width. The bottom plate leaves on all four sides
    # through a Metal5 and TopMetal1 ring.
    fx = -ARRAY_GAP - RING - fixed_side
    fy = BAR_B[1] + SPACE
    fixed = draw.device("cmim", w=f"{fixed_side}u", l=f"{fixed_side}u")
    place(fixed, fx, fy)
    x_in0, y_in0 = fx - RING_INNER, fy - RING_INNER
    x_in1, y_in1 = fx + fixed_side + RING_INNER, fy + fixed_side + RING_INNER
    x_out0, y_out0 = fx - RING, rows[3] - half + 1.3
    x_out1, y_out1 = fx + fixed_side + RING, fy + fixed_side + RING

    # The bottom side is cut across in pieces under 30 um high on every layer that needs slits
    # beyond that, TopMetal2 SPACE apart, TopMetal1 1.64 um and Metal5 0.6 um.
    bands = [(y_out0, fy - SPACE)]
    if fy - SPACE - y_out0 > SLIT_FREE:
        strip_bottom = rows[2] - half - 1.0
        bands = [(y_out0, strip_bottom - SPACE), (strip_bottom, fy - SPACE)]
    cuts = [(below[1] + above[0]) / 2 for below, above in zip(bands, bands[1:])]
    metal5 = list(zip([y_out0] + [c + 0.3 for c in cuts], [c - 0.3 for c in cuts] + [y_out1]))
    bottom = list(zip([y_out0] + [c + 0.82 for c in cuts], [c - 0.82 for c in cuts] + [y_in0]))
    for y0, y1 in metal5:
        rect(top, draw.METAL5, x_out0, y0, x_out1, y1)
        for x0, x1 in ((x_out0, x_in0), (x_in1, x_out1)):
            draw.via_fill(top, 4, 5, x0, y0, x1, y1)
    for x0, x1 in ((x_out0, x_in0), (x_in1, x_out1)):
        rect(top, draw.TOPMETAL1, x0, y_out0, x1, y_out1)
    for y0, y1 in bottom + [(y_in1, y_out1)]:
        rect(top, draw.TOPMETAL1, x_in0, y0, x_in1, y1)
        draw.via_fill(top, 4, 5, x_in0, y0, x_in1, y1)

    # Metal5 alone spreads the bottom plate's current at 0.103 ohm/sq, so in bank_lo Metal4 to
    # Metal2 lie under it on full via arrays. Each is cut in fingers under 30 um wide, because
    # those layers need slits beyond that width and no slit may lie under a MIM.
    if straps:
        x0, x1 = fx - 0.6, fx + fixed_side + 0.6
        count = int((x1 - x0 + 0.6) / (SLIT_FREE + 0.6)) + 1
        width = (x1 - x0 - (count - 1) * 0.6) / count
        for i in range(count):
            left = x0 + i * (width + 0.6)
            for metal in (draw.METAL2, draw.METAL3, draw.METAL4):
                rect(top, metal, left, y_out0, left + width, fy + fixed_side + 0.6)
            draw.via_fill(top, 1, 4, left, y_out0, left + width, fy + fixed_side + 0.6)

    # Net upper on TopMetal2 covers the top plate in horizontal fingers under 30 um wide (TopMetal2
    # that wide needs slits, and slits are not allowed over a MIM), joined by a spine at its pad on
    # the left edge and by the upper strip on the right. Net lower covers the ring's bottom side from
    # its pad, below the upper pad, into the lower strip.
    x_end = centre_x[-2] + half + 1
    inset = plate_inset(fixed)
    count = int((y_out1 - fy + SPACE) / (SLIT_FREE + SPACE)) + 1
    finger = (y_out1 - fy - (count - 1) * SPACE) / count
    for i in range(count):
        y0 = fy + i * (finger + SPACE)
        rect(top, draw.TOPMETAL2, x_out0, y0, x_out1, y0 + finger)

        # The upper strip meets this finger at a corner, 1 um to the right of its end, and a
        # shallow overlap there leaves a diagonal neck under TopMetal2's 2 um width.
        overlap = rows[1] + half + 1.0 - y0
        if i and 0 < overlap < 1.74:
            raise ValueError(f"a {overlap:.2f} um overlap of a top-plate finger and the upper strip; change the fixed MIM's side")
        plate = (fx + inset, max(y0, fy + inset), fx + fixed_side - inset, min(y0 + finger, fy + fixed_side - inset))
        if plate[3] - plate[1] >= 2.0:
            draw.via_fill(top, 5, 6, *plate)
    rect(top, draw.TOPMETAL2, x_out0, fy, x_out0 + SPINE, y_out1)
    rect(top, draw.TOPMETAL2, x_out1 - 1, BAR_A[0], x_end, rows[1] + half + 1.0)
    rect(top, draw.TOPMETAL2, x_out1 - 1, rows[2] - half - 1.0, x_end, BAR_B[1])
    for y0, y1 in bands:
        rect(top, draw.TOPMETAL2, x_out0, y0, x_out1, y1)
        draw.via_fill(top, 5, 6, x_out0, y0, x_out1, y1)

    # switches in the channel, centred under their units
    x_rppd = right + 3.5
    x_vss = x_rppd - 2.0
    gates, starts, lefts = {}, {}, {}
    for bit in (2, 1, 0):
        columns_of_bit = [j for j, b in enumerate(BITS) if b == bit]
        xc = sum(centre_x[j] for j in columns_of_bit) / len(columns_of_bit)
        w, fingers = switch[bit]
        width = 0.51 * fingers + 0.3
        x0 = xc - width / 2
        place(draw.device("nmos", model="sg13_lv_nmos", w=f"{w}u", l="0.13u", ng=str(fingers)), x0, 0)
        place(draw.device("ptap1", w=f"{width:.2f}u", l="1u"), x0, TAP_Y)
        x_gate, x_a, x_b = switch_wiring(top, x0, fingers, TRIM[bit])
        gates[bit] = x_gate
        lefts[bit] = x0
        starts[f"a{bit}"], starts[f"b{bit}"] = x_a, x_b

        # bottom plates of a bit joined in one Metal5 sheet that reaches down to its switch bar
        edge = unit_side[bit] / 2 + 0.6
        left, right_edge = centre_x[columns_of_bit[0]] - edge, centre_x[columns_of_bit[-1]] + edge
        rect(top, draw.METAL5, left, BAR_A[0], right_edge, UPPER_EDGE + unit_side[bit])
        rect(top, draw.METAL5, left, LOWER_EDGE - unit_side[bit], right_edge, BAR_B[1])
        for net in (f"a{bit}", f"b{bit}"):
            x = starts[net]
            stub_end = BAR_A[1] if net[0] == "a" else BAR_B[0]
            rect(top, draw.METAL2, x - 0.15, min(TRACK[net], stub_end), x + 0.15, max(TRACK[net], stub_end))
            draw.via_stack(top, x, TRACK[net], 1, 2)

    rect(top, draw.METAL1, min(lefts.values()), TAP_Y, x_vss + 0.3, TAP_Y + 1.0)

    # rppd column right of the array: switch nodes and gates at the bottom heads, inverters above
    y_rppd = rows[3] - dummy_side / 2 + 1.0
    order = ["a0", "b0", "a1", "b1", "a2", "b2", "g2", "g1", "g0"]
    rppd = draw.device("rppd", w=f"{RPPD_W}u", l=f"{RPPD_L}u", b="0")
    column = {}
    for j, net in enumerate(order):
        x = x_rppd + 2 * j
        column[net] = x + 0.25
        place(rppd, x, y_rppd)
        draw.via_stack(top, x + 0.25, y_rppd - 0.28, 0, 3)
        if net[0] == "g":
            continue
        rect(top, draw.METAL3, starts[net], TRACK[net] - 0.15, x + 0.25, TRACK[net] + 0.15)
        draw.via_stack(top, x + 0.25, TRACK[net], 2, 3)
        rect(top, draw.METAL4, x + 0.1, y_rppd - 0.28, x + 0.4, TRACK[net])

    # each switch gate to its own rppd, whose far head is the trim pin
    for bit in (0, 1, 2):
        x = column[f"g{bit}"]
        rect(top, draw.METAL4, gates[bit], TRIM[bit] - 0.15, x + 0.15, TRIM[bit] + 0.15)
        rect(top, draw.METAL4, x - 0.15, y_rppd - 0.28, x + 0.15, TRIM[bit] + 0.15)

    head = y_rppd + RPPD_L
    nmos = draw.device("nmos", model="sg13_lv_nmos", w=f"{NMOS_W}u", l="0.13u", ng="1")
    pmos = draw.device("pmos", model="sg13_lv_pmos", w=f"{PMOS_W}u", l="0.13u", ng="1")
    for bit in (0, 1, 2):
        x_pair = x_rppd + 4 * bit
        rect(top, draw.METAL1, x_pair + 0.02, head + 0.13, x_pair + 2.48, head + 0.43)
        xn = x_pair + 0.59
        place(nmos, xn, head + 3.2)
        place(pmos, xn, head + 4.8)
        rect(top, draw.GATPOLY, xn + 0.34, head + 3.88, xn + 0.47, head + 4.62)
        rect(top, draw.GATPOLY, xn - 0.67, head + 4.1, xn + 0.47, head + 4.4)
        rect(top, draw.CONT, xn - 0.6, head + 4.17, xn - 0.44, head + 4.33)
        rect(top, draw.METAL1, xn + 0.07, head + 2.4, xn + 0.23, head + 3.2)
        rect(top, draw.METAL1, xn + 0.07, head + 5.8, xn + 0.23, head + 6.6)
        rect(top, draw.METAL1, xn + 0.58, head + 3.2, xn + 0.74, head + 5.8)
        draw.via_stack(top, xn + 0.66, head + 4.25, 0, 1)
        draw.via_stack(top, xn + 0.66, head + 0.28, 0, 1)
        rect(top, draw.METAL2, xn + 0.51, head + 0.28, xn + 0.81, head + 4.25)

        # trim pin: inverter input and the gate rppd's far head, joined above the wells
        x_trim = xn - 0.52
        x_gate_head = column[f"g{bit}"]
        y_pin = head + 9.0 + 0.8 * (2 - bit)
        draw.via_stack(top, x_trim, head + 4.25, 0, 3)
        rect(top, draw.METAL4, x_trim - 0.15, head + 4.25, x_trim + 0.15, y_pin)
        draw.via_stack(top, x_trim, y_pin, 2, 3)
        rect(top, draw.METAL3, x_trim, y_pin - 0.15, x_gate_head + 0.15, y_pin + 0.15)
        draw.via_stack(top, x_gate_head, head + 0.28, 0, 2)
        rect(top, draw.METAL3, x_gate_head - 0.15, head + 0.28, x_gate_head + 0.15, y_pin + 0.15)
        draw.label(top, draw.METAL3, f"T{bit}", (x_trim + x_gate_head) / 2, y_pin)

    # supplies: substrate tap under VSS, NWell over the PMOS and its tap on VDD
    width = 2 * len(order) + 0.5
    place(draw.device("ptap1", w=f"{width}u", l="1u"), x_rppd - 0.5, head + 1.4)
    place(draw.device("ntap1", w=f"{width}u", l="1u"), x_rppd - 0.5, head + 6.6)
    rect(top, draw.METAL1, x_vss - 0.3, head + 1.4, x_rppd + width - 0.5, head + 2.4)
    rect(top, draw.METAL1, x_rppd - 0.5, head + 6.6, x_rppd + width - 0.5, head + 7.6)
    rect(top, draw.NWELL, x_rppd - 1.0, head + 4.35, x_rppd + width, head + 8.0)
    rect(top, draw.METAL2, x_vss - 0.15, TAP_Y + 0.5, x_vss + 0.15, head + 1.9)
    draw.via_stack(top, x_vss, TAP_Y + 0.5, 0, 1)
    draw.via_stack(top, x_vss, head + 1.9, 0, 1)

    # ports
    draw.label(top, draw.TOPMETAL2, upper, x_out0 + SPINE / 2, (fy + y_out1) / 2)
    draw.label(top, draw.TOPMETAL2, lower, x_out0 + SPINE / 2, sum(bands[-1]) / 2)
    draw.label(top, draw.METAL1, "VSS", x_rppd + 6, head + 1.9)
    draw.label(top, draw.METAL1, "VDD", x_rppd + 6, head + 7.1)
    return library


if __name__ == "__main__":
    bank = draw_bank("lna_bank_lo", "N", "P", FIXED_SIDE, UNIT_SIDE, SWITCH, DUMMY_SIDE, PITCH, True)
    draw.save(bank, "lna_bank_lo")
