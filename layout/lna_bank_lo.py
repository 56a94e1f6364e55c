"""lna_bank_lo: fixed MIM and a 3-bit switched MIM array in a dummy ring, with rppd bias and one inverter a bit."""

import gdstk

import draw
from draw import rect

# Sizes, equal to cells/lna_bank_lo.spice
FIXED_SIDE = 44.25
UNIT_SIDE = {0: 19.7, 1: 19.6, 2: 19.6}
SWITCH = {0: (60, 10), 1: (120, 20), 2: (240, 40)}
RPPD_W, RPPD_L = 0.5, 96
PMOS_W, NMOS_W = 1, 0.5

# Array: nine columns by four rows, the middle two rows active, split by the switch channel.
# STRIP is the TopMetal2 height about an active row's centre, and each strip also runs out to
# the outer edge of its row.
DUMMY_SIDE = 19.6
PITCH = 22.0
STRIP = 15.0
BITS = [None, 2, 2, 2, 2, 1, 1, 0, None]

# Channel heights, from the switch Activ bottom at y = 0
FINGER = 6.0
UPPER_EDGE = FINGER + 4.0
LOWER_EDGE = -3.3
BAR_A = (FINGER + 0.9, FINGER + 1.5)
BAR_B = (-1.2, -0.6)
GATE_Y = FINGER + 0.33
TAP_Y = -2.4
TRACK = {"a2": 0.05, "b2": 0.75, "a1": 1.45, "b1": 2.15, "a0": 2.85, "b0": 3.55}
TRIM = {2: 4.2, 1: 4.9, 0: 5.6}

# Dummy ties and fixed MIM ties sit this far outside the MIM edge, so their TopMetal1
# pads keep 1.64 um from the top plates, whose inset in the PCell varies with the side.
TIE = 2.8


