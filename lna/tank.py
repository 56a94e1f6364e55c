"""Output tank law of both bands against trim code."""

import argparse
import re

import numpy as np
from scipy.optimize import fsolve

from lna import kit, rf

ROOT = kit.ROOT
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "bank"

CENTRE = {"lo": 2.4e9, "hi": 5.2e9}
WINDOW = {"lo": (1.8e9, 3.4e9), "hi": (3.8e9, 6.8e9)}
CODES = np.arange(8)
MID_CODE = 4

# tank inductors and the wire estimates of the top level at X and D; the load of the stage and
# the buffer at D comes from benches/drain_load.sp at the corner
L1 = 0.85e-9
L2 = 1.1e-9
C_WIRE_X = 50e-15
C_WIRE_D = 30e-15

# MIM density and perimeter term of the kit's cap_cmim
MIM_AREA = 1.5e-15 / 1e-12
MIM_EDGE = 40e-18 / 1e-6

# Tank law at tt with every block as extracted, the stage and buffer load at D and the wire
# estimates, as 'python3 -m lna.tank --extracted --fit' prints it. C is the whole tank capacitance
# that resonates with the nominal inductor, so c0 and cu hold every node load, and c_other is what
# each code of the other bank adds away from its code 4. The trim uses only its ratios.
LAW = {
    "lo": {"l": 8.500e-10, "c0": 4.2404e-12, "cu": 2.7008e-13, "c_other": 1.8648e-14},
    "hi": {"l": 1.100e-09, "c0": 7.3200e-13, "cu": 3.5204e-14, "c_other": 4.6517e-15},
}


# bench runs

EXTRACTED = ROOT / "build" / "extracted"


def bench_deck(name, corner, params, extracted=False):
    """A plain deck from benches/ with the kit header, its includes made absolute and its .params set.

    With extracted, each block that signoff has extracted into build/extracted is included as drawn."""
    deck = kit.compose(BENCHES / name, corner)
    if extracted:
        for block in re.findall(r'\.include "[^"]*/cells/(lna_\w+)\.spice"', deck):
            drawn = EXTRACTED / f"{block}.spice"
            if not drawn.exists():
                raise FileNotFoundError(f"{drawn} is missing; run signoff extract signoff/lna.toml {block}")
            deck = deck.replace(f'{CELLS.resolve()}/{block}.spice"', f'{drawn.resolve()}"')
    for key, value in params.items():
        deck, count = re.subn(rf"(\.param.*\b{key})=\S+", rf"\g<1>={value}", deck)
        if not count:
            raise KeyError(f"{name} has no .param {key}")
    return deck


def measure_bank(band, corner="tt", extracted=False):
    """C (F) and G (S) of one bank at every code and both band centres, from its .ac bench."""
    rows = []
    for code in CODES:
        deck = bench_deck(f"bank_{band}_ac.sp", corner, {"code": code}, extracted)
        rows.append(kit.figures(kit.run(deck, BUILD / corner, f"bank_{band}_{code}")))
    table = {}
    for key in (key for key in rows[0] if key.endswith(("_ff", "_us"))):
        quantity, scale = key.rsplit("_", 1)
        table[quantity] = np.array([row[key] for row in rows]) * {"ff": 1e-15, "us": 1e-6}[scale]
    return table


def drain_load(corner="tt", extracted=False):
    """C (F) and G (S) at D of the stage and the buffer together, at both band centres."""
    deck = bench_deck("drain_load.sp", corner, {}, extracted)
    found = kit.figures(kit.run(deck, BUILD / corner, "drain_load"))
    return {"c": (found["c_2g4_ff"] * 1e-15, found["c_5g2_ff"] * 1e-15),
            "g": (found["g_2g4_us"] * 1e-6, found["g_5g2_us"] * 1e-6)}


