"""Large-signal figures of the extracted amplifier at its trimmed codes: two-tone IIP3, input P1dB and 5.2 GHz
blocking, in high gain, and P1dB and blocking in low gain."""

import argparse
import datetime
import math
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import kit, model, rf, views
from .amplifier import TONE_SPACING
from .bench import BANDS, Session, read_columns
from .kit import BenchError
from .trim import TrimError

BUILD = kit.ROOT / "build" / "linearity"
DECK = "linearity_tones.sp"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
WORKERS = 4
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
RELTOL = 1e-4

# two tones 50 MHz apart, one common period of 20 ns after the settle
SPACING = TONE_SPACING
TWO_TONE_LEVELS = (-40.0, -35.0, -30.0)
QUOTED_LEVEL = -35.0
# The 2.4 GHz tanks ring for several nanoseconds after the tones start, and at -40 dBm that ring
# still reached the IM3 bins after 5 ns, so both bands settle for 10 ns.
TWO_TONE_SETTLE = 10e-9
TWO_TONE_STEP = {"2g4": 8e-12, "5g2": 4e-12}
SLOPE_TOLERANCE = 0.3
FLOOR_TOLERANCE_DB = 0.5
FLOOR_CORNER = "tt"
TIGHT_RELTOL = 1e-5

# single tone and blocker, two common periods of 2.4 and 5.2 GHz (2.5 ns each) after the settle
SETTLE = 10e-9
WINDOW = 5e-9
COMMON_PERIOD = 2.5e-9
COMPRESSION_STEP = {"2g4": 6.25e-12, "5g2": 6.25e-12}
SMALL_LEVEL = -40.0
COMPRESSION_LEVELS = (-26.0, -22.0, -18.0, -14.0, -10.0, -6.0)
BLOCKER_FREQUENCY = 2.4e9
DESIRED_FREQUENCY = 5.2e9
BLOCKER_LEVELS = (-30.0, -25.0, -20.0, -15.0)
BLOCKER_STEP = 6.25e-12

# Low gain. The shunts act after M1, so the stage's own compression is measured beside the
# output's, from the tone at D_CORE (M2's drain and the follower's gate), and the sweep goes on
# until both have fallen by 1 dB.
LOW_GAIN_CORNERS = ("tt", "ss_hot")
LOW_COMPRESSION_LEVELS = (-22.0, -18.0, -14.0, -10.0, -6.0, -2.0)
LOW_BLOCKER_CORNERS = ("tt",)
LOW_BLOCKER_LEVEL = -15.0
P1DB_RISE_DB = 6.0
BLOCKER_CHANGE_DB = 2.0


def check_grids():
    """Every settle and window must hold a whole number of steps, or the correlation leaks between tones."""
    spans = [(TWO_TONE_STEP[band] * scale, (TWO_TONE_SETTLE, 1 / SPACING)) for band in BANDS for scale in (1.0, 0.5)]
    spans += [(COMPRESSION_STEP[band], (SETTLE, COMMON_PERIOD, WINDOW)) for band in BANDS]
    spans += [(BLOCKER_STEP, (SETTLE, COMMON_PERIOD, WINDOW))]
    for step, times in spans:
        for span in times:
            if abs(span / step - round(span / step)) > 1e-6:
                raise BenchError(f"{span * 1e9:g} ns is not a whole number of {step * 1e12:g} ps steps")


