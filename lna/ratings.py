"""Large-signal ratings of the extracted amplifier: every MOS device's terminal voltages under one rising
tone, at the trimmed codes in high and low gain, against the kit's voltage limits, and the forward bias of
its junctions."""

import datetime
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit
from .bench import BANDS, MODES
from .linearity import Corner, amplitude, command_line, corner_arguments, netlist_text, table
from .kit import BenchError
from .trim import TrimError
from .views import EXTRACTED

BUILD = kit.ROOT / "build" / "ratings"
DECK = "ratings.sp"
CORNERS = ("tt", "ff_cold")
LEVELS = (-30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0)
WORKERS = 3

# 10 ns of settling, as for compression, then one common period of both bands (6 and 13 periods)
SETTLE = 10e-9
WINDOW = 2.5e-9
STEP = {"2g4": 6.25e-12, "5g2": 4e-12}

# A source or drain junction counts as forward biased from this voltage on.
FORWARD_LIMIT = 0.5

PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")
PAIR_NAMES = {"gs": "gate-source", "gd": "gate-drain", "ds": "drain-source", "gb": "gate-bulk", "db": "drain-bulk",
              "sb": "source-bulk"}
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
OTHER_MOS = re.compile(r"^sg13_\w*(nmos|pmos)\w*$")

# The kit's model cards carry a safe-operating-area check (SWSOA, off by default) with one limit a
# terminal pair; these are the cards that sg13_lv_nmos and sg13_lv_pmos instantiate.
LIMIT_FILE = "sg13g2_moslv_parm.lib"
LIMIT_CARDS = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}


# kit limits

def limit_path():
    return kit.kit_folder() / "models" / LIMIT_FILE


def kit_limits(path=None):
    """{kind: {pair: volts}} from the VGS_MAX .. VSB_MAX parameters of the kit's lv model cards."""
    path = Path(path or limit_path())
    if not path.exists():
        raise BenchError(f"no {path}")
    text = path.read_text()
    found = {}
    for kind, card in LIMIT_CARDS.items():
        match = re.search(rf"(?ims)^\.model\s+{card}\s+(.*?)(?=^\.model|\Z)", text)
        if not match:
            raise BenchError(f"{path.name} holds no model card {card}")
        values = {}
        for pair in PAIRS:
            value = re.search(rf"(?i)\bV{pair}_MAX\s*=\s*([-+0-9.eE]+)", match[1])
            if not value:
                raise BenchError(f"{card} in {path.name} gives no V{pair.upper()}_MAX")
            values[pair] = float(value[1])
            if not values[pair] > 0:
                raise BenchError(f"{card} gives V{pair.upper()}_MAX = {value[1]}")
        found[kind] = values
    return found


# netlist

@dataclass
class Device:
    """One MOS device, its fingers merged, by its block and its nets as ngspice names them."""
    block: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: int = 1

    @property
    def label(self):
        def short(net):
            return net.removeprefix("xdut.")
        return (f"{short(self.block) or 'top'} {self.kind} d={short(self.drain)} g={short(self.gate)} "
                f"s={short(self.source)} b={short(self.bulk)}")


def logical_lines(path, seen=None):
    """The deck's lines, lower case, with continuations joined, comments and control blocks dropped,
    and every .include read in place (a .lib of the kit is left out)."""
    path = Path(path)
    seen = seen or set()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.exists():
        raise BenchError(f"no netlist {path}")
    seen = seen | {path}
    lines, control = [], False
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".control"):
            control = True
        if control:
            control = not stripped.lower().startswith(".endc")
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"{path.name} begins with a continuation line")
            lines[-1] += " " + re.sub(r"\s*=\s*", "=", stripped[1:].lower())
            continue
        include = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", stripped)
        if include:
            target = Path(include[1])
            lines += logical_lines(target if target.is_absolute() else path.parent / target, seen)
            continue
        lines.append(re.sub(r"\s*=\s*", "=", stripped.lower()))
    return lines