def run_tank_bench(code_lo, code_hi, corner, load):
    c_drain = two_point(*load["c"], CENTRE["lo"])
    params = {"code_lo": code_lo, "code_hi": code_hi, "l1": L1, "l2": L2, "cdrain": c_drain,
              "cwirex": C_WIRE_X, "cwired": C_WIRE_D}
    deck = bench_deck("tank_ac.sp", corner, params)
    return kit.figures(kit.run(deck, BUILD / corner, f"tank_{code_lo}_{code_hi}"))


# bank admittance between the two measured frequencies

def two_point(values_2g4, values_5g2, f):
    """Fit a + b f^2 through the values at both band centres, which covers series and shunt loss."""
    f1, f2 = CENTRE["lo"], CENTRE["hi"]
    b = (values_5g2 - values_2g4) / (f2**2 - f1**2)
    return values_2g4 + b * (f**2 - f1**2)


class Banks:
    def __init__(self, lo, hi, extra_lo=0.0, extra_hi=0.0):
        self.lo, self.hi = lo, hi
        self.extra_lo, self.extra_hi = extra_lo, extra_hi

    def admittance(self, table, name, code, f):
        c = two_point(table[f"c{name}_2g4"][code], table[f"c{name}_5g2"][code], f)
        g = two_point(table[f"g{name}_2g4"][code], table[f"g{name}_5g2"][code], f)
        return g + 2j * np.pi * f * c

    def y_lo(self, code, f):
        return self.admittance(self.lo, "", code, f) + 2j * np.pi * f * self.extra_lo

    def y_hi(self, code, f):
        """Series element and the shunts at P and N of the floating bank."""
        series = self.admittance(self.hi, "_pn", code, f) + 2j * np.pi * f * self.extra_hi
        return series, self.admittance(self.hi, "_p", code, f), self.admittance(self.hi, "_n", code, f)


# coupled tank

def drain_impedance(banks, code_lo, code_hi, f, load):
    """Impedance at D of VDD -- (L1 || bank_lo) -- X -- (L2 || bank_hi) -- D, with the loads at X and D."""
    w = 2 * np.pi * f
    series, shunt_x, shunt_d = banks.y_hi(code_hi, f)
    y_bridge = series + 1 / rf.inductor(L2, w)
    y_xx = 1 / rf.inductor(L1, w) + banks.y_lo(code_lo, f) + 1j * w * C_WIRE_X + shunt_x + y_bridge
    y_load = two_point(*load["g"], f) + 1j * w * two_point(*load["c"], f)
    y_dd = y_load + 1j * w * C_WIRE_D + shunt_d + y_bridge
    return y_xx / (y_xx * y_dd - y_bridge**2)


