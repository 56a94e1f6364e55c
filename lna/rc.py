"""The amplifier with wiring resistance extracted, and with the RF model on M1, M2 and M3, beside the signed-off extraction."""

import argparse
import io
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lna import bench, kit

ROOT = kit.ROOT
BUILD = ROOT / "build" / "rc"
RC_BLOCKS = ("lna_stage", "lna_bank_lo", "lna_bank_hi", "lna_buffer")
CORNERS = ("tt", "ss_hot")
FIGURES = ("s21_2g4_db", "s21_5g2_db", "s11_2g4_db", "s11_5g2_db", "nf_2g4_db", "nf_5g2_db", "mu_min")

# Magic's resistance extraction sometimes writes elements that can't be a wire
IMPLAUSIBLE_OHM = 1e6


def rc_configuration():
    """A copy of the amplifier's configuration with the RF blocks extracted with resistance, faults left out."""
    text = (ROOT / "signoff" / "lna.toml").read_text()
    sections = [section for section in re.split(r"(?m)^(?=\[\[)", text) if not section.startswith("[[fault]]")]
    for index, section in enumerate(sections):
        name = re.search(r'(?m)^name = "(\w+)"', section)
        if section.startswith("[[cell]]") and name and name[1] in RC_BLOCKS:
            sections[index], count = re.subn(r'(?m)^parasitics = "c"$', 'parasitics = "rc"', section)
            if count != 1:
                raise kit.BenchError(f"the configuration gives {name[1]} no capacitance-only extraction to change")
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "lna_rc.toml"
    path.write_text("".join(sections))
    return path


def extract_rc():
    folder = BUILD / "extracted_rc"
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", str(rc_configuration().relative_to(ROOT)), *RC_BLOCKS, "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (BUILD / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise kit.BenchError(f"signoff extract failed; see {BUILD / 'extract.log'}")
    missing = [name for name in RC_BLOCKS if not (folder / f"{name}.spice").exists()]
    if missing:
        raise kit.BenchError(f"signoff extract wrote no {', '.join(missing)}")
    return folder


def resistors(path):
    """Values of the plain resistors in an extracted netlist."""
    values = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words and words[0][0] in "Rr" and len(words) >= 4:
            values.append(abs(float(words[3].lower().replace("meg", "e6").rstrip("ohm"))))
    return values


def rf_model(text, block):
    """The extracted netlist with rfmode=1 on M1 and M2 (stage) or M3 (buffer), found by their nets."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 5 and words[5].lower() == "sg13_lv_nmos":
            drain, gate, source = (word.lower() for word in words[1:4])
            input_device = block == "lna_stage" and gate == "g"
            cascode = block == "lna_stage" and gate == "vdd" and {drain, source} == {"mid", "d"}
            follower = block == "lna_buffer" and gate == "gate"
            if input_device or cascode or follower:
                line += " rfmode=1"
        lines.append(line)
    return "\n".join(lines)


def netlists(variant):
    """Block netlists of one variant: c (as signed off), rc, or rfmode (c with the RF model)."""
    extracted = ROOT / "build" / "extracted"
    sources = {name: extracted / f"{name}.spice" for name in bench.LEAF_CELLS}
    if variant == "rc":
        sources |= {name: BUILD / "extracted_rc" / f"{name}.spice" for name in RC_BLOCKS}
    if variant == "rfmode":
        folder = BUILD / "rfmode"
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("lna_stage", "lna_buffer"):
            text = rf_model(sources[name].read_text(), name)
            if text.count("rfmode=1") == 0:
                raise kit.BenchError(f"no device of {name} was found for the RF model")
            (folder / f"{name}.spice").write_text(text)
            sources[name] = folder / f"{name}.spice"
    return [sources[name] for name in bench.LEAF_CELLS]


def run(job):
    variant, corner = job
    folder = BUILD / variant / corner
    session = bench.Session.by_hand(folder, corner, netlists(variant), stream=io.StringIO(), options=True)
    found = bench.figures_sparam(session) | bench.figures_noise(session)
    return variant, corner, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.rc")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        extract_rc()
        jobs = [(variant, corner) for variant in ("c", "rc") for corner in CORNERS] + [("rfmode", "tt")]
        with ProcessPoolExecutor(args.jobs) as pool:
            results = {(variant, corner): found for variant, corner, found in pool.map(run, jobs)}
    except (kit.BenchError, ValueError) as error:
        print(f"rc: {error}", file=sys.stderr)
        return 1

    lines = ["Amplifier at the trimmed codes, capacitance-only extraction (c), with wiring resistance (rc), and c with rfmode=1 on M1, M2 and M3"]
    lines.append("variant corner  " + "  ".join(f"{name:>11s}" for name in FIGURES) + "  codes")
    for (variant, corner), found in results.items():
        lines.append(f"{variant:7s} {corner:7s} " + "  ".join(f"{found[name]:11.3f}" for name in FIGURES)
                     + f"  {int(found['code_lo'])} {int(found['code_hi'])}")
    lines.append("change from c")
    for (variant, corner), found in results.items():
        if variant != "c":
            base = results[("c", corner)]
            lines.append(f"{variant:7s} {corner:7s} " + "  ".join(f"{found[name] - base[name]:+11.3f}" for name in FIGURES))
    lines.append(f"Resistors of {IMPLAUSIBLE_OHM:g} ohm or more in Magic's rc extraction, of all its resistors")
    for name in RC_BLOCKS:
        values = resistors(BUILD / "extracted_rc" / f"{name}.spice")
        large = [value for value in values if value >= IMPLAUSIBLE_OHM]
        lines.append(f"{name:12s} {len(large)} of {len(values)}" + (f", largest {max(large):.3g} ohm" if large else ""))
    report = "\n".join(lines) + "\n"
    (BUILD / "report.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
