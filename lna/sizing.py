"""Sizing of M1 and the dual-band input network of the gain stage."""

import itertools
import re
import sys

import numpy as np
from scipy.optimize import fsolve

from lna import gmid, kit, rf
from lna.equations import RS, T_ROOM, evaluate, noise_parameters, optimum_resistance, stage_solve
from lna.equations import tank  # lna.resize takes the L3 tank from here

F1, F2 = 2.4e9, 5.2e9
W1, W2 = 2 * np.pi * F1, 2 * np.pi * F2
WAV = (W1 + W2) / 2
T_HOT = 358.0
IREF = 100e-6
MIM_DENSITY = 1.5e-3
MIM_FRINGE = 40e-12
FOLLOWER_DB = -7.0
TANK_OHMS = {F1: 130.0, F2: 220.0}
CT_MIN = 0.34e-12
CC1 = 4e-12
RBIAS = 30e3
JUNCTION_PER_M = 0.5e-9  # drain and source junctions at M, about 0.5 fF per um of width
SHEET_RPPD = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
MIM_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
BUILD = kit.ROOT / "build" / "sizing"
CELL = kit.ROOT / "cells" / "lna_stage.spice"
BENCHES = kit.ROOT / "benches"


# Passives

def mim_side(c):
    """Side of a square cap_cmim of capacitance c, fringe included."""
    a, b = MIM_DENSITY, 4 * MIM_FRINGE
    return (-b + np.sqrt(b * b + 4 * a * c)) / (2 * a)


# Dual-band resonance, equations (36) to (44) of Sattar and Zulkifli, "A 2.4/5.2-GHz Concurrent
# Dual-Band CMOS Low Noise Amplifier", IEEE Access, 2017, section III.B

def paper_tank(lt, ct):
    """L3 and C3 that put both roots of (36) at 2.4 and 5.2 GHz, for ideal parts."""
    s = W1**2 + W2**2
    p = W1**2 * W2**2
    c3 = ct / (s * lt * ct - p * (lt * ct) ** 2 - 1)
    l3 = 1 / (p * lt * ct * c3)
    return l3, c3


def exact_tank(reactance_rest):
    """L3 and C3 whose ideal tank cancels the rest of the input reactance at both bands.

    The tank susceptance 1/(w L3) - w C3 is linear in 1/L3 and C3."""
    susceptance = [-1 / x for x in reactance_rest]
    matrix = np.array([[1 / W1, -W1], [1 / W2, -W2]])
    inverse_l3, c3 = np.linalg.solve(matrix, susceptance)
    return 1 / inverse_l3, c3


# M1 from the gm/ID table

def device(table, density, width):
    """Small-signal values of a device of this width at this current density."""
    order = np.argsort(table["id"])
    values = {name: np.interp(density, table["id"][order], table[name][order]) * width
              for name in ("gm", "gds", "sid", "cgg", "cgd", "cgs")}
    values["vgs"] = np.interp(density, table["id"][order], table["vgs"][order])
    values["cgb"] = max(values["cgg"] - values["cgs"] - values["cgd"], 0.0)
    return values


# Stage, on the model's equations

def resonate(design):
    """Exact L3 and C3 for this Lg, with every loss, so that Im(Zin) is zero at both bands."""
    def rest(omega, d):
        z_probe = stage_solve(d, omega, 0.0, [[1, 0, 0]])[0, 0]
        return (1 / (1j * omega * d["cc1"]) + rf.inductor(d["lg"], omega) + z_probe).imag

    l3, c3 = exact_tank([rest(W1, design), rest(W2, design)])
    if not (l3 > 0 and c3 > 0):
        return None

    def residual(x):
        d = dict(design, l3=x[0] * 1e-9, c3=x[1] * 1e-12)
        return [evaluate(d, w)["zin"].imag for w in (W1, W2)]

    solution, _, flag, _ = fsolve(residual, [l3 * 1e9, c3 * 1e12], full_output=True)
    if flag != 1 or min(solution) <= 0:
        return None
    return dict(design, l3=solution[0] * 1e-9, c3=solution[1] * 1e-12)


def loop_capacitance(design):
    """Capacitance that Lt resonates with, Ct and the doubled Cgd in series with Cc1."""
    return 1 / (1 / (design["ct"] + 2 * design["m1"]["cgd"]) + 1 / design["cc1"])


