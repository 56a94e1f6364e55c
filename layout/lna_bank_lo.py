"""lna_bank_lo: fixed MIM and a 3-bit switched MIM array in a dummy ring, with rppd bias and one inverter a bit,
and the gain step's shunt (rppd and PMOS across the tank, its gate behind its own rppd) in the switch channel."""

import gdstk

import draw
from draw import rect

# Sizes, equal to cells/lna_bank_lo.spice
FIXED_SIDE = 42.7
UNIT_SIDE = {0: 19.7, 1: 19.6, 2: 19.6}
SWITCH = {0: (60, 10), 1: (120, 20), 2: (240, 40)}
RPPD_W, RPPD_L = 0.5, 96
PMOS_W, NMOS_W = 1, 0.5
# gain-step shunt: rppd (w, l) from N to sh, PMOS (w, ng) from sh to P, and the RF current that its
# wiring is sized for in low gain
SHUNT = ((24, 0.6), (270, 54), 5e-3)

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
# TopMetal2 beside a line wider than 5 um over a parallel run of more than WIDE_RUN keeps WIDE_SPACE
# (the kit's recommended rule TM2.bR). The bands and fingers across the fixed MIM's ring are all
# wider than that, so their gaps take WIDE_SPACE where the ring is more than WIDE_RUN across.
WIDE_RUN, WIDE_SPACE = 50.0, 5.0
# A top-plate finger meets the upper strip's corner with at least NECK of overlap, or none: a
# shallow overlap leaves a diagonal neck under TopMetal2's 2 um width.
NECK = 1.74
SPINE = 4.0
ARRAY_GAP = 1.6
SLIT_FREE = 28.0


def tm2_space(run):
    """TopMetal2 space between two lines, one of them wider than 5 um, side by side over run."""
    return WIDE_SPACE if run > WIDE_RUN else SPACE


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


# Gain-step shunt in the channel left of bit 2, between the strips: the PMOS at P, the rppd above
# it, then N. It is drawn in a frame with P's strip below and N's above; where P is the upper strip
# (bank_hi) the frame is mirrored about y = SHUNT_MIRROR / 2, which maps the strips' edges, and the
# Metal5 sheets of the bits' bottom plates that end there, onto each other.
SHUNT_MIRROR = 6.3
# PMOS Activ bottom in the frame; its gate bar beyond it stays inside the channel in both banks
SHUNT_ACTIV = -2.5
# Metal5 keeps 0.6 um (Mn.f) from the bottom-plate sheets, which end at the strips' edges
SHUNT_M5 = (0.0, 6.3)
SHUNT_M5_P_TOP = 2.1
SHUNT_N_BOTTOM = SHUNT_M5_P_TOP + 0.24
# TopMetal1 pads, P below and N above, and the TopMetal2 tabs that reach down to them from the strips
SHUNT_TM1_P_TOP, SHUNT_TM1_N_BOTTOM = 2.5, 4.16
SHUNT_TM2_P_TOP, SHUNT_TM2_N_BOTTOM = 1.95, 3.95
# N's Metal1 to Metal4 reach past the Metal5 limit, over the N side's own bottom plates
SHUNT_N_TOP = 8.0
# ntap Activ to the PMOS's Activ, so that the tap's nBuLay keeps 0.5 um from P+ Activ (NBL.f)
SHUNT_TAP_GAP = 0.8
# the shunt's gate line runs along the channel on Metal1, under the switches and above their taps
GATE_LINE_Y = -0.8


