"""Stage re-size on the whole amplifier: M1's ratio and Cex swept, the input network re-tuned on the simulated input."""

import argparse
import csv
import io
import itertools
import json
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from lna import bench, gmid, kit, rf, sizing

BUILD = kit.ROOT / "build" / "resize"
CELLS = kit.ROOT / "cells"
BANDS = bench.BANDS
STRESS_CGS = 0.2
WORST = ("ss_hot", "ss_cold")
TARGETS = {"s21_db": 12.0, "nf_db": 4.0, "s11_db": -8.5}

# the specification's limits, which each point of the sweep is judged on at every corner
LIMITS = {"s21_db": 9.0, "nf_db": 5.0, "s11_db": -7.0}
RECORDS = kit.ROOT / "doc" / "resize_sweep.csv"
RECORDS_GENERATOR = "python3 -m lna.resize --records (the stage re-size on the schematic with the package, every corner)"
SCALE = {"lg": 1e-9, "l3": 1e-9, "ls": 1e-9, "c3": 1e-12}


# variant netlists

def square_side(capacitance):
    """Side in um of a square cap_cmim, on a 0.05 um grid."""
    return round(sizing.mim_side(capacitance) * 1e6 / 0.05) * 0.05


def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"the pattern {pattern!r} matched {count} times")
    return text