def build(tables, replica_fingers, cascode_fingers, ratio, cex, f_series, ls_scale, finger_width, copy=1.0):
    """A candidate: M1 and M2 of ratio times their replicas' fingers, M1 at the replica's current density.

    copy is the simulated stage current over ratio times IREF, which the replica's VDS sets."""
    width = ratio * replica_fingers * finger_width
    current = copy * ratio * IREF
    m1 = device(tables["m1"], current / width, width)
    cascode_width = ratio * cascode_fingers * finger_width
    m2 = device(tables["m2"], current / cascode_width, cascode_width)
    ct = m1["cgs"] + cex
    design = {
        "replica_fingers": replica_fingers, "cascode_fingers": cascode_fingers, "ratio": ratio,
        "width": width, "current": current,
        "m1": m1, "cex": cex, "ct": ct, "cc1": CC1, "rbias": RBIAS,
        "gm2": m2["gm"] + m2["gds"], "sid2": m2["sid"],
        "cm": m2["cgs"] + JUNCTION_PER_M * (width + cascode_width),
        "ls": ls_scale * RS * ct / m1["gm"],
    }
    design["lg"] = 1 / ((2 * np.pi * f_series) ** 2 * loop_capacitance(design)) - design["ls"]
    design["f_series"] = f_series
    return design


def vary(design, mim, cgs):
    """The same netlist with MIM scaled by mim and the gate-source capacitance by cgs."""
    m1 = dict(design["m1"], cgs=design["m1"]["cgs"] * cgs)
    return dict(design, m1=m1, ct=m1["cgs"] + design["cex"] * mim, cc1=design["cc1"] * mim, c3=design["c3"] * mim)


def load(design, f):
    """Tank stand-in at D in parallel with the stage's own simulated output conductance."""
    return 1 / (1 / TANK_OHMS[f] + design.get("drain_conductance", {}).get(f, 0.0))


def figures(design):
    rows = {}
    for f, w in ((F1, W1), (F2, W2)):
        room = evaluate(design, w, T_ROOM)
        hot = evaluate(design, w, T_HOT)
        rows[f] = {
            "nf_db": 10 * np.log10(room["factor"]), "nf_hot_db": 10 * np.log10(hot["factor"]),
            "s11_db": room["s11_db"],
            "s11_low_db": evaluate(vary(design, 0.9, 1.2), w)["s11_db"],
            "s11_high_db": evaluate(vary(design, 1.1, 1.2), w)["s11_db"],
            "s21_db": rf.db20(2 * room["transconductance"] * load(design, f)) + FOLLOWER_DB,
            "transconductance": room["transconductance"], "shares": room["shares"], "zin": room["zin"],
        }
    return rows


def merit(rows):
    """Gain of the worse band less noise at 358 K, steeply so above 4.2 dB."""
    nf_hot = max(r["nf_hot_db"] for r in rows)
    return min(min(r["s21_db"] for r in rows), 16.5) - 0.5 * nf_hot - 4 * max(nf_hot - 4.2, 0)


def search(tables, finger_width, copy, cascode_fingers, drain_conductance):
    """Joint sweep of M1 width, current, Cex, Lg and Ls, ranked on the worse band."""
    best = None
    grid = itertools.product((2, 3, 4, 5, 6, 8), range(30, 46, 3), np.arange(0.0, 0.42e-12, 0.03e-12),
                             np.arange(2.9e9, 4.31e9, 0.2e9), (0.6, 0.7, 0.8, 0.9, 1.0, 1.1))
    for fingers, ratio, cex, f_series, ls_scale in grid:
        design = build(tables, fingers, cascode_fingers, ratio, cex, f_series, ls_scale, finger_width, copy)
        design["drain_conductance"] = drain_conductance
        if design["ct"] < CT_MIN or design["lg"] <= 0 or design["current"] > 4.5e-3:
            continue
        design = resonate(design)
        if design is None:
            continue
        rows = figures(design).values()
        s11_spread = max(max(r["s11_low_db"], r["s11_high_db"]) for r in rows)
        if max(r["s11_db"] for r in rows) > -12 or s11_spread > -10:
            continue

        score = merit(rows) - design["current"] / 1e-3
        if best is None or score > best[0]:
            best = (score, design)
    return best[1]


# Netlist, benches and simulated values

