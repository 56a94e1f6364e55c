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


def compose(bench, corner="tt"):
    """A block bench with the corner's header after its title line and its includes made absolute."""
    bench = Path(bench).resolve()
    title, body = bench.read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(bench.parent / match[1]).resolve()}", body)
    return title + "\n" + header(corner) + body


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
    if done.returncode != 0 or "Transient op finished" in log:
        raise RuntimeError(f"ngspice failed in {path}; see {folder / (name + '.log')}")
    return log


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lna.kit", description="Run one block bench at one corner.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    args = parser.parse_args(argv)
    name = Path(args.bench).stem
    log = run(compose(args.bench, args.corner), ROOT / "build" / "blocks" / args.corner, name)
    print("\n".join(line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line)))


if __name__ == "__main__":
    main(sys.argv[1:])