def switch_wiring(top, x0, fingers, trim_y):
    """Odd strips to the upper bar (a), even strips to the lower bar (b), fingers joined by a poly bar."""
    width = 0.51 * fingers + 0.3

    # Metal2 only over the strip end next to its own bar, so that a and b fingers never run
    # side by side. Full-length fingers raised the coupling across the off switch of bit 2
    # from 44 to 92 fF in the extraction.
    for i in range(fingers + 1):
        cx = x0 + 0.15 + 0.51 * i
        y0 = FINGER - 1.5 if i % 2 else 0
        rect(top, draw.METAL1, cx - 0.105, y0, cx + 0.105, y0 + 1.5)
        for j in range(3):
            cy = y0 + 0.27 + 0.48 * j
            rect(top, draw.VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        if i % 2:
            rect(top, draw.METAL2, cx - 0.13, y0 + 0.05, cx + 0.13, BAR_A[1])
        else:
            rect(top, draw.METAL2, cx - 0.13, BAR_B[0], cx + 0.13, 1.45)

    rect(top, draw.GATPOLY, x0 + 0.24, FINGER + 0.18, x0 + width - 0.24, FINGER + 0.48)
    for i in range(fingers):
        cx = x0 + 0.405 + 0.51 * i
        rect(top, draw.CONT, cx - 0.08, FINGER + 0.25, cx + 0.08, FINGER + 0.41)
    x_gate, x_a, x_b = x0 + width + 0.6, x0 + width + 1.4, x0 + width + 2.2
    rect(top, draw.METAL1, x0 + 0.24, FINGER + 0.20, x_gate, FINGER + 0.46)
    draw.via_stack(top, x_gate, GATE_Y, 0, 3)
    rect(top, draw.METAL4, x_gate - 0.15, trim_y - 0.15, x_gate + 0.15, GATE_Y)

    rect(top, draw.METAL2, x0, BAR_A[0], x_a + 0.15, BAR_A[1])
    rect(top, draw.METAL2, x0, BAR_B[0], x_b + 0.15, BAR_B[1])
    columns = int((width - 0.4) / 0.48) + 1
    for y in (sum(BAR_A) / 2, sum(BAR_B) / 2):
        draw.via_stack(top, x0 + width / 2, y, 1, 4, columns=columns)
    return x_gate, x_a, x_b


def draw_bank(name, upper, lower, fixed_side, unit_side, switch, dummy_side, pitch, strip):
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
            place(draw.device("cmim", w=f"{side}u", l=f"{side}u"), cx - side / 2, cy - side / 2)
            if active:
                vias = 3 if side > 12 else 2
                draw.via_stack(top, cx, cy, 5, 6, columns=vias, rows=vias)
                continue

            # Dummies sit on VSS through a Metal5 ring, each top plate tied to the ring by its own
            # TopMetal2 patch, so the tank strips never run over them. Tied to N and P under the
            # strips instead, they put 68 fF rather than 32 fF from N to VSS in bank_lo.
            outward = {0: 1, 1: -1, 2: 1, 3: -1}[row]
            edge = cy + outward * half
            tie = edge + outward * TIE
            via = cy if row in (0, 3) else edge - outward * 1.45
            rect(top, draw.METAL5, cx - 1, edge, cx + 1, tie + outward * 0.6)
            draw.via_stack(top, cx, tie, 4, 6)
            draw.via_stack(top, cx, via, 5, 6)
            rect(top, draw.TOPMETAL2, cx - 1, via, cx + 1, tie + outward * 1.0)
            if row in (0, 3) and j < len(BITS) - 1:
                rect(top, draw.METAL5, cx + half, cy - 2, centre_x[j + 1] - half, cy + 2)
            if row < 3 and j in (0, len(BITS) - 1):
                rect(top, draw.METAL5, cx - 2, rows[row + 1] + half, cx + 2, cy - half)

    # ring down to the channel VSS rail at column 8
    draw.via_stack(top, centre_x[-1], TAP_Y + 0.5, 0, 4)

    # upper and lower TopMetal2 over the active rows, each reaching the fixed MIM along the
    # outer edge of its row, clear of the column 0 dummy's tie
    x0, x1 = centre_x[1] - half - 1, centre_x[-2] + half + 1
    upper_edge, lower_edge = rows[1] + half + 1.4, rows[2] - half - 1.4
    rect(top, draw.TOPMETAL2, x0, rows[1] - strip / 2, x1, upper_edge)
    rect(top, draw.TOPMETAL2, -4, upper_edge - 2.4, x0 + 1, upper_edge)
    rect(top, draw.TOPMETAL2, x0, lower_edge, x1, rows[2] + strip / 2)
    rect(top, draw.TOPMETAL2, -4, lower_edge, x0 + 1, lower_edge + 2.4)

    # fixed MIM left of the array, top plate on upper, bottom plate tied down to lower
    fx, fy = -4.1 - fixed_side, (UPPER_EDGE + LOWER_EDGE) / 2 - fixed_side / 2
    place(draw.device("cmim", w=f"{fixed_side}u", l=f"{fixed_side}u"), fx, fy)
    plate = (fx + 0.35, fy + 0.35, fx + fixed_side - 0.35, fy + fixed_side - 0.35)
    piece = (plate[0], max(fy + 2.0, plate[3] - 27), plate[2], plate[3])
    rect(top, draw.TOPMETAL2, piece[0], piece[1], 0, piece[3])
    columns = int((piece[2] - piece[0] - 2.0) / 1.98) + 1
    count = int((piece[3] - piece[1] - 2.0) / 1.98) + 1
    draw.via_stack(top, (piece[0] + piece[2]) / 2, (piece[1] + piece[3]) / 2, 5, 6, columns=columns, rows=count)
    rect(top, draw.TOPMETAL2, -4, piece[1], 0, upper_edge)

    tie = fy - TIE
    rect(top, draw.METAL5, fx - 0.6, tie - 0.6, fx + fixed_side + 0.6, fy)
    rect(top, draw.TOPMETAL1, fx + 0.5, tie - 1.0, fx + fixed_side - 0.5, tie + 1.0)
    for i in range(int((fixed_side - 2.0) / 2.5) + 1):
        draw.via_stack(top, fx + 1.5 + 2.5 * i, tie, 4, 6)
    rect(top, draw.TOPMETAL2, fx, tie - 1.0, 0, tie + 1.0)
    rect(top, draw.TOPMETAL2, -4, min(tie - 1.0, lower_edge), 0, max(tie + 1.0, lower_edge + 2.4))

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

        # bottom plates down to the switch bars
        left, right_edge = centre_x[columns_of_bit[0]] - 2, centre_x[columns_of_bit[-1]] + 2
        for bar, plate_edge in ((BAR_A, UPPER_EDGE), (BAR_B, LOWER_EDGE)):
            rect(top, draw.METAL5, min(left, x0), bar[0], max(right_edge, x0 + width), bar[1])
            for j in columns_of_bit:
                rect(top, draw.METAL5, centre_x[j] - 2, sum(bar) / 2, centre_x[j] + 2, plate_edge)
        for net in (f"a{bit}", f"b{bit}"):
            x = starts[net]
            stub_end = BAR_A[1] if net[0] == "a" else BAR_B[0]
            rect(top, draw.METAL2, x - 0.15, min(TRACK[net], stub_end), x + 0.15, max(TRACK[net], stub_end))
            draw.via_stack(top, x, TRACK[net], 1, 2)

    rect(top, draw.METAL1, min(lefts.values()), TAP_Y, x_vss + 0.3, TAP_Y + 1.0)

    # rppd column right of the array, switch nodes at the bottom heads, inverters above
    y_rppd = rows[3] - dummy_side / 2 + 1.0
    order = ["a0", "b0", "a1", "b1", "a2", "b2"]
    rppd = draw.device("rppd", w=f"{RPPD_W}u", l=f"{RPPD_L}u", b="0")
    for j, net in enumerate(order):
        x = x_rppd + 2 * j
        place(rppd, x, y_rppd)
        rect(top, draw.METAL3, starts[net], TRACK[net] - 0.15, x + 0.25, TRACK[net] + 0.15)
        draw.via_stack(top, x + 0.25, TRACK[net], 2, 3)
        rect(top, draw.METAL4, x + 0.1, y_rppd - 0.28, x + 0.4, TRACK[net])
        draw.via_stack(top, x + 0.25, y_rppd - 0.28, 0, 3)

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

        # trim line from the switch gate up to the inverter input
        x_trim = xn - 0.52
        rect(top, draw.METAL4, gates[bit], TRIM[bit] - 0.15, x_trim + 0.15, TRIM[bit] + 0.15)
        rect(top, draw.METAL4, x_trim - 0.15, TRIM[bit] - 0.15, x_trim + 0.15, head + 4.25)
        draw.via_stack(top, x_trim, head + 4.25, 0, 3)
        draw.label(top, draw.METAL4, f"T{bit}", x_trim, head - 10)

    # supplies: substrate tap under VSS, NWell over the PMOS and its tap on VDD
    width = 12.5
    place(draw.device("ptap1", w=f"{width}u", l="1u"), x_rppd - 0.5, head + 1.4)
    place(draw.device("ntap1", w=f"{width}u", l="1u"), x_rppd - 0.5, head + 6.6)
    rect(top, draw.METAL1, x_vss - 0.3, head + 1.4, x_rppd + width - 0.5, head + 2.4)
    rect(top, draw.METAL1, x_rppd - 0.5, head + 6.6, x_rppd + width - 0.5, head + 7.6)
    rect(top, draw.NWELL, x_rppd - 1.0, head + 4.35, x_rppd + width, head + 8.0)
    rect(top, draw.METAL2, x_vss - 0.15, TAP_Y + 0.5, x_vss + 0.15, head + 1.9)
    draw.via_stack(top, x_vss, TAP_Y + 0.5, 0, 1)
    draw.via_stack(top, x_vss, head + 1.9, 0, 1)

    # ports
    draw.label(top, draw.TOPMETAL2, upper, (piece[0] + piece[2]) / 2, (piece[1] + piece[3]) / 2)
    draw.label(top, draw.TOPMETAL2, lower, fx + fixed_side / 2, tie)
    draw.label(top, draw.METAL1, "VSS", x_rppd + 6, head + 1.9)
    draw.label(top, draw.METAL1, "VDD", x_rppd + 6, head + 7.1)
    return library


if __name__ == "__main__":
    bank = draw_bank("lna_bank_lo", "N", "P", FIXED_SIDE, UNIT_SIDE, SWITCH, DUMMY_SIDE, PITCH, STRIP)
    draw.save(bank, "lna_bank_lo")