def cell_values():
    """Parameters and device geometry of the stage netlist, by instance name."""
    text = CELL.read_text()
    values = {"params": {}}
    for line in text.splitlines():
        if line.startswith(".param"):
            values["params"].update(dict(re.findall(r"(\w+)=([^\s]+)", line)))
        elif line.lower().startswith("x"):
            name = line.split()[0].lower()
            values[name] = dict(re.findall(r"(\w+)=([^\s]+)", line))
    return values


def metres(value):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def mim(geometry, corner):
    w, l = metres(geometry["w"]), metres(geometry["l"])
    density = MIM_DENSITY * MIM_SCALE[kit.corners()[corner].get("cap", "typ")]
    return density * w * l + MIM_FRINGE * 2 * (w + l)


def rppd(geometry, corner):
    w, l = metres(geometry["w"]), metres(geometry["l"])
    sheet = SHEET_RPPD[kit.corners()[corner].get("res", "typ")]
    return sheet * l / (w + 0.006e-6) + 2 * 35e-6 / w


def bench_inductors():
    line = next(l for l in (BENCHES / "stage_ac.sp").read_text().splitlines() if l.startswith(".param lg="))
    return {name: metres(value) for name, value in re.findall(r"(\w+)=([^\s]+)", line)}


def run_bench(name, corner):
    """Figures that a stage bench prints as name = number, at one corner."""
    return kit.figures(kit.run(kit.compose(BENCHES / f"{name}.sp", corner), BUILD, f"{name}_{corner}"))


def cascode_length():
    return metres(cell_values()["params"]["lc"])


def netlist_design(tables, finger_width, corner):
    """The stage as written, with the current, gm and VGS that stage_op simulates."""
    cell = cell_values()
    params = {key: metres(value) for key, value in cell["params"].items() if key in ("nrep", "ratio", "ncas")}
    operating = run_bench("stage_op", corner)
    copy = operating["stage_current_ma"] * 1e-3 / (params["ratio"] * IREF)
    inductors = bench_inductors()
    design = build(tables, int(params["nrep"]), int(params["ncas"]), int(params["ratio"]), mim(cell["xcex"], corner),
                   F1, 1.0, finger_width, copy)
    design["m1"]["gm"] = operating["m1_gm_ms"] * 1e-3
    design.update(cc1=mim(cell["xcc1"], corner), c3=mim(cell["xc3"], corner), rbias=rppd(cell["xrbias"], corner),
                  lg=inductors["lg"], l3=inductors["l3"], ls=inductors["ls"])
    design["f_series"] = 1 / (2 * np.pi * np.sqrt((design["lg"] + design["ls"]) * loop_capacitance(design)))
    design["drain_conductance"] = {F1: operating["drain_conductance_2g4_us"] * 1e-6,
                                   F2: operating["drain_conductance_5g2_us"] * 1e-6}
    return design, operating


def describe(design):
    m1 = design["m1"]
    lt = design["lg"] + design["ls"]
    l3, c3 = paper_tank(lt, loop_capacitance(design))
    return [
        f"M1 {design['ratio']} x {design['replica_fingers']} fingers, W {design['width'] * 1e6:.0f} um, "
        f"M2 {design['ratio']} x {design['cascode_fingers']} fingers, "
        f"stage current {design['current'] * 1e3:.2f} mA, VGS {m1['vgs']:.3f} V",
        f"gm {m1['gm'] * 1e3:.1f} mS, Cgs {m1['cgs'] * 1e15:.0f} fF, Cgd {m1['cgd'] * 1e15:.0f} fF, "
        f"Cex {design['cex'] * 1e15:.0f} fF, Ct {design['ct'] * 1e15:.0f} fF, "
        f"fT_eff {m1['gm'] / (2 * np.pi * design['ct']) / 1e9:.1f} GHz",
        f"Lg {design['lg'] * 1e9:.3f} nH, Ls {design['ls'] * 1e9:.3f} nH, L3 {design['l3'] * 1e9:.3f} nH, "
        f"C3 {design['c3'] * 1e15:.0f} fF, Cc1 {design['cc1'] * 1e12:.2f} pF, Rbias {design['rbias'] / 1e3:.1f} kohm",
        f"square MIM sides at typical density, Cex {mim_side(design['cex']) * 1e6:.2f} um, "
        f"C3 {mim_side(design['c3']) * 1e6:.2f} um, Cc1 {mim_side(design['cc1']) * 1e6:.2f} um",
        f"Lt resonates with Ct + 2 Cgd in series with Cc1 at {design['f_series'] / 1e9:.2f} GHz, "
        f"and (42) to (44) with ideal parts give L3 {l3 * 1e9:.3f} nH, C3 {c3 * 1e15:.0f} fF",
        f"least-noise source resistance {optimum_resistance(design, WAV):.0f} ohm at the mean band frequency, "
        f"{optimum_resistance(design, W1):.0f} ohm at 2.4 GHz, {optimum_resistance(design, W2):.0f} ohm at 5.2 GHz",
    ] + [
        f"noise parameters at RFIN, {f / 1e9:.1f} GHz: NFmin {nf_min:.2f} dB, Rn {rn:.1f} ohm, "
        f"Gamma_opt {abs(gamma):.2f} at {np.degrees(np.angle(gamma)):.0f} degrees"
        for f, w in ((F1, W1), (F2, W2)) for nf_min, rn, gamma in [noise_parameters(design, w)]
    ]


