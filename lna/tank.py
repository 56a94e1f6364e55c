"""Tank report of both bands against trim code, from the model's block runs and equations."""

import argparse
import re

import numpy as np
from scipy.optimize import fsolve

from lna import equations, kit, model
from lna.amplifier import Model
from lna.law import read_law

ROOT = kit.ROOT
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "bank"
EXTRACTED = ROOT / "build" / "extracted"

CENTRE = equations.CENTRE
CODES = equations.CODES
MID_CODE = equations.MID_CODE

# MIM density and perimeter term of the kit's cap_cmim
MIM_AREA = 1.5e-15 / 1e-12
MIM_EDGE = 40e-18 / 1e-6


# bench runs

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


def run_tank_bench(code_lo, code_hi, corner, output):
    """The tank bench with its drain capacitance at 2.4 GHz from the model's load at D."""
    c_drain = equations.between(output["frequency"], output["y_load"], CENTRE["lo"]).imag / (2 * np.pi * CENTRE["lo"])
    params = {"code_lo": code_lo, "code_hi": code_hi, "l1": output["l1"], "l2": output["l2"], "cdrain": c_drain,
              "cwirex": output["c_wire_x"], "cwired": output["c_wire_d"]}
    deck = bench_deck("tank_ac.sp", corner, params)
    return kit.figures(kit.run(deck, BUILD / corner, f"tank_{code_lo}_{code_hi}"))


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


def centre_fixed_mim(built):
    """Change of each fixed MIM that puts the model's S21 peaks at code 4 on band centre."""

    def error(extra):
        shifted = dict(built.parameters)
        for band, delta in zip(("lo", "hi"), extra):
            shifted[f"{band}_c"] = built.parameters[f"{band}_c"] + delta * 1e-12
        found = Model(shifted).peaks(MID_CODE, MID_CODE)
        return [found[0] / CENTRE["lo"] - 1, found[1] / CENTRE["hi"] - 1]

    extra = fsolve(error, [0.0, 0.0], xtol=1e-6) * 1e-12
    sides = {}
    for band, delta in zip(("lo", "hi"), extra):
        side = fixed_mim_side(band)
        sides[band] = mim_side(mim_capacitance(side) + delta)
    return extra, sides


# report

def bank_summary(parameters, band):
    """C0 and Cu of a bank's series element at its own band centre, from a straight line through all
    codes, and its Q at code 4 seen from N with P held, as the tank holds it."""
    centre = CENTRE[band]
    c, g, c_n, g_n = (equations.between(parameters["frequency"], parameters[f"{band}_{name}"], centre) for name in ("c", "g", "cn", "gn"))
    cu, c0 = np.polyfit(CODES, c, 1)
    return c0, cu, 2 * np.pi * centre * (c + c_n)[MID_CODE] / (g + g_n)[MID_CODE]


