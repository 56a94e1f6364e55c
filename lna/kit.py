"""Kit model headers and plain ngspice runs for the sizing flow and block benches (outside signoff)."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


# ngspice's ways of saying that a result is void
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\b.*|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!.*|\w+\s*=\s*failed\s*)$")
FALLBACK_OP = re.compile(r"(?i)transient op(?:erating point)? finished|switching to transient operating point")
FATAL = re.compile(r"(?im)^\s*(?:error\b(?!\s*=)|fatal\b).*$|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open input file|could not find a valid modelname")


class BenchError(Exception):
    """A run gave no figure that can be trusted."""


def check_log(log):
    """Raise BenchError where a run's log shows a void result."""
    if FALLBACK_OP.search(log):
        raise BenchError("the operating point converged only by the transient fallback")
    if found := FAILED_MEASURE.search(log):
        raise BenchError(f"a measure failed: {found[0].strip()}")
    if found := FATAL.search(log):
        raise BenchError(f"ngspice reported: {found[0].strip()}")


def figures(log):
    """Every 'name = number' line of a run's log, once check_log has found it sound."""
    check_log(log)
    if any(word in log for word in ("Error", "failed", "out of interval")):
        raise BenchError("ngspice reported an error or a failed measure")
    # a max or min measure adds "at= <position>" after its value, a max_at "with= <value>"
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s+=\s+([-+0-9.eE]+)(?:\s+(?:at|with)\s*=\s*\S+)?\s*$", log)}


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corners():
    """The specification's corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner="tt"):
    """Model sections, temperature and vdd of one corner, as signoff loads them."""
    entry = corners()[corner]
    models = kit_folder() / "models"
    process = entry["process"]
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spice_options():
    """The [spice] options of the amplifier's signoff configuration, as an .options line."""
    options = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text()).get("spice", {}).get("options", "")
    return f".options {options}\n" if options.strip() else ""


def absolute_includes(text, folder):
    """The deck text with each .include resolved against the folder that the deck sits in."""
    return re.sub(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?",
                  lambda match: f'.include "{(Path(folder) / match[1]).resolve()}"', text)


def compose(bench, corner="tt"):
    """A block bench with the corner's header after its title line and its includes made absolute."""
    bench = Path(bench).resolve()
    title, body = bench.read_text().split("\n", 1)
    return title + "\n" + header(corner) + absolute_includes(body, bench.parent)


def spiceinit(folder):
    osdi = kit_folder() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=600):
    """Write deck into folder and run ngspice in batch mode there. Returns the log text; raises on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed in {path}; see {folder / (name + '.log')}")
    check_log(log)
    return log


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lna.kit", description="Run one block bench at one corner.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    args = parser.parse_args(argv)
    name = Path(args.bench).stem
    log = run(compose(args.bench, args.corner), ROOT / "build" / "blocks" / args.corner, name)
    for figure, value in figures(log).items():
        print(f"{figure} = {value:g}")


if __name__ == "__main__":
    main(sys.argv[1:])
