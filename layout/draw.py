"""Shared drawing helpers for the block scripts: kit devices, layers, via stacks and port labels."""

import fcntl
import hashlib
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PCELLS = BUILD / "pcells"
GDS = BUILD / "gds"

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
MIM = (36, 0)
VMIM = (129, 0)
EXTBLOCK = (111, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]


def device(pcell, **params):
    """One kit PCell as a gdstk cell, generated once into build/pcells and reused.

    The kit's library writes temporary files under /tmp with fixed names, so generation
    is serialised on a lock file and a device is never made by two processes at once."""
    words = [f"{key}={value}" for key, value in sorted(params.items())]
    digest = hashlib.sha1(" ".join([pcell] + words).encode()).hexdigest()[:10]
    name = f"{pcell}_{digest}"
    path = PCELLS / f"{name}.gds"
    PCELLS.mkdir(parents=True, exist_ok=True)
    with open(PCELLS / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.exists():
            python = os.environ.get("PYTHON_EXE")
            if not python:
                raise RuntimeError("PYTHON_EXE must name a Python with the klayout module")
            # The kit's library writes its preprocessed modules under the temporary folder with fixed
            # names, so each build gets its own folder and two builds on one machine don't collide.
            scratch = BUILD / "tmp"
            scratch.mkdir(parents=True, exist_ok=True)
            subprocess.run([python, str(Path(__file__).with_name("pcell.py")), str(path), name, pcell, *words], check=True,
                           env=os.environ | {"TMPDIR": str(scratch)})
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    if len(cells) != 1:
        raise RuntimeError(f"{path} holds no cell {name}")
    return cells[0]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def strips(cell):
    """x centres of a device cell's Metal1 contact strips, left to right."""
    return sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                   for p in cell.polygons if (p.layer, p.datatype) == METAL1})


def fingers(cell):
    """x spans of a device cell's poly fingers, left to right."""
    return sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                   for p in cell.polygons if (p.layer, p.datatype) == GATPOLY})


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via1_pair(cell, x, y):
    """Two Via1 on a strip widened to 0.21 um, under a Metal2 strap."""
    via1(cell, x, y - 0.24)
    via1(cell, x, y + 0.24)
    rect(cell, METAL1, x - 0.105, y - 0.385, x + 0.105, y + 0.385)


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Vias from metal index bottom to top (0 is Metal1) centred on (x, y), with landing pads.

    Via1 to Via4 are 0.19 um squares on 0.40 um pads (minimum area); TopVia1 is 0.42 um with a
    0.62 um Metal5 pad and a 1.64 um TopMetal1 pad; TopVia2 is 0.9 um with 2.0 um pads."""
    for level in range(bottom, top):
        if level < 4:
            size, pitch, pad_low, pad_high = 0.19, 0.48, 0.40, 0.40
        elif level == 4:
            size, pitch, pad_low, pad_high = 0.42, 0.84, 0.62, 1.64
        else:
            size, pitch, pad_low, pad_high = 0.9, 1.98, 2.0, 2.0
        span_x, span_y = (columns - 1) * pitch, (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                cx, cy = x - span_x / 2 + i * pitch, y - span_y / 2 + j * pitch
                rect(cell, VIAS[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for metal, pad in ((METALS[level], pad_low), (METALS[level + 1], pad_high)):
            half_x, half_y = (span_x + pad) / 2, (span_y + pad) / 2
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, metal, text, x, y):
    """Port label on the metal's own layer with datatype 25, in the block's top cell."""
    cell.add(gdstk.Label(text, (x, y), layer=metal[0], texttype=25))


def save(library, name):
    GDS.mkdir(parents=True, exist_ok=True)
    path = GDS / f"{name}.gds"
    library.write_gds(str(path))
    return path


# size, pitch and default inset of the cuts on each via level, Via1 first
CUTS = [(0.19, 0.48, 0.05)] * 4 + [(0.42, 0.84, 0.42), (0.9, 1.98, 0.55)]


def via_array(cell, level, x0, y0, x1, y1, inset=None, pitch=None):
    """Fills a rectangle with as many cuts of via level (0 is Via1) as fit, centred, and returns the count.

    Draws no metal: the rectangle must lie inside both metals. The default pitch keeps the spacing
    of large arrays, and the inset is the larger metal enclosure of that level."""
    size, default_pitch, default_inset = CUTS[level]
    pitch = default_pitch if pitch is None else pitch
    inset = default_inset if inset is None else inset
    x0, x1, y0, y1 = min(x0, x1) + inset, max(x0, x1) - inset, min(y0, y1) + inset, max(y0, y1) - inset
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        return 0
    columns = int((x1 - x0 - size) / pitch + 1e-9) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-9) + 1
    # Cut centres on the 5 nm grid, so that rounding never closes the spacing.
    left = round(((x0 + x1) / 2 - (columns - 1) * pitch / 2) / 0.005)
    bottom = round(((y0 + y1) / 2 - (rows - 1) * pitch / 2) / 0.005)
    step = round(pitch / 0.005)
    for i in range(columns):
        for j in range(rows):
            cx, cy = (left + i * step) * 0.005, (bottom + j * step) * 0.005
            rect(cell, VIAS[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return columns * rows


def via_fill(cell, bottom, top, x0, y0, x1, y1):
    """The largest via_stack array whose pads all fit inside the box (x0, y0)-(x1, y1); returns its cuts a level."""
    pitch = max(0.48 if level < 4 else 0.84 if level == 4 else 1.98 for level in range(bottom, top))
    pad = max(0.40 if level < 4 else 1.64 if level == 4 else 2.0 for level in range(bottom, top))
    columns = int((abs(x1 - x0) - pad) / pitch + 1e-6) + 1
    rows = int((abs(y1 - y0) - pad) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no via fits in {x0}, {y0}, {x1}, {y1}")
    # centre on the 5 nm grid, so that every cut edge is on it too
    x, y = round((x0 + x1) / 0.01) * 0.005, round((y0 + y1) / 0.01) * 0.005
    via_stack(cell, x, y, bottom, top, columns=columns, rows=rows)
    return columns * rows