def peak(f, z, window):
    """Peak of abs(z) inside window, refined by a parabola through the top three points."""
    inside = (f >= window[0]) & (f <= window[1])
    f, magnitude = f[inside], np.abs(z[inside])
    top = int(np.argmax(magnitude))
    if top in (0, len(f) - 1):
        raise ValueError(f"peak on the window edge at {f[top] / 1e9:.3f} GHz")
    y0, y1, y2 = magnitude[top - 1 : top + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = f[1] - f[0]
    return f[top] + shift * step, y1 - 0.25 * (y0 - y2) * shift


def peaks(banks, code_lo, code_hi, load):
    f = np.arange(1.5e9, 7.0e9, 1e6)
    z = drain_impedance(banks, code_lo, code_hi, f, load)
    return {band: peak(f, z, WINDOW[band]) for band in ("lo", "hi")}


# fixed MIM for code 4 on band centre

def mim_capacitance(side):
    return MIM_AREA * side**2 + MIM_EDGE * 4 * side


def mim_side(capacitance):
    """Square MIM side for a capacitance, on a 0.05 um grid."""
    side = (-4 * MIM_EDGE + np.sqrt((4 * MIM_EDGE) ** 2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)
    return round(side / 0.05e-6) * 0.05e-6


def fixed_mim_side(band):
    """Side of the square fixed MIM as drawn in the bank's netlist."""
    text = (CELLS / f"lna_bank_{band}.spice").read_text()
    match = re.search(r"^xcfix\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", text, re.M)
    width, length = float(match.group(1)), float(match.group(2))
    if width != length:
        raise ValueError(f"fixed MIM of lna_bank_{band} is not square")
    return width * 1e-6


def centre_fixed_mim(lo, hi, load):
    """Change of each fixed MIM that puts code 4 of both banks on band centre."""

    def error(extra):
        banks = Banks(lo, hi, extra[0] * 1e-12, extra[1] * 1e-12)
        found = peaks(banks, MID_CODE, MID_CODE, load)
        return [found["lo"][0] / CENTRE["lo"] - 1, found["hi"][0] / CENTRE["hi"] - 1]

    extra = fsolve(error, [0.0, 0.0], xtol=1e-6) * 1e-12
    sides = {}
    for band, delta in zip(("lo", "hi"), extra):
        side = fixed_mim_side(band)
        sides[band] = mim_side(mim_capacitance(side) + delta)
    return extra, sides


# tank law

def fit_law(banks, load):
    """Whole tank capacitance C = 1 / (w^2 L) against both codes, fitted as C0 + k Cu + j C_other."""
    law = {}
    for band, l in (("lo", L1), ("hi", L2)):
        rows, targets = [], []
        for own in CODES:
            for other in (0, MID_CODE, 7):
                code_lo, code_hi = (own, other) if band == "lo" else (other, own)
                f = peaks(banks, code_lo, code_hi, load)[band][0]
                rows.append([1.0, own, other - MID_CODE])
                targets.append(1 / ((2 * np.pi * f) ** 2 * l))
        c0, cu, c_other = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
        law[band] = {"l": l, "c0": c0, "cu": cu, "c_other": c_other}
    return law


def capacitance(band, code, other_code=MID_CODE, law=None):
    """Tank capacitance of one band at its code, with the other bank at other_code."""
    entry = (law or LAW)[band]
    return entry["c0"] + code * entry["cu"] + (other_code - MID_CODE) * entry["c_other"]


def frequency(band, code, other_code=MID_CODE, law=None):
    entry = (law or LAW)[band]
    return 1 / (2 * np.pi * np.sqrt(entry["l"] * capacitance(band, code, other_code, law)))


def capacitance_law(band, law=None):
    """C0 and Cu of one tank, in farad, with the other bank at code 4."""
    entry = (law or LAW)[band]
    return entry["c0"], entry["cu"]


def frequency_ratio(band, code_from, code_to, other_from=MID_CODE, other_to=MID_CODE, law=None):
    """f(code_to) / f(code_from) of one band, which holds at any corner to first order."""
    return np.sqrt(capacitance(band, code_from, other_from, law) / capacitance(band, code_to, other_to, law))


# report

def bank_summary(band, table):
    """C0 and Cu of a bank alone at its own band centre, from a straight line through all codes."""
    key = {"lo": ("c_2g4", "g_2g4"), "hi": ("c_pn_5g2", "g_pn_5g2")}[band]
    c, g = table[key[0]], table[key[1]]
    cu, c0 = np.polyfit(CODES, c, 1)
    return c0, cu, g


def main():
    parser = argparse.ArgumentParser(description="tank law of both bands")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", action="store_true", help="also run the tank bench at codes 0, 4 and 7")
    parser.add_argument("--fit", action="store_true", help="print the law for the LAW table")
    parser.add_argument("--extracted", action="store_true", help="blocks as drawn, from build/extracted")
    args = parser.parse_args()
    load = drain_load(args.corner, args.extracted)

    lo, hi = measure_bank("lo", args.corner, args.extracted), measure_bank("hi", args.corner, args.extracted)
    banks = Banks(lo, hi)

    print(f"corner {args.corner}, stage and buffer at D {load['c'][0] * 1e15:.0f} and {load['c'][1] * 1e15:.0f} fF, "
          f"{load['g'][0] * 1e6:.0f} and {load['g'][1] * 1e6:.0f} uS at 2.4 and 5.2 GHz, L1 {L1 * 1e9:.2f} nH, L2 {L2 * 1e9:.2f} nH")
    for band, table in (("lo", lo), ("hi", hi)):
        c0, cu, g = bank_summary(band, table)
        f = CENTRE[band]
        q = 2 * np.pi * f * (c0 + MID_CODE * cu) / g[MID_CODE]
        print(f"bank_{band}  C0 {c0 * 1e15:7.1f} fF  Cu {cu * 1e15:6.2f} fF  Q at code 4 {q:5.0f}")
    print(f"bank_hi shunt to ground at P {hi['c_p_5g2'][0] * 1e15:.1f} to {hi['c_p_5g2'][7] * 1e15:.1f} fF,"
          f" at N {hi['c_n_5g2'][0] * 1e15:.1f} to {hi['c_n_5g2'][7] * 1e15:.1f} fF")

    print("\neach bank against its code, the other at code 4")
    print("code   f_2g4 GHz  step %  |Z| ohm   f_5g2 GHz  step %  |Z| ohm")
    previous = None
    for code in CODES:
        f_lo, z_lo = peaks(banks, code, MID_CODE, load)["lo"]
        f_hi, z_hi = peaks(banks, MID_CODE, code, load)["hi"]
        steps = ["", ""]
        if previous is not None:
            steps = [f"{(1 - f_lo / previous[0]) * 100:6.2f}", f"{(1 - f_hi / previous[1]) * 100:6.2f}"]
        print(f"   {code}    {f_lo / 1e9:7.4f}  {steps[0]:>6}  {z_lo:7.1f}"
              f"    {f_hi / 1e9:7.4f}  {steps[1]:>6}  {z_hi:7.1f}")
        previous = (f_lo, f_hi)

    print("\nboth banks at one code")
    print("code   f_2g4 GHz  |Z| ohm   f_5g2 GHz  |Z| ohm")
    for code in (0, MID_CODE, 7):
        found = peaks(banks, code, code, load)
        (f_lo, z_lo), (f_hi, z_hi) = found["lo"], found["hi"]
        print(f"   {code}    {f_lo / 1e9:7.4f}  {z_lo:7.1f}    {f_hi / 1e9:7.4f}  {z_hi:7.1f}")

    f_low = [peaks(banks, MID_CODE, code, load)["lo"][0] for code in CODES]
    shift = np.polyfit(CODES, np.array(f_low) / f_low[MID_CODE] - 1, 1)[0]
    print(f"\n2.4 GHz peak per code of bank_hi {shift * 100:+.3f} %")

    extra, sides = centre_fixed_mim(lo, hi, load)
    for band, delta in zip(("lo", "hi"), extra):
        print(f"code 4 on centre needs {delta * 1e15:+.1f} fF on the fixed MIM of bank_{band},"
              f" side {fixed_mim_side(band) * 1e6:.2f} um -> {sides[band] * 1e6:.2f} um")

    if args.fit:
        law = fit_law(banks, load)
        for band, entry in law.items():
            print(f'"{band}": {{"l": {entry["l"]:.3e}, "c0": {entry["c0"]:.4e}, "cu": {entry["cu"]:.4e},'
                  f' "c_other": {entry["c_other"]:.4e}}},')

    if args.bench:
        print("\ntank bench, both banks at one code")
        for code in (0, MID_CODE, 7):
            found = run_tank_bench(code, code, args.corner, load)
            print(f"   {code}    {found['f_2g4_hz'] / 1e9:7.4f}  {found['z_2g4_ohm']:7.1f}"
                  f"    {found['f_5g2_hz'] / 1e9:7.4f}  {found['z_5g2_ohm']:7.1f}")


if __name__ == "__main__":
    main()