def amplitude(level_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def available_dbm(peak):
    return 10 * math.log10(peak**2 / (8 * SOURCE_OHMS) / 1e-3)


def load_dbm(peak):
    return 10 * math.log10(peak**2 / (2 * LOAD_OHMS) / 1e-3)


class Corner:
    """The trimmed amplifier at one corner, with a fresh session for every job."""

    def __init__(self, name, build=BUILD, netlists=views.EXTRACTED):
        self.name = name
        self.folder = build / name
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / "trim.log", "w") as stream:
            trim_session = views.extracted_session(self.folder / "trim", name, stream, netlists=netlists)
            self.result = trim_session.trimmed()
        self.header, self.netlist = trim_session.header, trim_session.netlist
        self.codes = self.result.codes
        self.netlists = netlists
        self.runs = trim_session.count
        self.lock = threading.Lock()

    def session(self, job, gain=1):
        """A session at the trimmed codes, with GAIN high (1) or low (0)."""
        folder = self.folder / job
        folder.mkdir(parents=True, exist_ok=True)
        kit.spiceinit(folder)
        session = Session(folder, self.header, self.netlist, stream=open(folder / "runs.log", "w"))
        session.params = {"code_lo": self.codes[0], "code_hi": self.codes[1], "gain": gain}
        return session

    def tones(self, session, freq1, level1, freq2, level2, stop, step, reltol=RELTOL):
        """One transient; returns time, source EMF, output voltage and D_CORE's voltage on a uniform grid."""
        params = {"freq1": f"{freq1:.6g}", "amp1": f"{amplitude(level1) if level1 is not None else 0:.6g}",
                  "freq2": f"{freq2:.6g}", "amp2": f"{amplitude(level2) if level2 is not None else 0:.6g}",
                  "tstop": f"{stop:.6g}", "step": f"{step:.6g}", "reltol": f"{reltol:.6g}"}
        try:
            folder = session.run(DECK, **params)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice timed out in {session.folder}") from None
        finally:
            with self.lock:
                self.runs += 1
        return read_columns(folder / "tones.dat", 4)


# measurements

def tone_levels(record, frequency, start, period, stop=None):
    """Available input power and output power of one tone, in dBm."""
    time_axis, source, output = record[0], record[1], record[2]
    if stop is not None:
        keep = time_axis <= stop + 1e-15
        time_axis, source, output = time_axis[keep], source[keep], output[keep]
    source_peak = rf.tone_amplitude(time_axis, source, frequency, start, period)
    output_peak = rf.tone_amplitude(time_axis, output, frequency, start, period)
    return (available_dbm(source_peak) if source_peak > 0 else -math.inf), load_dbm(output_peak)


def stage_gain(record, frequency, start, period):
    """Gain in dB of one tone from the source's EMF to D_CORE."""
    time_axis, source, drain = record[0], record[1], record[3]
    source_peak = rf.tone_amplitude(time_axis, source, frequency, start, period)
    if not source_peak > 0:
        raise BenchError(f"the source holds no tone at {frequency / 1e9:g} GHz")
    return 20 * math.log10(rf.tone_amplitude(time_axis, drain, frequency, start, period) / source_peak)


def two_tone(corner, band, level, step_scale=1.0, reltol=RELTOL, job=None):
    f1 = BANDS[band]
    f2 = f1 + SPACING
    period = 1 / SPACING
    session = corner.session(job or f"twotone_{band}_{-level:g}")
    record = corner.tones(session, f1, level, f2, level, TWO_TONE_SETTLE + period, TWO_TONE_STEP[band] * step_scale, reltol)
    pin1, out1 = tone_levels(record, f1, TWO_TONE_SETTLE, period)
    pin2, out2 = tone_levels(record, f2, TWO_TONE_SETTLE, period)
    _, low = tone_levels(record, 2 * f1 - f2, TWO_TONE_SETTLE, period)
    _, high = tone_levels(record, 2 * f2 - f1, TWO_TONE_SETTLE, period)
    pin, fundamental = (pin1 + pin2) / 2, (out1 + out2) / 2
    return {"level": level, "pin": pin, "out": fundamental, "gain": fundamental - pin, "im3_low": low, "im3_high": high,
            "iip3_low": pin + (fundamental - low) / 2, "iip3_high": pin + (fundamental - high) / 2}


def slopes(points):
    """IM3 slope in dB/dB of each product between neighbouring levels."""
    found = []
    for lower, upper in zip(points, points[1:]):
        span = upper["pin"] - lower["pin"]
        found.append({"levels": (lower["level"], upper["level"]),
                      "low": (upper["im3_low"] - lower["im3_low"]) / span,
                      "high": (upper["im3_high"] - lower["im3_high"]) / span,
                      "fundamental": (upper["out"] - lower["out"]) / span})
    return found