def read_netlist(path):
    """Subcircuit definitions {name: (ports, lines)} and the top level's lines."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise BenchError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if not current:
                raise BenchError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
        else:
            top.append(line)
    if current:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def devices(path):
    """Every sg13_lv MOS device in the deck, flattened, with fingers on the same nets merged."""
    subcircuits, top = read_netlist(path)
    found = {}

    def walk(lines, prefix, ports, depth):
        if depth > 20:
            raise BenchError("subcircuits nest deeper than 20 levels")

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return ports.get(node, f"{prefix}.{node}" if prefix else node)

        for line in lines:
            words = line.split()
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise BenchError(f"instance {words[0]} names no subcircuit")
            *nodes, model = nodes
            name = f"{prefix}.{words[0]}" if prefix else words[0]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise BenchError(f"{name} has {len(nodes)} nodes, not drain, gate, source and bulk")
                drain, gate, source, bulk = (net(node) for node in nodes)
                # extraction orients each finger at random, so a device is keyed with its channel ends in order
                ends = tuple(sorted((drain, source)))
                key = (prefix, MOS_MODELS[model], gate, bulk, ends)
                if key in found:
                    found[key].fingers += 1
                else:
                    found[key] = Device(prefix, MOS_MODELS[model], ends[0], gate, ends[1], bulk)
            elif model in subcircuits:
                inner, body = subcircuits[model]
                if len(inner) != len(nodes):
                    raise BenchError(f"{name} has {len(nodes)} nodes for the {len(inner)} ports of {model}")
                walk(body, name, dict(zip(inner, (net(node) for node in nodes))), depth + 1)
            elif OTHER_MOS.match(model):
                raise BenchError(f"{name} is a {model}, for which no limit is read")

    walk(top, "", {}, 0)
    if not found:
        raise BenchError(f"{Path(path).name} holds no sg13_lv MOS device")
    return list(found.values())


# waveforms

def read_raw(path):
    """Time and every node voltage from an ngspice binary rawfile, {name: array}; garbled data raises."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path.name} is not a binary rawfile")
    header = data[:marker].decode("ascii", "replace")
    flags = re.search(r"(?m)^Flags:\s*(\S+)", header)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    if not (flags and count and points and "Variables:\n" in header):
        raise BenchError(f"{path.name} has an incomplete header")
    if flags[1] != "real":
        raise BenchError(f"{path.name} holds {flags[1]} data, not real")
    count, points = int(count[1]), int(points[1])
    names = []
    for line in header.split("Variables:\n", 1)[1].strip("\n").splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise BenchError(f"{path.name} lists a variable out of order: {line.strip()}")
        name = words[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if len(names) != count or names[0] != "time":
        raise BenchError(f"{path.name} lists {len(names)} variables for {count}, or not time first")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points or points < 2:
        raise BenchError(f"{path.name} holds {values.size} values for {count} variables of {points} points")
    values = values.reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(values[0]) <= 0):
        raise BenchError(f"{path.name} has a time axis that does not rise")
    return dict(zip(names, values))


# measurement

def stress(parts, waves, start, stop):
    """For each device, the largest magnitude of each terminal pair over [start, stop] and the largest
    forward bias of its drain and source junctions (bulk above either for an NMOS, below for a PMOS)."""
    axis = waves["time"]
    keep = (axis >= start - 1e-15) & (axis <= stop + 1e-15)
    if keep.sum() < 2:
        raise BenchError(f"the waveforms hold no window from {start * 1e9:g} to {stop * 1e9:g} ns")

    def volts(net):
        if net == "0":
            return np.zeros(keep.sum())
        if net not in waves:
            raise BenchError(f"no waveform for net {net}")
        return waves[net][keep]

    found = []
    for device in parts:
        drain, gate, source, bulk = (volts(net) for net in (device.drain, device.gate, device.source, device.bulk))
        sign = 1.0 if device.kind == "nmos" else -1.0

        # the channel end at the higher mean (lower for a PMOS) is named the drain
        if sign * (np.mean(source) - np.mean(drain)) > 0:
            device = replace(device, drain=device.source, source=device.drain)
            drain, source = source, drain
        pairs = {"gs": gate - source, "gd": gate - drain, "ds": drain - source,
                 "gb": gate - bulk, "db": drain - bulk, "sb": source - bulk}
        found.append({"device": device,
                      "pairs": {pair: float(np.max(np.abs(wave))) for pair, wave in pairs.items()},
                      "forward": {"drain": float(np.max(-sign * pairs["db"])), "source": float(np.max(-sign * pairs["sb"]))}})
    return found


def worst_pair(records, limits):
    """(record, pair, volts, limit) of the pair nearest its limit, as a fraction of the limit."""
    best = None
    for record in records:
        for pair in PAIRS:
            limit = limits[record["device"].kind][pair]
            value = record["pairs"][pair]
            if best is None or value / limit > best[2] / best[3]:
                best = (record, pair, value, limit)
    if best is None:
        raise BenchError("no device to judge")
    return best


def worst_junction(records):
    """(record, terminal, volts) of the most forward-biased junction."""
    best = None
    for record in records:
        for terminal, value in record["forward"].items():
            if best is None or value > best[2]:
                best = (record, terminal, value)
    if best is None:
        raise BenchError("no device to judge")
    return best


def largest_within(points, over):
    """From {level: judged point or None for a failed run}, the largest level below the first one that is
    over, and that first point; a failed run before any is over leaves the answer open (None)."""
    passed = None
    for level in sorted(points):
        point = points[level]
        if point is None:
            return passed, None, level
        if over(point):
            return passed, point, None
        passed = level
    return passed, None, None


# runs