def main():
    parser = argparse.ArgumentParser(description="tank report of both bands")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", action="store_true", help="also run the tank bench at codes 0, 4 and 7")
    parser.add_argument("--fit", action="store_true", help="also fit the law here, beside the committed one in lna/tank_law.json")
    parser.add_argument("--extracted", action="store_true", help="blocks as drawn, from build/extracted")
    args = parser.parse_args()
    built = model.at_corner(args.corner, extracted=args.extracted, folder=BUILD / args.corner / "model")
    parameters, output = built.parameters, built.output()

    load = [equations.between(output["frequency"], output["y_load"], CENTRE[band]) for band in ("lo", "hi")]
    print(f"corner {args.corner}, stage and buffer at D "
          + " and ".join(f"{y.imag / (2 * np.pi * CENTRE[band]) * 1e15:.0f} fF" for y, band in zip(load, ("lo", "hi")))
          + ", " + " and ".join(f"{y.real * 1e6:.0f} uS" for y in load)
          + f" at 2.4 and 5.2 GHz, L1 {output['l1'] * 1e9:.2f} nH, L2 {output['l2'] * 1e9:.2f} nH, package and decap at VDD")
    for band in ("lo", "hi"):
        c0, cu, q = bank_summary(parameters, band)
        print(f"bank_{band}  C0 {c0 * 1e15:7.1f} fF  Cu {cu * 1e15:6.2f} fF  Q at code 4 {q:5.0f}")
    for band in ("lo", "hi"):
        shunts = [equations.between(parameters["frequency"], parameters[f"{band}_c{side}"], CENTRE[band]) for side in "pn"]
        print(f"bank_{band} shunt to ground at P {shunts[0][0] * 1e15:.1f} to {shunts[0][7] * 1e15:.1f} fF,"
              f" at N {shunts[1][0] * 1e15:.1f} to {shunts[1][7] * 1e15:.1f} fF")

    print("\neach bank against its code, the other at code 4: tank peaks at D and S21 peaks")
    print("code   f_2g4 GHz  step %  |Z| ohm  S21 GHz   f_5g2 GHz  step %  |Z| ohm  S21 GHz")
    previous = None
    for code in CODES:
        f_lo, z_lo = equations.peaks(output, code, MID_CODE)["lo"]
        f_hi, z_hi = equations.peaks(output, MID_CODE, code)["hi"]
        s21_lo, s21_hi = built.peaks(code, MID_CODE)[0], built.peaks(MID_CODE, code)[1]
        steps = ["", ""]
        if previous is not None:
            steps = [f"{(1 - f_lo / previous[0]) * 100:6.2f}", f"{(1 - f_hi / previous[1]) * 100:6.2f}"]
        print(f"   {code}    {f_lo / 1e9:7.4f}  {steps[0]:>6}  {z_lo:7.1f}  {s21_lo / 1e9:7.4f}"
              f"    {f_hi / 1e9:7.4f}  {steps[1]:>6}  {z_hi:7.1f}  {s21_hi / 1e9:7.4f}")
        previous = (f_lo, f_hi)

    print("\nboth banks at one code")
    print("code   f_2g4 GHz  |Z| ohm   f_5g2 GHz  |Z| ohm")
    for code in (0, MID_CODE, 7):
        found = equations.peaks(output, code, code)
        (f_lo, z_lo), (f_hi, z_hi) = found["lo"], found["hi"]
        print(f"   {code}    {f_lo / 1e9:7.4f}  {z_lo:7.1f}    {f_hi / 1e9:7.4f}  {z_hi:7.1f}")

    f_low = [equations.peaks(output, MID_CODE, code)["lo"][0] for code in CODES]
    shift = np.polyfit(CODES, np.array(f_low) / f_low[MID_CODE] - 1, 1)[0]
    print(f"\n2.4 GHz peak per code of bank_hi {shift * 100:+.3f} %")

    extra, sides = centre_fixed_mim(built)
    for band, delta in zip(("lo", "hi"), extra):
        print(f"S21 peak of code 4 on centre needs {delta * 1e15:+.1f} fF on the fixed MIM of bank_{band},"
              f" side {fixed_mim_side(band) * 1e6:.2f} um -> {sides[band] * 1e6:.2f} um")

    if args.fit:
        print("\nlaw fitted here, and the committed one in lna/tank_law.json")
        for source, law in (("here", built.law()), ("committed", read_law())):
            for band, entry in law.items():
                print(f"{source:9s} {band}  L {entry['l'] * 1e9:.3f} nH  C0 {entry['c0'] * 1e15:7.1f} fF  "
                      f"Cu {entry['cu'] * 1e15:6.2f} fF  C_other {entry['c_other'] * 1e15:5.2f} fF")

    if args.bench:
        print("\ntank bench, both banks at one code")
        for code in (0, MID_CODE, 7):
            found = run_tank_bench(code, code, args.corner, output)
            print(f"   {code}    {found['f_2g4_hz'] / 1e9:7.4f}  {found['z_2g4_ohm']:7.1f}"
                  f"    {found['f_5g2_hz'] / 1e9:7.4f}  {found['z_5g2_ohm']:7.1f}")


if __name__ == "__main__":
    main()