def single_tone(corner, session, band, level):
    frequency = BANDS[band]
    record = corner.tones(session, frequency, level, 1e9, None, SETTLE + WINDOW, COMPRESSION_STEP[band])
    pin, out = tone_levels(record, frequency, SETTLE, COMMON_PERIOD)
    # drift of the slow bias nodes, from the two halves of the window
    _, first = tone_levels(record, frequency, SETTLE, COMMON_PERIOD, stop=SETTLE + COMMON_PERIOD)
    _, second = tone_levels(record, frequency, SETTLE + COMMON_PERIOD, COMMON_PERIOD)
    return {"level": level, "pin": pin, "gain": out - pin, "stage_gain": stage_gain(record, frequency, SETTLE, WINDOW),
            "drift": (second - first) / (COMMON_PERIOD * 1e9)}


def crossing(points, key):
    """The input level at which points[key] first reaches 1 dB, between the two points that bracket it,
    or None where no point reaches it."""
    points = sorted(points, key=lambda p: p["pin"])
    index = next((n for n, p in enumerate(points) if p[key] >= 1), None)
    if index is None:
        return None
    if index == 0:
        raise BenchError(f"the {key} is 1 dB or more at the lowest level")
    below, above = points[index - 1], points[index]
    weight = (1 - below[key]) / (above[key] - below[key])
    return below["pin"] + weight * (above["pin"] - below["pin"])


def between(points, key, pin):
    """points[key] at an input level, linearly between the points either side of it."""
    points = sorted(points, key=lambda p: p["pin"])
    for below, above in zip(points, points[1:]):
        if below["pin"] <= pin <= above["pin"]:
            weight = (pin - below["pin"]) / (above["pin"] - below["pin"])
            return below[key] + weight * (above[key] - below[key])
    raise BenchError(f"{pin:g} dBm lies outside the levels run")


def compression(corner, band, gain=1):
    """Input P1dB from a rising single-tone sweep, refined once between the levels that bracket 1 dB.

    In low gain the sweep goes on until the stage's gain to D_CORE has fallen by 1 dB as well, and
    that crossing is refined too."""
    levels = COMPRESSION_LEVELS if gain == 1 else LOW_COMPRESSION_LEVELS
    keys = ("compression",) if gain == 1 else ("compression", "stage_compression")
    session = corner.session(f"compression_{band}" if gain == 1 else f"compression_low_{band}", gain)
    reference = single_tone(corner, session, band, SMALL_LEVEL)

    def judged(point):
        return point | {"compression": reference["gain"] - point["gain"],
                        "stage_compression": reference["stage_gain"] - point["stage_gain"]}

    points = [judged(reference)]
    for level in levels:
        points.append(judged(single_tone(corner, session, band, level)))
        if all(any(p[key] >= 1 for p in points) for key in keys):
            break
    if not any(p["compression"] >= 1 for p in points):
        raise BenchError(f"{band}: no 1 dB compression up to {levels[-1]:g} dBm")
    for key in keys:
        ordered = sorted(points, key=lambda p: p["level"])
        index = next((n for n, p in enumerate(ordered) if p[key] >= 1), None)
        if index:
            points.append(judged(single_tone(corner, session, band, (ordered[index - 1]["level"] + ordered[index]["level"]) / 2)))
    points.sort(key=lambda p: p["pin"])
    p1db = crossing(points, "compression")
    above = next(p for p in points if p["compression"] >= 1)
    return {"points": points, "small_gain": reference["gain"], "p1db": p1db, "op1db": p1db + reference["gain"] - 1,
            "drift": above["drift"], "stage_small_gain": reference["stage_gain"],
            "stage_at_p1db": between(points, "stage_compression", p1db),
            "stage_p1db": crossing(points, "stage_compression"), "top_pin": points[-1]["pin"]}


def blocking(corner, level, gain=1):
    mode = "" if gain == 1 else "low_"
    session = corner.session(f"blocker_{mode}off" if level is None else f"blocker_{mode}{-level:g}", gain)
    record = corner.tones(session, BLOCKER_FREQUENCY, level, DESIRED_FREQUENCY, SMALL_LEVEL, SETTLE + WINDOW, BLOCKER_STEP)
    pin, out = tone_levels(record, DESIRED_FREQUENCY, SETTLE, COMMON_PERIOD)
    return {"level": level, "gain": out - pin}


