"""Crossings outside CI: each block's shortest bench and the trimmed amplifier, blocks as extracted."""

import datetime
import io
import sys
from concurrent.futures import ProcessPoolExecutor

from lna import bench, kit, tank

BUILD = kit.ROOT / "build" / "crossings"

# name: (process, vdd, temp, res and cap, reference current)
CROSSINGS = {
    "ss_cold_typ": ("ss", 1.08, -40, "typ", 100e-6),
    "ff_hot_low": ("ff", 1.08, 85, "typ", 100e-6),
    "ss_hot_bcs": ("ss", 1.08, 85, "bcs", 100e-6),
    "ff_cold_wcs": ("ff", 1.32, -40, "wcs", 100e-6),
    "tt_iref90": ("tt", 1.20, 27, "typ", 90e-6),
    "tt_iref110": ("tt", 1.20, 27, "typ", 110e-6),
    "ss_hot_iref90": ("ss", 1.08, 85, "wcs", 90e-6),
    "ff_cold_iref110": ("ff", 1.32, -40, "bcs", 110e-6),
}

# Supply and temperature at both ends of their ranges for each process, passives paired with the
# transistors as the corners pair them
PAIRED = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
CROSSINGS |= {f"{process}_{round(vdd * 100)}_{'cold' if temp < 0 else 'hot'}": (process, vdd, temp, passives, 100e-6)
              for process, passives in PAIRED.items() for vdd in (1.08, 1.32) for temp in (-40, 85)}

# block bench, the figures it is read for, and the limit each must hold (a block budget, or the specification's)
BLOCK_BENCHES = {
    "bias_dc.sp": {"istg_error_pct": (-5, 5), "ibuf_error_pct": (-5, 5)},
    "stage_dc.sp": {"stage_current_ma": (2.5, 4.5)},
    "buffer_ac.sp": {"buffer_current_ma": (2.4, 3.6)},
    "bank_lo_ac.sp": {"q_2g4": (20, None)},
    "bank_hi_ac.sp": {"q_n_5g2": (20, None)},
    "decap_z.sp": {"z_peak_ohm": (None, 6)},
}
BANK_CODE = 7

AMPLIFIER = {
    "s21_2g4_db": (9, None), "s21_5g2_db": (9, None), "s11_2g4_db": (None, -7), "s11_5g2_db": (None, -7),
    "s11_band_2g4_db": (None, -7), "s11_band_5g2_db": (None, -7),
    "mu_min": (1, None), "nf_2g4_db": (None, 5), "nf_5g2_db": (None, 5), "nf_band_2g4_db": (None, 5), "nf_band_5g2_db": (None, 5),
    "peak_error_2g4_pct": (None, 3), "peak_error_5g2_pct": (None, 3),
}


def header(name):
    """Model sections, temperature and supply of one crossing; the reference current is set last in each deck."""
    process, vdd, temp, passives, _ = CROSSINGS[name]
    models = kit.kit_folder() / "models"
    return "\n".join([
        f"* crossing {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


def block_figures(name):
    found = {}
    for deck, wanted in BLOCK_BENCHES.items():
        text = tank.bench_deck(deck, "tt", {"code": BANK_CODE} if deck.startswith("bank") else {}, extracted=True)
        title, body = text.split("\n", 1)
        body = body.replace(kit.header("tt"), "").rstrip()
        if not body.endswith(".end"):
            raise kit.BenchError(f"{deck} does not end in .end")
        text = f"{title}\n{header(name)}{body[:-4]}.param ireference={CROSSINGS[name][4]}\n.end\n"
        log = kit.run(text, BUILD / name / "blocks", deck.removesuffix(".sp"))
        figures = kit.figures(log)
        for figure in wanted:
            if figure not in figures:
                raise kit.BenchError(f"{deck} printed no {figure} at {name}")
            found[figure] = figures[figure]
    return found


def amplifier_figures(name):
    folder = BUILD / name / "amplifier"
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    (folder / "header.spice").write_text(header(name))
    cells = "".join((tank.EXTRACTED / f"{block}.spice").read_text() for block in bench.LEAF_CELLS)
    (folder / "cells.spice").write_text(cells)
    session = bench.Session(folder, folder / "header.spice", folder / "cells.spice", stream=io.StringIO())
    session.params = {"ireference": CROSSINGS[name][4]}
    found = bench.figures_sparam(session) | bench.figures_noise(session) | bench.figures_trim(session)
    return {key: value for key, value in found.items() if key in AMPLIFIER or key.startswith("code")}


def run(name):
    try:
        return name, block_figures(name) | amplifier_figures(name), None
    except (kit.BenchError, ValueError, OSError) as error:
        return name, {}, str(error)


def misses(found):
    limits = {figure: limit for table in BLOCK_BENCHES.values() for figure, limit in table.items()} | AMPLIFIER
    for figure, (low, high) in limits.items():
        value = found.get(figure)
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            yield figure


def main(argv=None):
    missing = [block for block in bench.LEAF_CELLS if not (tank.EXTRACTED / f"{block}.spice").exists()]
    if missing:
        print(f"crossings: no extraction of {', '.join(missing)}; run make layout and signoff extract first", file=sys.stderr)
        return 1
    with ProcessPoolExecutor(4) as pool:
        results = list(pool.map(run, CROSSINGS))
    figures = [figure for table in BLOCK_BENCHES.values() for figure in table] + list(AMPLIFIER)
    lines = [f"Run {datetime.date.today().isoformat()} by make crossings, every block as extracted into build/extracted.", "",
             "| Crossing | " + " | ".join(figures) + " | codes | misses |",
             "|---" * (len(figures) + 3) + "|"]
    failed = False
    for name, found, error in results:
        if error:
            failed = True
            lines.append(f"| {name} | " + " | ".join("" for _ in figures) + f" | | run failed: {error} |")
            continue
        missed = list(misses(found))
        failed |= bool(missed)
        lines.append(f"| {name} | " + " | ".join(f"{found[f]:.3g}" for f in figures)
                     + f" | {int(found['code_lo'])} {int(found['code_hi'])} | {', '.join(missed) or 'none'} |")
    text = "\n".join(lines) + "\n"
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "table.md").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