def write_variant(folder, point, stress_cgs=0.0, extracted=None):
    """Copies of cells/ and benches/ with the point's stage, input network and an optional G-S stress capacitor.

    With extracted, a folder of extracted block netlists, those blocks are simulated as drawn and
    only the off-core inductors of the point apply."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(CELLS, folder / "cells")
    shutil.copytree(bench.BENCHES, folder / "benches")
    stage = folder / "cells" / "lna_stage.spice"
    text = stage.read_text()
    text = substitute(text, r"\.param nrep=\d+ ratio=\d+", f".param nrep={point.get('nrep', 3)} ratio={point['ratio']}")
    side = square_side(point["cex"])
    text = substitute(text, r"^xcex G S cap_cmim w=\S+ l=\S+", f"xcex G S cap_cmim w={side:.2f}u l={side:.2f}u")
    side = square_side(point["c3"])
    text = substitute(text, r"^xc3 (\w+ \w+) cap_cmim w=\S+ l=\S+", rf"xc3 \1 cap_cmim w={side:.2f}u l={side:.2f}u")
    if stress_cgs:
        text = substitute(text, r"^\.ends lna_stage", f"cstress G S {stress_cgs:.4g}\n.ends lna_stage")
    stage.write_text(text)
    top = folder / "cells" / "lna_dualband.spice"
    top.write_text(substitute(top.read_text(), r"^\+ lg=\S+ l3=\S+ ls=\S+",
                              f"+ lg={point['lg'] * 1e9:.4g}n l3={point['l3'] * 1e9:.4g}n ls={point['ls'] * 1e9:.4g}n"))
    netlist = folder / "leaf.spice"
    sources = [Path(extracted or folder / "cells") / f"{name}.spice" for name in bench.LEAF_CELLS]
    sources = [path if path.exists() else folder / "cells" / path.name for path in sources]
    netlist.write_text("".join(path.read_text() for path in sources))
    return netlist


def session(folder, point, corner, stress_cgs=0.0, extracted=None):
    folder = Path(folder)
    netlist = write_variant(folder, point, stress_cgs, extracted)
    (folder / "runs").mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder / "runs")
    (folder / "header.spice").write_text(f"* {corner}\n" + kit.header(corner))
    return bench.Session(folder / "runs", folder / "header.spice", netlist, stream=io.StringIO(), benches=folder / "benches")


# input network

def series_network(point, omega, mim=1.0):
    return (1 / (1j * omega * sizing.CC1 * mim) + rf.inductor(point["lg"], omega)
            + sizing.tank(point["l3"], point["c3"] * mim, omega))


def input_impedance(run, point):
    frequency, s11, *_ = run.sparameters(4, 4)
    return {band: 50 * (1 + s) / (1 - s) for band, s in ((b, bench.at(frequency, s11, f)) for b, f in BANDS.items())}


def retune(point, design, corner="tt", rounds=3, folder=None, free=("l3", "c3"), extracted=None):
    """L3 and C3 that match the simulated amplifier input in both bands, Lg and Ls held.

    The stage's part of Zin is taken from the simulation (Zin less the model's series network),
    so each round needs one amplifier run. Lg and Ls stay where the model's noise and gain
    search put them, because a larger Lg or Ls buys a better match with gain and noise."""
    point = dict(point)
    for round_ in range(rounds):
        run = session(Path(folder) / f"retune{round_}", point, corner, extracted=extracted)
        measured = input_impedance(run, point)
        rest = {}
        for band, f in BANDS.items():
            omega = 2 * np.pi * f
            probe = sizing.stage_solve(dict(design, ls=point["ls"]), omega, 0.0, [[1, 0, 0]])[0, 0]
            rest[band] = measured[band] - series_network(point, omega) - probe

        def worst(x):
            trial = dict(point, **{name: value * SCALE[name] for name, value in zip(free, x)})
            gammas = []
            for band, f in BANDS.items():
                omega = 2 * np.pi * f
                probe = sizing.stage_solve(dict(design, ls=trial["ls"]), omega, 0.0, [[1, 0, 0]])[0, 0]
                z = series_network(trial, omega) + probe + rest[band]
                gammas.append(abs((z - 50) / (z + 50)))
            return max(gammas) + 0.1 * sum(gammas)

        # Each value stays within a factor of two of where it starts. Unbounded, the search can run
        # off to an L3 of henries, where the tank is C3 alone and the ladder model no longer holds.
        start = [point[name] / SCALE[name] for name in free]
        bounds = [(value / 2, value * 2) for value in start]
        best = minimize(worst, start, method="Nelder-Mead", bounds=bounds, options={"xatol": 1e-4, "fatol": 1e-5, "maxiter": 2000})
        point.update({name: value * SCALE[name] for name, value in zip(free, best.x)})
    run = session(Path(folder) / "retuned", point, corner, extracted=extracted)
    measured = input_impedance(run, point)
    point["s11_tt_db"] = {band: float(rf.db20((z - 50) / (z + 50))) for band, z in measured.items()}
    return point


# judging a point

def judge(point, corner, folder, stress_cgs, extracted=None):
    run = session(folder, point, corner, stress_cgs, extracted)
    codes = run.trimmed().codes
    frequency, s11, s12, s21, s22 = run.sparameters(*codes)
    noise_folder = run.run("noise.sp", code_lo=codes[0], code_hi=codes[1])
    noise_frequency, input_noise = bench.read_columns(noise_folder / "noise.dat", 2)
    found = {"codes": list(codes)}
    for band, centre in BANDS.items():
        index = int(np.argmin(np.abs(noise_frequency - centre)))
        found[band] = {
            "s21_db": float(rf.db20(bench.at(frequency, s21, centre))),
            "s11_db": float(rf.db20(bench.at(frequency, s11, centre))),
            "nf_db": float(rf.noise_figure_db(input_noise[index] ** 2, 1.0)),
        }
    found["mu_min"] = float(np.min(rf.mu_factor(s11, s12, s21, s22)))
    op = kit.figures((run.run("amp_op.sp", code_lo=codes[0], code_hi=codes[1]) / "deck.log").read_text())
    found["stage_ma"] = op["stage_current_ma"]
    found["supply_ma"] = op["supply_current_ma"]
    return found


def within(found, bounds):
    """Whether a corner's S21, NF and S11 hold bounds in both bands."""
    return all(found[band]["s21_db"] >= bounds["s21_db"] and found[band]["nf_db"] <= bounds["nf_db"]
               and found[band]["s11_db"] <= bounds["s11_db"] for band in BANDS)


def meets(found):
    """Whether a corner's figures meet the specification's limits in both bands, mu included."""
    return found["mu_min"] > 1 and within(found, LIMITS)


def holds(found):
    return within(found, TARGETS)