def gain_shunt(top, place, flip, x_left, x_metal5, x_right, tm1_span, rsh, psh, current):
    """The gain-step shunt between the strips. Returns the x of its gate line's riser and the ntap's
    VDD via.

    x_left is where TopMetal1 may start (clear of the dummies' ties), x_metal5 where Metal5 may, and
    x_right the last x before bit 2's switch. tm1_span holds TopMetal1's limits in the frame, from
    the unit top plates. rsh is the rppd's (w, l) and psh the PMOS's (w, ng), as in the schematic;
    current is the RF current in low gain that the wiring is sized for."""
    def Y(y):
        return SHUNT_MIRROR - y if flip else y

    def box(layer, x0, y0, x1, y1):
        rect(top, layer, x0, Y(y0), x1, Y(y1))

    def cuts(level, x0, y0, x1, y1, inset=None):
        return draw.via_array(top, level, x0, Y(y0), x1, Y(y1), inset=inset)

    def put(cell, x, y):
        place(cell, x, Y(y), flip)

    w_r, l_r = rsh
    w_p, ng = psh
    finger = w_p / ng
    width = 0.51 * ng + 0.3
    y_a = SHUNT_ACTIV
    # the rppd's EXTBlock keeps 0.31 um from the PMOS's pSD (EXTB.c), which is 0.3 um beyond Activ
    y_r = y_a + finger + 0.3 + 0.31 + 0.61 + 0.03

    # ntaps at the PMOS's ends (one is within LU.a's 20 um of a PMOS under 18 um), in one NWell
    x_tap = x_left
    x_p = x_tap + 1 + SHUNT_TAP_GAP
    taps = [x_tap] + ([x_p + width + SHUNT_TAP_GAP] if width > 18 else [])
    tap = draw.device("ntap1", w="1u", l=f"{finger:g}u")
    for x in taps:
        put(tap, x, y_a)
    box(draw.NWELL, x_tap - 0.24, y_a - 0.31, max(taps[-1] + 1.24, x_p + width + 0.31), y_a + finger + 0.31)
    put(draw.device("pmos", model="sg13_lv_pmos", w=f"{w_p:g}u", l="0.13u", ng=str(ng)), x_p, y_a)
    # the rppd centred on the PMOS, but clear of the VDD riser's column, where Metal2 stays out
    x_r = max(x_p + width / 2 - w_r / 2, x_tap + 1.0)
    put(draw.device("rppd", w=f"{w_r:g}u", l=f"{l_r:g}u", b="0"), x_r, y_r)

    # Strips: P's (even) take Via1 on the half next to P and sh's (odd) on the half next to the
    # rppd, so that the two nets' Metal2 never run side by side, and no strip carries more than
    # half its two fingers' current. sh's strips also run on in Metal1 into a bar along the rppd's
    # near head where a strip may carry both fingers' current whole (0.36 mA on Metal1 under
    # 0.36 um, process specification 2.15): in bank_lo, and not in bank_hi.
    extend = 2 * current / ng <= 0.36e-3
    rows = int((finger / 2 - 0.29) / 0.48 + 1e-9) + 1
    reach = 0.27 + 0.48 * (rows - 1) + 0.095
    bar = (y_a + finger + 0.2, y_r - 0.13)
    for i in range(ng + 1):
        cx = x_p + 0.15 + 0.51 * i
        if i % 2 == 0:
            box(draw.METAL1, cx - 0.105, y_a, cx + 0.105, y_a + finger / 2)
            centres = [y_a + 0.27 + 0.48 * j for j in range(rows)]
        else:
            box(draw.METAL1, cx - 0.105, y_a + finger / 2, cx + 0.105, y_a + finger)
            if extend:
                box(draw.METAL1, cx - 0.08, y_a + finger, cx + 0.08, bar[0])
            centres = [y_a + finger - 0.27 - 0.48 * j for j in range(rows)]
        for cy in centres:
            box(draw.VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    x_bar0, x_bar1 = min(x_p, x_r), max(x_p + width, x_r + w_r)
    box(draw.METAL1, x_bar0, bar[0], x_bar1, bar[1])
    cuts(0, x_bar0, bar[0], x_bar1, bar[1], inset=0.05)

    # N: the rppd's far head widened into Metal1 under rows of Via1
    head = y_r + l_r + 0.13
    box(draw.METAL1, x_r + 0.02, head, x_r + w_r - 0.02, SHUNT_N_TOP)
    cuts(0, x_r + 0.02, head, x_r + w_r - 0.02, SHUNT_N_TOP, inset=0.05)

    # Plates from Metal2 up across the free channel, with Metal2 clear of the VDD riser at the left.
    # P's Metal3 and Metal4 pass over sh's Metal2 to P's Metal5 pad, and N's come down over it.
    x_m2 = x_tap + 1.0
    x_m5 = max(x_m2, x_metal5)
    p_bottom = y_a - 0.4
    p_m2_top = y_a + reach + 0.05
    box(draw.METAL2, x_m2, p_bottom, x_right, p_m2_top)
    box(draw.METAL2, x_m2, p_m2_top + 0.24, x_right, bar[1])
    box(draw.METAL2, x_m2, head, x_right, SHUNT_N_TOP)
    for metal in (draw.METAL3, draw.METAL4):
        box(metal, x_m2, p_bottom, x_right, SHUNT_M5_P_TOP)
        box(metal, x_m2, SHUNT_N_BOTTOM, x_right, SHUNT_N_TOP)
    box(draw.METAL5, x_m5, SHUNT_M5[0], x_right, SHUNT_M5_P_TOP)
    box(draw.METAL5, x_m5, SHUNT_N_BOTTOM, x_right, SHUNT_M5[1])
    cuts(1, x_m2, p_bottom, x_right, p_m2_top)
    cuts(1, x_m2, head, x_right, SHUNT_N_TOP)
    cuts(2, x_m2, p_bottom, x_right, SHUNT_M5_P_TOP)
    cuts(2, x_m2, SHUNT_N_BOTTOM, x_right, SHUNT_N_TOP)
    cuts(3, x_m5, SHUNT_M5[0], x_right, SHUNT_M5_P_TOP)
    cuts(3, x_m5, SHUNT_N_BOTTOM, x_right, SHUNT_M5[1])

    # TopMetal1 pads, and TopMetal2 tabs from the strips over them. TopVia1 sits 0.1 um inside
    # Metal5 and 0.42 um inside TopMetal1; TopVia2 0.5 um inside both, with 0.02 um to spare.
    tm1_low, tm1_high = tm1_span
    box(draw.TOPMETAL1, x_left, tm1_low, x_right, SHUNT_TM1_P_TOP)
    box(draw.TOPMETAL1, x_left, SHUNT_TM1_N_BOTTOM, x_right, tm1_high)
    box(draw.TOPMETAL2, x_left, -1.0, x_right, SHUNT_TM2_P_TOP)
    box(draw.TOPMETAL2, x_left, SHUNT_TM2_N_BOTTOM, x_right, 7.3)
    x_tv1 = max(x_m5 + 0.1, x_left + 0.42)
    cuts(4, x_tv1, max(SHUNT_M5[0] + 0.1, tm1_low + 0.42), x_right - 0.42,
         min(SHUNT_M5_P_TOP - 0.1, SHUNT_TM1_P_TOP - 0.42), inset=0)
    cuts(4, x_tv1, max(SHUNT_N_BOTTOM + 0.1, SHUNT_TM1_N_BOTTOM + 0.42), x_right - 0.42,
         min(SHUNT_M5[1] - 0.1, tm1_high - 0.42), inset=0)
    cuts(5, x_left, tm1_low, x_right, SHUNT_TM2_P_TOP, inset=0.52)
    cuts(5, x_left, max(SHUNT_TM1_N_BOTTOM, SHUNT_TM2_N_BOTTOM), x_right, tm1_high, inset=0.52)

    # gate: the fingers joined by a poly bar beyond the channel on P's side, a contact on each
    # finger and a Metal1 bar that turns at the right into the gate line's riser
    box(draw.GATPOLY, x_p + 0.24, y_a - 0.48, x_p + width - 0.24, y_a - 0.18)
    for i in range(ng):
        cx = x_p + 0.405 + 0.51 * i
        box(draw.CONT, cx - 0.08, y_a - 0.41, cx + 0.08, y_a - 0.25)
    x_riser = x_right - 0.25
    box(draw.METAL1, x_p + 0.24, y_a - 0.46, x_riser + 0.15, y_a - 0.20)
    rect(top, draw.METAL1, x_riser - 0.15, Y(y_a - 0.33), x_riser + 0.15, GATE_LINE_Y)

    # the ntap's VDD via at its end nearer the top of the block
    x_vdd = x_tap + 0.5
    y_vdd = Y(y_a + 0.35) if flip else Y(y_a + finger - 0.35)
    draw.via_stack(top, x_vdd, y_vdd, 0, 1)
    return x_riser, (x_vdd, y_vdd)


def draw_bank(name, upper, lower, fixed_side, unit_side, switch, dummy_side, pitch, straps, shunt):
    """The bank with the a-side units (and the fixed MIM's top plate) on net upper, the b side on lower.

    shunt gives the gain step's rppd (w, l), its PMOS (w, ng), which sits at P, and the RF current in
    low gain that the shunt's wiring is sized for."""
    library = gdstk.Library()
    top = library.new_cell(name)
    devices = {}

    def place(cell, x, y, flip=False):
        if cell.name not in devices:
            devices[cell.name] = cell
            library.add(cell)
        top.add(gdstk.Reference(devices[cell.name], (x, y), x_reflection=flip))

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
    # beyond that, TopMetal2 gap apart, TopMetal1 1.64 um and Metal5 0.6 um. Net lower's TopMetal2
    # ends gap below the top-plate fingers of net upper, which start at the MIM's edge.
    gap = tm2_space(x_out1 - x_out0)
    bands = [(y_out0, fy - gap)]
    if fy - gap - y_out0 > SLIT_FREE:
        strip_bottom = rows[2] - half - 1.0
        bands = [(y_out0, strip_bottom - gap), (strip_bottom, fy - gap)]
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
    count = int((y_out1 - fy + gap) / (SLIT_FREE + gap)) + 1
    finger = (y_out1 - fy - (count - 1) * gap) / count
    starts = [fy + i * (finger + gap) for i in range(count)]

    # The upper strip meets each finger above the first at a corner, 1 um to the right of its end;
    # a finger that would overlap the strip by less than NECK there starts lower, at NECK.
    strip_top = rows[1] + half + 1.0
    for i in range(1, count):
        if 0 < strip_top - starts[i] < NECK:
            starts[i] = strip_top - NECK
    ends = [y0 - gap for y0 in starts[1:]] + [y_out1]
    for y0, y1 in zip(starts, ends):
        if not 2.0 <= y1 - y0 <= SLIT_FREE:
            raise ValueError(f"a top-plate finger {y1 - y0:.2f} um high; change the fixed MIM's side")
        rect(top, draw.TOPMETAL2, x_out0, y0, x_out1, y1)
        plate = (fx + inset, max(y0, fy + inset), fx + fixed_side - inset, min(y1, fy + fixed_side - inset))
        if plate[3] - plate[1] >= 2.0:
            draw.via_fill(top, 5, 6, *plate)
    rect(top, draw.TOPMETAL2, x_out0, fy, x_out0 + SPINE, y_out1)
    rect(top, draw.TOPMETAL2, x_out1 - 1, BAR_A[0], x_end, strip_top)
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

    # Gain-step shunt in the channel between column 0's dummy ties and bit 2's switch. TopMetal1
    # keeps 1.64 um from the ties' pads and from the unit top plates, Metal5 0.24 um from the
    # dummies' link down column 0.
    dummy = draw.device("cmim", w=f"{dummy_side}u", l=f"{dummy_side}u")
    inset = plate_inset(dummy)
    tm1 = (LOWER_EDGE - inset + 1.64, UPPER_EDGE + inset - 1.64)
    flip = upper == "P"
    if flip:
        tm1 = (SHUNT_MIRROR - tm1[1], SHUNT_MIRROR - tm1[0])
    x_riser, vdd_via = gain_shunt(top, place, flip, centre_x[0] + 1 + 1.64, centre_x[0] + 2 + 0.24, lefts[2] - 0.5,
                                  tm1, *shunt)

    # rppd column right of the array: switch nodes and gates at the bottom heads, inverters above
    y_rppd = rows[3] - dummy_side / 2 + 1.0
    order = ["a0", "b0", "a1", "b1", "a2", "b2", "g2", "g1", "g0", "gs"]
    rppd = draw.device("rppd", w=f"{RPPD_W}u", l=f"{RPPD_L}u", b="0")
    column = {}
    for j, net in enumerate(order):
        x = x_rppd + 2 * j
        column[net] = x + 0.25
        place(rppd, x, y_rppd)
        if net == "gs":
            continue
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

    # The shunt's gate line: Metal1 along the channel from the shunt's riser to a riser beside the
    # last rppd, whose near head it reaches at the bottom; the far head is the GAIN pin.
    x_gs = column["gs"]
    rect(top, draw.METAL1, x_riser - 0.15, GATE_LINE_Y - 0.15, x_gs + 0.9, GATE_LINE_Y + 0.15)
    rect(top, draw.METAL1, x_gs + 0.6, y_rppd - 0.43, x_gs + 0.9, GATE_LINE_Y + 0.15)
    rect(top, draw.METAL1, x_gs - 0.23, y_rppd - 0.43, x_gs + 0.9, y_rppd - 0.13)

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

    # GAIN pin: the gain rppd's far head up on Metal3 to the height of T0
    y_gain = head + 9.0 + 0.8 * 2
    draw.via_stack(top, x_gs, head + 0.28, 0, 2)
    rect(top, draw.METAL3, x_gs - 0.15, head + 0.28, x_gs + 0.15, y_gain + 0.15)
    draw.label(top, draw.METAL3, "GAIN", x_gs, y_gain)

    # supplies: substrate tap under VSS, NWell over the PMOS and its tap on VDD
    width = 2 * len(order) + 0.5
    place(draw.device("ptap1", w=f"{width}u", l="1u"), x_rppd - 0.5, head + 1.4)
    place(draw.device("ntap1", w=f"{width}u", l="1u"), x_rppd - 0.5, head + 6.6)
    rect(top, draw.METAL1, x_vss - 0.3, head + 1.4, x_rppd + width - 0.5, head + 2.4)
    rect(top, draw.METAL1, x_rppd - 0.5, head + 6.6, x_rppd + width - 0.5, head + 7.6)
    rect(top, draw.NWELL, x_rppd - 1.0, head + 4.35, x_rppd + width, head + 8.0)
    rect(top, draw.METAL2, x_vss - 0.15, TAP_Y + 0.5, x_vss + 0.15, head + 1.9)
    x_vdd, y_vdd = vdd_via
    rect(top, draw.METAL2, x_vdd - 0.15, y_vdd, x_vdd + 0.15, head + 7.25)
    rect(top, draw.METAL2, x_vdd - 0.15, head + 6.95, x_rppd + 0.2, head + 7.25)
    draw.via_stack(top, x_rppd, head + 7.1, 0, 1)
    draw.via_stack(top, x_vss, TAP_Y + 0.5, 0, 1)
    draw.via_stack(top, x_vss, head + 1.9, 0, 1)

    # ports
    draw.label(top, draw.TOPMETAL2, upper, x_out0 + SPINE / 2, (fy + y_out1) / 2)
    draw.label(top, draw.TOPMETAL2, lower, x_out0 + SPINE / 2, sum(bands[-1]) / 2)
    draw.label(top, draw.METAL1, "VSS", x_rppd + 6, head + 1.9)
    draw.label(top, draw.METAL1, "VDD", x_rppd + 6, head + 7.1)
    return library


if __name__ == "__main__":
    bank = draw_bank("lna_bank_lo", "N", "P", FIXED_SIDE, UNIT_SIDE, SWITCH, DUMMY_SIDE, PITCH, True, SHUNT)
    draw.save(bank, "lna_bank_lo")