def one_tone(corner, mode, band, level, limits):
    session = corner.session(f"{'' if mode == 'high' else mode + '_'}{band}_{level:+.0f}dbm", MODES[mode])
    params = {"freq": f"{BANDS[band]:.6g}", "amp": f"{amplitude(level):.6g}", "step": f"{STEP[band]:.6g}",
              "tstop": f"{SETTLE + WINDOW:.6g}"}
    try:
        folder = session.run(DECK, **params)
    finally:
        with corner.lock:
            corner.runs += 1
    raw = folder / "ratings.raw"
    try:
        parts = devices(folder / "deck.sp")
        waves = read_raw(raw)
        whole = stress(parts, waves, SETTLE, SETTLE + WINDOW)
        halves = [stress(parts, waves, SETTLE + k * WINDOW / 2, SETTLE + (k + 1) * WINDOW / 2) for k in (0, 1)]
    finally:
        raw.unlink(missing_ok=True)
    record, pair, value, limit = worst_pair(whole, limits)
    index = next(n for n, candidate in enumerate(whole) if candidate is record)
    junction = worst_junction(whole)
    return {"level": level, "devices": len(parts), "fingers": sum(part.fingers for part in parts),
            "pair": (record["device"].label, pair, value, limit),
            "halves": tuple(half[index]["pairs"][pair] for half in halves),
            "junction": (junction[0]["device"].label, junction[1], junction[2]),
            "over": sorted(((r["device"].label, p, r["pairs"][p], limits[r["device"].kind][p]) for r in whole for p in PAIRS
                            if r["pairs"][p] > limits[r["device"].kind][p]), key=lambda item: -item[2] / item[3])}


def check_grids():
    """The settle and the window must hold a whole number of steps and the window whole periods of the tone."""
    for band, step in STEP.items():
        for span in (SETTLE, WINDOW):
            if abs(span / step - round(span / step)) > 1e-6:
                raise BenchError(f"{span * 1e9:g} ns is not a whole number of {step * 1e12:g} ps steps")
        periods = WINDOW * BANDS[band]
        if abs(periods - round(periods)) > 1e-6:
            raise BenchError(f"the window holds {periods:g} periods at {BANDS[band] / 1e9:g} GHz")