def evaluate(args):
    """One point of the sweep: (ratio, Ct, series resonance, replica fingers, records), Cex making up Ct
    with M1's Cgs. With records, the point is judged on the specification's limits at every corner."""
    ratio, ct, f_series, nrep, records = args
    tables = {"m1": gmid.load("tt"), "m2": gmid.load("tt", sizing.cascode_length())}
    finger_width = gmid.bench_parameters()["wf"]
    written, _ = sizing.netlist_design(tables, finger_width, "tt")
    copy = written["current"] / (written["ratio"] * sizing.IREF)
    cgs = sizing.build(tables, nrep, written["cascode_fingers"], ratio, 0.0,
                       f_series, 1.0, finger_width, copy)["m1"]["cgs"]
    cex = ct - cgs
    start, score = None, None
    for ls_scale in (0.6, 0.7, 0.8, 0.9, 1.0, 1.1):
        design = sizing.build(tables, nrep, written["cascode_fingers"], ratio, cex,
                              f_series, ls_scale, finger_width, copy)
        design["drain_conductance"] = written["drain_conductance"]
        if design["lg"] <= 0 or (design := sizing.resonate(design)) is None:
            continue
        rows = sizing.figures(design).values()
        if max(r["s11_db"] for r in rows) > -12:
            continue
        trial = sizing.merit(rows)
        if score is None or trial > score:
            start, score = design, trial
    if start is None:
        return {"ratio": ratio, "cex": cex, "error": "no input network resonates both bands"}
    design = start
    folder = BUILD / f"r{ratio}_n{nrep}_ct{round(ct * 1e15)}_f{f_series / 1e9:.1f}"
    point = {"ratio": ratio, "nrep": nrep, "cex": cex, "lg": start["lg"], "l3": start["l3"], "c3": start["c3"], "ls": start["ls"]}
    try:
        point = retune(point, design, folder=folder)
        point["cgs_ff"] = design["m1"]["cgs"] * 1e15
        if records:
            for corner in kit.corners():
                point[corner] = judge(point, corner, folder / corner, 0.0)
            point["meets"] = all(meets(point[corner]) for corner in kit.corners())
            point["noise_parameters"] = bench.figures_noise_parameters(session(folder / "noise_parameters", point, "tt"))
            return point
        stress = STRESS_CGS * design["m1"]["cgs"]
        point["tt"] = judge(point, "tt", folder / "tt", 0.0)
        for corner in WORST:
            point[corner] = judge(point, corner, folder / corner, stress)
        point["holds"] = all(holds(point[corner]) for corner in WORST)
        if point["holds"]:
            run = session(folder / "noise_parameters", point, "tt")
            point["noise_parameters"] = bench.figures_noise_parameters(run)
    except (bench.BenchError, ValueError) as error:
        point["error"] = str(error)
    return point


def line(point):
    if "error" in point:
        return f"ratio {point['ratio']} x {point.get('nrep', 3)}  Cex {point['cex'] * 1e15:.0f} fF  failed: {point['error']}"
    text = (f"ratio {point['ratio']:2d} x {point['nrep']}  Cex {point['cex'] * 1e15:3.0f} fF  Cgs {point['cgs_ff']:3.0f} fF  stage {point['tt']['stage_ma']:.2f} mA  "
            f"Lg {point['lg'] * 1e9:.3f}  L3 {point['l3'] * 1e9:.3f}  C3 {point['c3'] * 1e15:4.0f}  Ls {point['ls'] * 1e9:.3f}  ")
    for corner in ("tt",) + WORST:
        found = point[corner]
        text += f"| {corner} " + " ".join(
            f"{found[b]['s21_db']:.1f}/{found[b]['nf_db']:.2f}/{found[b]['s11_db']:.1f}" for b in BANDS) + " "
    if not point["holds"]:
        return text + "| misses"
    found = point["noise_parameters"]
    return text + "| holds | Gopt " + " ".join(
        f"{found[f'gamma_opt_{b}_mag']:.2f}/{found[f'gamma_opt_{b}_deg']:.0f} NFmin {found[f'nfmin_{b}_db']:.2f}" for b in BANDS)


def record_row(point):
    """One row of the sweep's records: the point, its worst figures over the corners and its noise optimum at tt."""
    row = {"ratio": point["ratio"], "replica_fingers": point.get("nrep", 3), "cex_ff": round(point["cex"] * 1e15, 1)}
    if "error" in point:
        return row | {"error": point["error"]}
    corners = list(kit.corners())
    row |= {"cgs_ff": round(point["cgs_ff"], 1), "lg_nh": round(point["lg"] * 1e9, 3), "l3_nh": round(point["l3"] * 1e9, 3),
            "c3_ff": round(point["c3"] * 1e15, 1), "ls_nh": round(point["ls"] * 1e9, 3),
            "stage_ma_tt": round(point["tt"]["stage_ma"], 3), "power_mw_tt": round(point["tt"]["supply_ma"] * kit.corners()["tt"]["vdd"], 2)}
    worst = {"s21_db": min, "nf_db": max, "s11_db": max}
    for band in BANDS:
        for figure, pick in worst.items():
            value, corner = pick((point[c][band][figure], c) for c in corners)
            row[f"{figure[:-3]}_{band}_worst_db"] = round(value, 2)
            row[f"{figure[:-3]}_{band}_worst_corner"] = corner
    row["mu_min"] = round(min(point[c]["mu_min"] for c in corners), 4)
    found = point["noise_parameters"]
    for band in BANDS:
        row[f"nf_above_nfmin_{band}_db"] = round(found[f"nf_above_nfmin_{band}_db"], 3)
        row[f"gamma_opt_{band}_mag"] = round(found[f"gamma_opt_{band}_mag"], 3)
    row["meets_specification"] = "yes" if point["meets"] else "no"
    return row