def model_iip3(corner):
    """The model's IIP3 at the corner and codes of the transistor runs, in dBm."""
    built = model.at_corner(corner.name, extracted=corner.netlists == views.EXTRACTED, folder=corner.folder / "model")
    return {band: built.iip3(centre, *corner.codes)["dbm"] for band, centre in BANDS.items()}


# scheduling and report

def planned_runs(corners, low_only=False):
    low_chains = 2 * len([name for name in corners if name in LOW_GAIN_CORNERS])
    low_blockers = 2 * len([name for name in corners if name in LOW_BLOCKER_CORNERS])
    fewest, most = low_blockers + low_chains * 4, low_blockers + low_chains * (len(LOW_COMPRESSION_LEVELS) + 3)
    if low_only:
        return fewest, most
    fixed = len(corners) * (2 * len(TWO_TONE_LEVELS) + len(BLOCKER_LEVELS) + 1) + (2 if FLOOR_CORNER in corners else 0)
    chains = len(corners) * 2
    return fewest + fixed + chains * 3, most + fixed + chains * (len(COMPRESSION_LEVELS) + 2)


def low_gain_jobs(corners):
    found = []
    for band in ("5g2", "2g4"):
        for corner in corners.values():
            if corner.name in LOW_GAIN_CORNERS:
                found.append(((corner.name, "compression_low", band), lambda c=corner, b=band: compression(c, b, gain=0)))
    for corner in corners.values():
        if corner.name in LOW_BLOCKER_CORNERS:
            for level in (None, LOW_BLOCKER_LEVEL):
                found.append(((corner.name, "blocker_low", level), lambda c=corner, v=level: blocking(c, v, gain=0)))
    return found


def jobs(corners, low_only=False):
    """(key, callable) pairs, the longest first so that every worker stays busy to the end."""
    if low_only:
        return low_gain_jobs(corners)
    found = []
    for corner in corners.values():
        if corner.name == FLOOR_CORNER:
            for band in ("5g2", "2g4"):
                found.append(((corner.name, "floor", band), lambda c=corner, b=band: two_tone(
                    c, b, TWO_TONE_LEVELS[0], step_scale=0.5, reltol=TIGHT_RELTOL, job=f"floor_{b}")))
    for band in ("5g2", "2g4"):
        for corner in corners.values():
            found.append(((corner.name, "compression", band), lambda c=corner, b=band: compression(c, b)))
    found += low_gain_jobs(corners)
    for band in ("5g2", "2g4"):
        for corner in corners.values():
            for level in TWO_TONE_LEVELS:
                found.append(((corner.name, "twotone", band, level), lambda c=corner, b=band, v=level: two_tone(c, b, v)))
    for corner in corners.values():
        for level in (None, *BLOCKER_LEVELS):
            found.append(((corner.name, "blocker", level), lambda c=corner, v=level: blocking(c, v)))
    return found