def run_all(names, limits, modes=tuple(MODES), workers=WORKERS, netlists=EXTRACTED):
    with ThreadPoolExecutor(workers) as pool:
        trims = {name: pool.submit(Corner, name, BUILD, netlists) for name in names}
        corners = {name: future.result() for name, future in trims.items()}
        print(f"ratings: trimmed {', '.join(f'{c.name} at codes {c.codes[0]} {c.codes[1]}' for c in corners.values())}; "
              f"{len(names) * len(modes) * len(BANDS) * len(LEVELS)} transient runs follow on {workers} workers", flush=True)
        keys = [(corner, mode, band, level) for mode in modes for band in ("5g2", "2g4") for corner in names for level in LEVELS]
        futures = {key: pool.submit(one_tone, corners[key[0]], *key[1:], limits) for key in keys}
        results, errors = {}, {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (BenchError, ValueError, OSError) as error:
                results[key], errors[key] = None, str(error)
                print(f"ratings: {' '.join(map(str, key))} failed: {error}", file=sys.stderr, flush=True)
    return corners, results, errors


# report

def level_text(level):
    return f"below {LEVELS[0]:g} dBm" if level is None else f"{level:g} dBm"


def summary(corners, results, modes=tuple(MODES)):
    rows = []
    for corner in corners.values():
        for mode, band in ((mode, band) for mode in modes for band in BANDS):
            points = {level: results.get((corner.name, mode, band, level)) for level in LEVELS}
            within, first, failed = largest_within(points, lambda p: p["pair"][2] > p["pair"][3])
            if first:
                device, pair, value, limit = first["pair"]
                exceeds = f"{device}, {PAIR_NAMES[pair]} {value:.2f} V at {first['level']:g} dBm"
            else:
                exceeds = f"run at {failed:g} dBm failed" if failed is not None else "none up to 0 dBm"
            cool, hot, failed = largest_within(points, lambda p: p["junction"][2] > FORWARD_LIMIT)
            if hot:
                device, terminal, value = hot["junction"]
                forward = f"{device}, {terminal} {value:.2f} V at {hot['level']:g} dBm"
            else:
                forward = f"run at {failed:g} dBm failed" if failed is not None else "none up to 0 dBm"
            rows.append([corner.name, mode, band, f"{corner.codes[0]} {corner.codes[1]}", level_text(within), exceeds,
                         level_text(cool), forward])
    return rows


def report(corners, results, errors, limits, started, elapsed, command, modes=tuple(MODES), netlists=EXTRACTED,
           workers=WORKERS):
    lines = [
        f"Device voltages of the concurrent 2.4/5.2 GHz LNA, {'extracted' if netlists == EXTRACTED else 'schematic'}, "
        "at its trimmed codes",
        "",
        f"Run on {started:%Y-%m-%d} from {started:%H:%M} by {command}, {sum(c.runs for c in corners.values())} ngspice "
        f"runs (trims included) on {workers} workers in {elapsed / 60:.1f} min.",
        f"Netlists: the six blocks from {netlist_text(netlists)} with the top level's inductors and wire estimates, the "
        "package, a 50 ohm source and a 50 ohm load (benches/ratings.sp). The input level is the available power of the source. "
        f"Modes run: {' and '.join(modes)} gain, both at the codes that the trim picked in high gain. "
        f"One tone at band centre, {SETTLE * 1e9:g} ns of settling, then a window of {WINDOW * 1e9:g} ns (6 periods at "
        f"2.4 GHz, 13 at 5.2 GHz), step {STEP['2g4'] * 1e12:g} ps at 2.4 GHz and {STEP['5g2'] * 1e12:g} ps at 5.2 GHz. "
        "Every sg13_lv MOS device is read at all six terminal pairs, its fingers merged.",
        "",
        f"Limits: the safe-operating-area parameters of the kit's lv model cards ({LIMIT_FILE}, cards "
        f"{' and '.join(LIMIT_CARDS.values())}, VGS_MAX to VSB_MAX, checked by the model when SWSOA is set):",
        "",
    ]
    lines += table(["Device", *[PAIR_NAMES[pair] for pair in PAIRS]],
                   [[kind, *[f"{limits[kind][pair]:g} V" for pair in PAIRS]] for kind in LIMIT_CARDS])
    lines += ["", "The header of the same file states 1.5 V as the maximum drain-source voltage of these devices, and "
              "the kit's process specification (SG13G2 Process Specification, sections 2.1 and 2.2) lists its NMOS and "
              "PMOS parameters for VGS up to 1.65 V at 125 C and a drain-source breakdown of at least 2.0 and 2.2 V.",
              "", f"A junction counts as forward biased above {FORWARD_LIMIT:g} V (bulk above drain or source for an "
              "NMOS, below for a PMOS).", "", "## Largest input within the limits", ""]
    lines += table(["Corner", "Mode", "Band", "Codes lo hi", "Largest input within limits", "First device and pair over",
                    "Largest input without forward bias", "First forward junction"], summary(corners, results, modes))

    lines += ["", "## Each run", "",
              "The worst pair is the one nearest its limit; its peak in the first and second half of the window shows "
              "how far the slow bias nodes still moved.", ""]
    rows = []
    for corner in corners.values():
        for mode, band, level in ((mode, band, level) for mode in modes for band in BANDS for level in LEVELS):
            point = results.get((corner.name, mode, band, level))
            if point is None:
                rows.append([corner.name, mode, band, f"{level:g}", "failed", "", "", ""])
                continue
            device, pair, value, limit = point["pair"]
            junction, terminal, forward = point["junction"]
            rows.append([corner.name, mode, band, f"{level:g}", f"{device}, {PAIR_NAMES[pair]}",
                         f"{value:.3f} / {limit:g}", f"{point['halves'][0]:.3f} {point['halves'][1]:.3f}",
                         f"{junction}, {terminal} {forward:+.3f}"])
    lines += table(["Corner", "Mode", "Band", "Input dBm", "Worst pair", "Peak V / limit V", "Halves V",
                    "Most forward junction V"], rows)
    over = [(key, item) for key, point in results.items() if point for item in point["over"]]
    if over:
        lines += ["", "## Every pair over its limit", ""]
        lines += table(["Corner", "Mode", "Band", "Input dBm", "Device", "Pair", "Peak V"],
                       [[*key[:3], f"{key[3]:g}", item[0], PAIR_NAMES[item[1]], f"{item[2]:.3f}"] for key, item in over])
    if errors:
        lines += ["", "## Failed runs", ""] + [f"{' '.join(map(str, key))}: {error}" for key, error in errors.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    args = corner_arguments("python3 -m lna.ratings", __doc__, CORNERS, argv, workers=WORKERS)
    modes = ("low",) if args.low_gain else tuple(MODES)
    BUILD.mkdir(parents=True, exist_ok=True)
    started, clock = datetime.datetime.now(), time.monotonic()
    try:
        check_grids()
        limits = kit_limits()
        corners, results, errors = run_all(args.corners, limits, modes, args.workers, args.netlists)
    except (BenchError, TrimError, OSError) as error:
        print(f"ratings: {error}", file=sys.stderr)
        return 1
    command = command_line("make ratings", "lna.ratings", args)
    text = report(corners, results, errors, limits, started, time.monotonic() - clock, command, modes, args.netlists,
                  args.workers)
    (BUILD / "report.txt").write_text(text)
    print(text, end="")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