def write_records(points, path=RECORDS):
    rows = [record_row(point) for point in points]
    names = list(dict.fromkeys(name for row in rows for name in row))
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {RECORDS_GENERATOR}\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def netlist_point():
    """The stage and input network as written in cells/."""
    cell = sizing.cell_values()
    top = (CELLS / "lna_dualband.spice").read_text()
    inductors = dict(re.findall(r"\b(lg|l3|ls)=(\S+)n\b", top))
    return {"ratio": int(cell["params"]["ratio"]), "cex": sizing.mim(cell["xcex"], "tt"), "c3": sizing.mim(cell["xc3"], "tt"),
            **{name: float(value) * 1e-9 for name, value in inductors.items()}}


def retune_extracted(extracted, jobs):
    """Lg and L3 re-tuned on the amplifier with the drawn blocks' extraction, then judged at every corner."""
    tables = {"m1": gmid.load("tt"), "m2": gmid.load("tt", sizing.cascode_length())}
    design, _ = sizing.netlist_design(tables, gmid.bench_parameters()["wf"], "tt")
    point = netlist_point()
    folder = BUILD / "extracted"
    before = {corner: judge(point, corner, folder / f"before_{corner}", 0.0, extracted) for corner in kit.corners()}
    point = retune(point, design, folder=folder, free=("lg", "l3"), extracted=extracted)
    after = {corner: judge(point, corner, folder / f"after_{corner}", 0.0, extracted) for corner in kit.corners()}
    print(f"Lg {point['lg'] * 1e9:.3f} nH, L3 {point['l3'] * 1e9:.3f} nH, Ls {point['ls'] * 1e9:.3f} nH after re-tuning on {extracted}")
    for name, found in (("before", before), ("after", after)):
        print(name + "  " + "  ".join(f"| {corner} " + " ".join(
            f"{found[corner][b]['s21_db']:.1f}/{found[corner][b]['nf_db']:.2f}/{found[corner][b]['s11_db']:.1f}" for b in BANDS)
            for corner in found))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.resize")
    parser.add_argument("--extracted", help="folder of extracted block netlists: re-tune Lg and L3 on them")
    parser.add_argument("--ratios", type=int, nargs="+", default=[30, 33, 36, 39, 42])
    parser.add_argument("--ct", type=float, nargs="+", default=[345], help="Cgs + Cex, fF")
    parser.add_argument("--series", type=float, nargs="+", default=[3.5, 3.9, 4.3], help="series resonance of Lt with Ct, GHz")
    parser.add_argument("--replica", type=int, nargs="+", default=[3], help="fingers of the replica MB1, M1 has ratio times as many")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--records", action="store_true",
                        help=f"judge each point on the specification's limits at every corner and write {RECORDS.relative_to(kit.ROOT)}")
    args = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    if args.extracted:
        return retune_extracted(Path(args.extracted).resolve(), args.jobs)
    grid = list(itertools.product(args.ratios, [c * 1e-15 for c in args.ct], [f * 1e9 for f in args.series], args.replica,
                                  [args.records]))
    with ProcessPoolExecutor(args.jobs) as pool:
        points = list(pool.map(evaluate, grid))
    if args.records:
        write_records(points)
        print(RECORDS.read_text(), end="")
        return 0
    print("S21/NF/S11 in dB per band (2.4, 5.2 GHz); ss corners with 20 % more Cgs from G to S; package in every run")
    for point in points:
        print(line(point))
    (BUILD / "sweep.json").write_text(json.dumps(points, indent=1, default=float))


if __name__ == "__main__":
    main()
