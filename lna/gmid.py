"""gm/ID tables of one sg13_lv_nmos, from benches/gmid.sp."""

import re
import sys

import numpy as np

from lna import kit

BENCH = kit.ROOT / "benches" / "gmid.sp"
BUILD = kit.ROOT / "build" / "gmid"
COLUMNS = ("vgs", "id", "gm", "gds", "sid", "cgg", "cgd", "cgs")


def deck(corner, length=None):
    """The bench with the corner's model lines after its title line, at another gate length if given."""
    title, body = BENCH.read_text().split("\n", 1)
    if length is not None:
        body = re.sub(r"lf=[^\s]+", f"lf={length * 1e6:g}u", body, count=1)
    return title + "\n" + kit.header(corner) + body


def table_name(corner, length=None):
    return corner if length is None else f"{corner}_l{round(length * 1e9)}n"


def bench_parameters():
    """Finger width, length and finger count of the swept device, as written in the bench."""
    line = next(l for l in BENCH.read_text().splitlines() if l.startswith(".param vds="))
    values = dict(item.split("=") for item in line.split()[1:])
    return {"vds": float(values["vds"]), "wf": float(values["wf"].rstrip("u")) * 1e-6,
            "lf": float(values["lf"].rstrip("u")) * 1e-6, "nf": int(values["nf"])}


def parse(log):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("row ")]
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise RuntimeError("gm/ID bench printed no complete rows")
    data = np.array(rows, dtype=float)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def sweep(corner, length=None):
    """Run the bench at one corner and write build/gmid/<corner>.npz, per metre of width."""
    name = table_name(corner, length)
    log = kit.run(deck(corner, length), BUILD, name)
    table = parse(log)
    device = bench_parameters()
    width = device["wf"] * device["nf"]
    scaled = {key: (values if key == "vgs" else values / width) for key, values in table.items()}
    np.savez(BUILD / f"{name}.npz", width=width, vds=device["vds"], length=length or device["lf"],
             temp=kit.corners()[corner]["temp"], **scaled)
    return scaled


def load(corner, length=None):
    """Per-metre table of one corner and gate length, swept first if it is missing."""
    path = BUILD / f"{table_name(corner, length)}.npz"
    if not path.exists():
        sweep(corner, length)
    with np.load(path) as stored:
        return {name: stored[name] for name in stored.files}


def main(argv):
    for corner in argv or ["tt"]:
        table = sweep(corner)
        k = np.argmin(abs(table["gm"] / table["id"] - 12))
        print(f"{corner}: gm/ID of 12 at VGS {table['vgs'][k]:.3f} V, {table['id'][k]:.1f} uA/um, "
              f"fT {table['gm'][k] / (2 * np.pi * table['cgg'][k]) / 1e9:.1f} GHz")


if __name__ == "__main__":
    main(sys.argv[1:])