def run_all(names, low_only=False, workers=WORKERS, netlists=views.EXTRACTED):
    if low_only and not set(names) & (set(LOW_GAIN_CORNERS) | set(LOW_BLOCKER_CORNERS)):
        raise BenchError(f"low gain is run at {', '.join(sorted(set(LOW_GAIN_CORNERS) | set(LOW_BLOCKER_CORNERS)))} only")
    with ThreadPoolExecutor(workers) as pool:
        trims = {name: pool.submit(Corner, name, BUILD, netlists) for name in names}
        corners = {name: future.result() for name, future in trims.items()}
        fewest, most = planned_runs(names, low_only)
        print(f"linearity: trimmed {', '.join(f'{c.name} at codes {c.codes[0]} {c.codes[1]}' for c in corners.values())}; "
              f"{fewest} to {most} transient runs follow on {workers} workers", flush=True)
        futures = {key: pool.submit(job) for key, job in jobs(corners, low_only)}
        results, errors = {}, {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (BenchError, ValueError, OSError) as error:
                errors[key] = str(error)
                print(f"linearity: {' '.join(map(str, key))} failed: {error}", file=sys.stderr, flush=True)
    return corners, results, errors


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def two_tone_section(corners, results, checks):
    lines = ["", "## Two-tone intermodulation", "",
             f"Tones at 2.400 and 2.450 GHz, and at 5.200 and 5.250 GHz, of equal level. Amplitudes by correlation over one "
             f"common period of {1e9 / SPACING:g} ns after {TWO_TONE_SETTLE * 1e9:g} ns of settling. Step "
             f"{TWO_TONE_STEP['2g4'] * 1e12:g} ps (2.4 GHz) and {TWO_TONE_STEP['5g2'] * 1e12:g} ps (5.2 GHz), reltol {RELTOL:g}. "
             "IM3 low is 2f1 - f2, IM3 high 2f2 - f1.", ""]
    rows, quoted = [], {}
    for corner in corners.values():
        for band in BANDS:
            points = [results.get((corner.name, "twotone", band, level)) for level in TWO_TONE_LEVELS]
            for point in points:
                if point:
                    rows.append([corner.name, band, f"{point['pin']:.2f}", f"{point['gain']:.2f}", f"{point['im3_low']:.2f}",
                                 f"{point['im3_high']:.2f}", f"{point['iip3_low']:.2f}", f"{point['iip3_high']:.2f}"])
            if not all(points):
                checks.append((f"{corner.name} {band} two-tone runs", False, "a run failed"))
                continue
            for slope in slopes(points):
                holds = all(abs(slope[side] - 3) <= SLOPE_TOLERANCE for side in ("low", "high"))
                checks.append((f"{corner.name} {band} IM3 slope {slope['levels'][0]:g} to {slope['levels'][1]:g} dBm", holds,
                               f"{slope['low']:.2f} and {slope['high']:.2f} dB/dB (fundamental {slope['fundamental']:.2f})"))
            point = points[TWO_TONE_LEVELS.index(QUOTED_LEVEL)]
            quoted[(corner.name, band)] = min(point["iip3_low"], point["iip3_high"])
    lines += table(["Corner", "Band", "Pin dBm", "Gain dB", "IM3 low dBm", "IM3 high dBm", "IIP3 low dBm", "IIP3 high dBm"], rows)
    lines += ["", f"IIP3 quoted from {QUOTED_LEVEL:g} dBm a tone, the lower of the two products:", ""]
    lines += table(["Corner", "IIP3 2.4 GHz (dBm)", "IIP3 5.2 GHz (dBm)"],
                   [[c.name] + [f"{quoted[(c.name, band)]:.2f}" if (c.name, band) in quoted else "not run" for band in BANDS]
                    for c in corners.values()])

    lines += ["", f"Numerical floor at {FLOOR_CORNER}, {TWO_TONE_LEVELS[0]:g} dBm a tone: the step halved and reltol "
              f"{TIGHT_RELTOL:g} must move each IM3 product by at most {FLOOR_TOLERANCE_DB:g} dB.", ""]
    rows = []
    for band in BANDS:
        tight = results.get((FLOOR_CORNER, "floor", band))
        nominal = results.get((FLOOR_CORNER, "twotone", band, TWO_TONE_LEVELS[0]))
        if FLOOR_CORNER not in corners:
            continue
        if not (tight and nominal):
            checks.append((f"{FLOOR_CORNER} {band} numerical floor", False, "a run failed"))
            continue
        moves = {side: tight[side] - nominal[side] for side in ("im3_low", "im3_high", "out")}
        rows.append([band, f"{TWO_TONE_STEP[band] * 1e12:g} / {TWO_TONE_STEP[band] * 0.5e12:g}",
                     f"{nominal['im3_low']:.2f} / {tight['im3_low']:.2f}", f"{nominal['im3_high']:.2f} / {tight['im3_high']:.2f}",
                     f"{moves['out']:+.3f}"])
        holds = max(abs(moves["im3_low"]), abs(moves["im3_high"])) <= FLOOR_TOLERANCE_DB
        checks.append((f"{FLOOR_CORNER} {band} numerical floor", holds,
                       f"IM3 moved {moves['im3_low']:+.2f} and {moves['im3_high']:+.2f} dB"))
    lines += table(["Band", "Step ps, nominal / tight", "IM3 low dBm", "IM3 high dBm", "Fundamental moved dB"], rows)
    return lines, quoted


def compression_text(levels):
    return (f"One tone at band centre, rising from {SMALL_LEVEL:g} dBm (the small-signal reference) through "
            f"{', '.join(f'{v:g}' for v in levels)} dBm")


def sweep_line(name, band, found):
    return f"{name} {band}: " + ", ".join(f"{p['pin']:.1f} dBm {p['compression']:+.2f} dB (stage {p['stage_compression']:+.2f})"
                                         for p in found["points"])


def compression_section(corners, results, errors, checks):
    lines = ["", "## Input 1 dB compression", "",
             f"{compression_text(COMPRESSION_LEVELS)} until the gain has fallen by 1 dB, then once between the two "
             f"last levels, with linear interpolation between the points that bracket 1 dB. {SETTLE * 1e9:g} ns of settling, "
             f"then {WINDOW * 1e9:g} ns. Step {COMPRESSION_STEP['2g4'] * 1e12:g} ps (2.4 GHz) and "
             f"{COMPRESSION_STEP['5g2'] * 1e12:g} ps (5.2 GHz). The drift column gives how fast the gain still moved over the "
             "window at the first level past 1 dB, because the buffer's sink-gate filter and the gate bias settle over tens "
             "of nanoseconds. The stage column is the compression of the tone at D_CORE (M2's drain and the follower's gate) "
             "at the input P1dB, with the tanks and the follower loading it as in use.", ""]
    rows, sweeps = [], []
    for corner in corners.values():
        for band in BANDS:
            found = results.get((corner.name, "compression", band))
            if not found:
                checks.append((f"{corner.name} {band} P1dB", False, errors.get((corner.name, "compression", band), "not run")))
                continue
            rows.append([corner.name, band, f"{found['small_gain']:.2f}", f"{found['p1db']:.2f}", f"{found['op1db']:.2f}",
                         f"{found['stage_at_p1db']:.2f}", f"{found['drift']:+.4f}"])
            sweeps.append(sweep_line(corner.name, band, found))
    lines += table(["Corner", "Band", "Small-signal gain dB", "Input P1dB dBm", "Output P1dB dBm",
                    "Stage compression at the input P1dB dB", "Drift dB/ns"], rows)
    lines += ["", "Compression at each level:", ""] + sweeps
    return lines


def blocker_section(corners, results, errors, checks):
    lines = ["", "## 5.2 GHz gain under a 2.4 GHz blocker", "",
             f"A {SMALL_LEVEL:g} dBm tone at 5.2 GHz with a blocker at 2.4 GHz, {SETTLE * 1e9:g} ns of settling, then "
             f"{WINDOW * 1e9:g} ns, step {BLOCKER_STEP * 1e12:g} ps.", ""]
    rows = []
    for corner in corners.values():
        reference = results.get((corner.name, "blocker", None))
        for level in (None, *BLOCKER_LEVELS):
            found = results.get((corner.name, "blocker", level))
            if not found:
                checks.append((f"{corner.name} blocker {'off' if level is None else level}", False, errors.get((corner.name, "blocker", level), "not run")))
                continue
            change = f"{found['gain'] - reference['gain']:+.2f}" if reference else ""
            rows.append([corner.name, "none" if level is None else f"{level:g}", f"{found['gain']:.2f}", change])
    lines += table(["Corner", "Blocker dBm", "5.2 GHz gain dB", "Change dB"], rows)
    return lines


def model_section(models, quoted, checks):
    lines = ["", "## Transistors against the model", ""]
    for name, found in models.items():
        if isinstance(found, str):
            lines.append(f"{name}: the model's IIP3 was not computed: {found}")
            checks.append((f"{name} model comparison", False, found))
            continue
        for band in BANDS:
            if (name, band) in quoted:
                lines.append(f"{name} {band}: model {found[band]:.2f} dBm, transistors {quoted[(name, band)]:.2f} dBm, "
                             f"difference {found[band] - quoted[(name, band)]:+.2f} dB")
    return lines


def low_gain_section(corners, results, errors, checks, low_only):
    lines = ["", "## Low gain", "",
             f"GAIN low at the codes that the trim picked in high gain. {compression_text(LOW_COMPRESSION_LEVELS)} until the "
             "gain to the load and the stage's gain to D_CORE (M2's drain and the follower's gate) have both fallen by 1 dB, "
             "then once between the levels that bracket each crossing, with the settling, window and steps of high gain. The "
             "stage's figures come from the same runs, so the tanks, the shunts and the follower load D_CORE as in use. "
             f"Low gain's input P1dB must lie {P1DB_RISE_DB:g} dB or more above high gain's at {' and '.join(LOW_GAIN_CORNERS)}.",
             ""]
    rows, sweeps = [], []
    for corner in corners.values():
        if corner.name not in LOW_GAIN_CORNERS:
            continue
        for band in BANDS:
            found = results.get((corner.name, "compression_low", band))
            if not found:
                checks.append((f"{corner.name} {band} low-gain P1dB", False,
                               errors.get((corner.name, "compression_low", band), "not run")))
                continue
            high = results.get((corner.name, "compression", band))
            stage = (f"{found['stage_p1db']:.2f}" if found["stage_p1db"] is not None
                     else f"above {found['top_pin']:.1f}")
            rise = found["p1db"] - high["p1db"] if high else None
            rows.append([corner.name, band, f"{found['small_gain']:.2f}", f"{found['p1db']:.2f}", f"{found['op1db']:.2f}",
                         f"{high['p1db']:.2f}" if high else "not run", f"{rise:+.2f}" if high else "",
                         f"{found['stage_at_p1db']:.2f}", stage, f"{found['drift']:+.4f}"])
            sweeps.append(sweep_line(corner.name, band, found))
            if high:
                checks.append((f"{corner.name} {band} low-gain P1dB at least {P1DB_RISE_DB:g} dB above high gain's",
                               rise >= P1DB_RISE_DB, f"{found['p1db']:.2f} against {high['p1db']:.2f} dBm"))
            elif not low_only:
                checks.append((f"{corner.name} {band} low-gain P1dB against high gain's", False,
                               errors.get((corner.name, "compression", band), "high gain not run")))
    lines += table(["Corner", "Band", "Small-signal gain dB", "Input P1dB dBm", "Output P1dB dBm", "High gain's input P1dB dBm",
                    "Rise dB", "Stage compression at the input P1dB dB", "Stage's input P1dB dBm", "Drift dB/ns"], rows)
    lines += ["", "Output compression, and the stage's, at each level:", ""] + sweeps

    lines += ["", f"The {DESIRED_FREQUENCY / 1e9:g} GHz gain in low gain with a {LOW_BLOCKER_LEVEL:g} dBm blocker at "
              f"{BLOCKER_FREQUENCY / 1e9:g} GHz, against low gain without it, must stay within {BLOCKER_CHANGE_DB:g} dB. "
              "Tones, settling and step as in high gain.", ""]
    rows = []
    for corner in corners.values():
        if corner.name not in LOW_BLOCKER_CORNERS:
            continue
        reference = results.get((corner.name, "blocker_low", None))
        blocked = results.get((corner.name, "blocker_low", LOW_BLOCKER_LEVEL))
        for level, found in ((None, reference), (LOW_BLOCKER_LEVEL, blocked)):
            if found:
                change = f"{found['gain'] - reference['gain']:+.2f}" if reference else ""
                rows.append([corner.name, "none" if level is None else f"{level:g}", f"{found['gain']:.2f}", change])
        if reference and blocked:
            change = blocked["gain"] - reference["gain"]
            checks.append((f"{corner.name} low-gain 5.2 GHz gain under a {LOW_BLOCKER_LEVEL:g} dBm blocker",
                           abs(change) <= BLOCKER_CHANGE_DB, f"{change:+.2f} dB"))
        else:
            failed = [errors.get((corner.name, "blocker_low", level), "not run") for level in (None, LOW_BLOCKER_LEVEL)]
            checks.append((f"{corner.name} low-gain blocker", False, "; ".join(failed)))
    lines += table(["Corner", "Blocker dBm", "5.2 GHz gain dB", "Change dB"], rows)
    return lines


def netlist_text(netlists):
    return netlists.relative_to(kit.ROOT) if netlists.is_relative_to(kit.ROOT) else netlists


def report(corners, results, errors, models, started, elapsed, command, low_only=False, netlists=views.EXTRACTED,
           workers=WORKERS):
    checks = []
    extracted = netlists == views.EXTRACTED
    lines = [
        f"Linearity of the concurrent 2.4/5.2 GHz LNA, {'extracted' if extracted else 'schematic'}, at its trimmed codes",
        "",
        f"Run on {started:%Y-%m-%d} from {started:%H:%M} by {command}, {sum(c.runs for c in corners.values())} ngspice runs "
        f"(trims included) on {workers} workers in {elapsed / 60:.1f} min.",
        f"Netlists: the six blocks from {netlist_text(netlists)} with the top level's inductors and wire estimates, the package "
        "(1 nH, 0.2 ohm), a 50 ohm source and a 50 ohm load (benches/linearity_tones.sp). Input levels are the available "
        "power of the source, per tone, and output levels the power in the load.",
        "",
    ]
    if low_only:
        lines += ["A partial run of low gain alone, so nothing in it is compared with high gain.", ""]
    lines += table(["Corner", "Codes lo hi", "S21 peaks at these codes (GHz)"],
                   [[c.name, f"{c.codes[0]} {c.codes[1]}", f"{c.result.peaks[0] / 1e9:.4f} {c.result.peaks[1] / 1e9:.4f}"]
                    for c in corners.values()])
    if not low_only:
        section, quoted = two_tone_section(corners, results, checks)
        lines += section
        lines += compression_section(corners, results, errors, checks)
        lines += blocker_section(corners, results, errors, checks)
    lines += low_gain_section(corners, results, errors, checks, low_only)
    if not low_only:
        lines += model_section(models, quoted, checks)

    lines += ["", "## Checks", ""]
    lines += [f"{'PASS' if holds else 'FAIL'}  {what}: {detail}" for what, holds, detail in checks]
    if errors:
        lines += ["", "## Failed runs", ""] + [f"{' '.join(map(str, key))}: {error}" for key, error in errors.items()]
    return "\n".join(lines) + "\n", all(holds for _, holds, _ in checks) and not errors


def corner_arguments(prog, description, default, argv, workers=WORKERS):
    """The corners named on the command line, each one of the specification's, and the run's options."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("corners", nargs="*", default=list(default))
    parser.add_argument("--low-gain", action="store_true", help="low gain alone, for a quick look")
    parser.add_argument("--workers", type=int, default=workers, help=f"ngspice runs at once (default {workers})")
    parser.add_argument("--schematic", action="store_true", help="the blocks as drawn in cells/ rather than extracted")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.corners) - set(kit.corners()))
    if unknown:
        parser.error(f"no corner {', '.join(unknown)}")
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    args.netlists = kit.ROOT / "cells" if args.schematic else views.EXTRACTED
    return args


def command_line(target, module, args):
    """How the run was started, for the report's first lines."""
    options = (["--low-gain"] if args.low_gain else []) + (["--schematic"] if args.schematic else [])
    options += [f"--workers {args.workers}"] if args.workers != WORKERS else []
    words = " ".join(options + list(args.corners))
    if options:
        return f"python3 -m {module} {words}"
    return f"{target} (python3 -m {module} {words})"


def main(argv=None):
    args = corner_arguments("python3 -m lna.linearity", __doc__, CORNERS, argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    started, clock = datetime.datetime.now(), time.monotonic()
    try:
        check_grids()
        corners, results, errors = run_all(args.corners, args.low_gain, args.workers, args.netlists)
    except (BenchError, TrimError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    models = {}
    if not args.low_gain:
        for corner in corners.values():
            try:
                models[corner.name] = model_iip3(corner)
            except Exception as error:  # a failing model is reported beside the transistors' figures
                models[corner.name] = f"{type(error).__name__}: {error}"
    text, passed = report(corners, results, errors, models, started, time.monotonic() - clock,
                          command_line("make linearity", "lna.linearity", args), args.low_gain, args.netlists, args.workers)
    (BUILD / "report.txt").write_text(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