def table_lines(rows):
    lines = ["band     NF 300K  NF 358K  S21 est  Gm_eff    S11    S11 -10%  S11 +10%  Zin"]
    for f, row in rows.items():
        lines.append(f"{f / 1e9:.1f} GHz  {row['nf_db']:5.2f}    {row['nf_hot_db']:5.2f}    {row['s21_db']:5.1f}    "
                     f"{row['transconductance'] * 1e3:5.1f} mS  {row['s11_db']:6.1f}  {row['s11_low_db']:6.1f}    "
                     f"{row['s11_high_db']:6.1f}    {row['zin'].real:.1f}{row['zin'].imag:+.1f}j")
    lines.append("noise shares of F - 1 at 300 K")
    for f, row in rows.items():
        lines.append(f"{f / 1e9:.1f} GHz  " + "  ".join(f"{name} {value:.3f}" for name, value in row["shares"].items()))
    return lines


def main(argv):
    corner = argv[0] if argv else "tt"
    tables = {"m1": gmid.load(corner), "m2": gmid.load(corner, cascode_length())}
    finger_width = gmid.bench_parameters()["wf"]
    written, operating = netlist_design(tables, finger_width, corner)
    copy = written["current"] / (written["ratio"] * IREF)
    best = search(tables, finger_width, copy, written["cascode_fingers"], written["drain_conductance"])

    lines = [f"Corner {corner}. S11 -10% and +10% are the corner's MIM at 0.9 and 1.1 with 1.2 times Cgs. S21 is estimated "
             f"with {TANK_OHMS[F1]:.0f} and {TANK_OHMS[F2]:.0f} ohm tanks, the simulated conductance at D, "
             f"and {FOLLOWER_DB:.0f} dB of follower.", ""]
    lines += ["Optimum of the model's sweep. The stage as written was chosen on the whole amplifier with the package",
              "and 20 % more Cgs at ss_hot and ss_cold (python3 -m lna.resize), because this model reads the",
              "transistors' noise optimum and S11 at 5.2 GHz differently from the amplifier."]
    lines += describe(best) + table_lines(figures(best)) + [""]
    lines += ["Netlist as written, model"] + describe(written) + table_lines(figures(written)) + [""]

    checked = run_bench("stage_ac", corner)
    lines.append("Netlist as written, ngspice (stage_op and stage_ac)")
    lines.append(f"stage current {operating['stage_current_ma']:.2f} mA, M1 VDS {operating['m1_vds_v']:.3f} V, "
                 f"MB1 VDS {operating['mb1_vds_v']:.3f} V, ISTG {operating['istg_v']:.3f} V, "
                 f"MB2 VDS {operating['mb2_vds_v']:.3f} V against VDSAT {operating['mb2_vdsat_v']:.3f} V")
    lines.append(f"capacitance at D {operating['drain_cap_2g4_ff']:.0f} fF at 2.4 GHz, "
                 f"{operating['drain_cap_5g2_ff']:.0f} fF at 5.2 GHz, conductance "
                 f"{operating['drain_conductance_2g4_us']:.0f} and {operating['drain_conductance_5g2_us']:.0f} uS")
    for band in ("2g4", "5g2"):
        lines.append(f"{band[0]}.{band[2]} GHz  NF {checked[f'nf_{band}_db']:.2f} dB  S11 {checked[f's11_{band}_db']:.1f} dB  "
                     f"2 V(D)/Vsrc {checked[f's21_stage_{band}_db']:.1f} dB")
    text = "\n".join(lines) + "\n"
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ("report.txt" if corner == "tt" else f"report_{corner}.txt")).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
