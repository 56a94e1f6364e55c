"""Bench driver: composes each deck, runs ngspice afresh for every measurement and prints the figures."""

import argparse
import io
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, rf, trim
from .amplifier import Model, to_json
from .equations import CODES, MID_CODE
from .kit import BenchError, check_log
from .parameters import simulate
from .wrdata import read_columns

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAF_CELLS = ("lna_bias", "lna_stage", "lna_bank_lo", "lna_bank_hi", "lna_buffer", "lna_decap")
BANDS = {"2g4": 2.4e9, "5g2": 5.2e9}

# WLAN channels of each band, and the coarsest grid on which a band's worst point is read
BAND_EDGES = {"2g4": (2.400e9, 2.4835e9), "5g2": (5.150e9, 5.350e9)}
BAND_STEP = 10e6

def read_sparameters(path):
    """Frequency, S11, S12, S21 and S22 from the sparam bench's data file."""
    frequency, *parts = read_columns(path, 9)
    s11, s12, s21, s22 = (parts[2 * n] + 1j * parts[2 * n + 1] for n in range(4))
    return frequency, s11, s12, s21, s22


class Session:
    """One bench run in one folder: the corner's header, the circuit's netlist, and fresh ngspice runs."""

    def __init__(self, folder, header, netlist, stream=sys.stdout, benches=BENCHES, corner=None):
        self.folder, self.header, self.netlist, self.stream = Path(folder), Path(header), Path(netlist), stream
        self.benches = Path(benches)
        self.corner = corner
        self.params = {}
        self.count = 0
        self.responses = {}

    @classmethod
    def from_environment(cls, bench, corner="tt"):
        if "SIGNOFF_HEADER" in os.environ:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       corner=os.environ.get("SIGNOFF_CORNER"))

        # by hand, outside signoff
        return cls.by_hand(ROOT / "build" / "bench" / corner / bench, corner, [ROOT / "cells" / f"{name}.spice" for name in LEAF_CELLS])

    @classmethod
    def by_hand(cls, folder, corner, sources, stream=sys.stdout, options=False):
        """A session outside signoff in folder: the corner's header, with the configuration's [spice]
        options where asked, and the block netlists in sources."""
        folder = Path(folder)
        if missing := [str(path) for path in sources if not Path(path).exists()]:
            raise BenchError(f"no netlist {', '.join(missing)}; run make first")
        folder.mkdir(parents=True, exist_ok=True)
        kit.spiceinit(folder)
        (folder / "header.spice").write_text(f"* {corner}\n" + kit.header(corner) + (kit.spice_options() if options else ""))
        (folder / "cells.spice").write_text("".join(Path(path).read_text() for path in sources))
        return cls(folder, folder / "header.spice", folder / "cells.spice", stream=stream, corner=corner)

    def compose(self, deck, params):
        """The deck with the header and netlist ahead of it, its includes made absolute, and params set last."""
        source = self.benches / deck
        lines = kit.absolute_includes(source.read_text(), source.parent).split("\n")
        body = []
        for line in lines[1:]:
            if line.strip().lower() == ".end":
                break
            body.append(line)
        overrides = [f".param {name}={value}" for name, value in params.items()]
        return "\n".join([lines[0], f'.include "{self.header}"', f'.include "{self.netlist}"', *body, *overrides, ".end", ""])

    def run(self, deck, **params):
        """Run one deck afresh, stream its whole log, and return the folder it wrote into."""
        self.count += 1
        folder = self.folder / f"run{self.count:02d}_{Path(deck).stem}"
        folder.mkdir(parents=True, exist_ok=True)
        if (self.folder / ".spiceinit").exists():
            (folder / ".spiceinit").write_text((self.folder / ".spiceinit").read_text())
        params = self.params | params
        (folder / "deck.sp").write_text(self.compose(deck, params))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
        log = done.stdout + done.stderr
        (folder / "deck.log").write_text(log)
        print(f"--- ngspice {deck} {' '.join(f'{k}:{v}' for k, v in params.items())}", file=self.stream)
        print(log, file=self.stream, flush=True)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode} on {deck}")
        check_log(log)
        return folder

    # measurements

    def response(self, code_lo, code_hi, **params):
        """S21 from 1.6 to 7.5 GHz at one pair of codes, run once a pair for the session's parameters and params."""
        key = (code_lo, code_hi, tuple(sorted((self.params | params).items())))
        if key not in self.responses:
            folder = self.run("response.sp", code_lo=code_lo, code_hi=code_hi, **params)
            frequency, real, imaginary = read_columns(folder / "response.dat", 3)
            self.responses[key] = (frequency, real + 1j * imaginary)
        return self.responses[key]

    def sparameters(self, code_lo, code_hi, **params):
        folder = self.run("sparam.sp", code_lo=code_lo, code_hi=code_hi, **params)
        return read_sparameters(folder / "sparam.dat")

    def trimmed(self):
        return trim.trim(self.response, trim.TankLaw.from_model(), log=self.stream)


def at(frequency, values, wanted):
    """The complex value at one frequency, interpolated on the sweep."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise BenchError(f"{wanted:g} Hz lies outside the sweep")
    return np.interp(wanted, frequency, values.real) + 1j * np.interp(wanted, frequency, values.imag)


def band_worst(frequency, values, band):
    """The largest value over one band and the frequency where it falls. The sweep must run from the
    band's lower edge to its upper edge on rising steps of BAND_STEP or less."""
    low, high = BAND_EDGES[band]
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise BenchError(f"the {band} band sweep needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BenchError(f"the {band} band sweep holds a value that is not finite")
    if abs(frequency[0] - low) > 1e3 or abs(frequency[-1] - high) > 1e3:
        raise BenchError(f"the {band} band sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                         f"not from {low / 1e9:g} to {high / 1e9:g} GHz")
    step = np.diff(frequency)
    if np.any(step <= 0) or np.max(step) > BAND_STEP * (1 + 1e-9):
        raise BenchError(f"the {band} band sweep does not rise in steps of {BAND_STEP / 1e6:g} MHz or less")
    index = int(np.argmax(values))
    return float(values[index]), float(frequency[index])


def match_figures(folder, tag=""):
    """S11 in dB at each band centre from a sparam run's main sweep, and its worst over each band
    from the run's band sweeps, with where it falls."""
    frequency, s11, *_ = read_sparameters(Path(folder) / "sparam.dat")
    found = {}
    for band, centre in BANDS.items():
        found[f"s11{tag}_{band}_db"] = float(rf.db20(at(frequency, s11, centre)))
        grid, real, imaginary, *_ = read_columns(Path(folder) / f"sparam_{band}.dat", 5)
        worst_db, where = band_worst(grid, rf.db20(real + 1j * imaginary), band)
        found[f"s11{tag}_band_{band}_db"], found[f"s11{tag}_band_{band}_ghz"] = worst_db, where / 1e9
    return found


def figures_sparam(session):
    codes = session.trimmed().codes
    folder = session.run("sparam.sp", code_lo=codes[0], code_hi=codes[1])
    frequency, s11, s12, s21, s22 = read_sparameters(folder / "sparam.dat")
    found = match_figures(folder)
    for band, centre in BANDS.items():
        found[f"s21_{band}_db"] = rf.db20(at(frequency, s21, centre))
    mu = rf.mu_factor(s11, s12, s21, s22)
    found["mu_min"] = float(np.min(mu))
    found["mu_min_inband"] = float(np.min(mu[frequency >= 1e9]))

    # design figures: the same amplifier behind twice the bond wire's inductance, and with 0.5 nH
    # in the IP's down-bonds
    frequency, *parameters = session.sparameters(*codes, lsupply="2n")
    found["mu_min_2nh"] = float(np.min(rf.mu_factor(*parameters)))
    frequency, *parameters = session.sparameters(*codes, lground="0.5n")
    found["mu_min_ground_0n5"] = float(np.min(rf.mu_factor(*parameters)))
    found["code_lo"], found["code_hi"] = codes
    return found


def figures_noise(session):
    codes = session.trimmed().codes
    found = noise_figures(session, codes)
    found["code_lo"], found["code_hi"] = codes
    return found


def noise_figures(session, codes, tag="", **params):
    """NF in dB at each band centre from the noise deck at codes, and its worst over each band from
    the deck's band sweeps, with where it falls."""
    folder = session.run("noise.sp", code_lo=codes[0], code_hi=codes[1], **params)
    frequency, input_noise = read_columns(folder / "noise.dat", 2)
    found = {}
    for band, centre in BANDS.items():
        index = int(np.argmin(np.abs(frequency - centre)))
        if abs(frequency[index] - centre) > 1e6:
            raise BenchError(f"the noise sweep has no point at {centre:g} Hz")
        found[f"nf{tag}_{band}_db"] = float(rf.noise_figure_db(input_noise[index] ** 2, 1.0))
        grid, band_noise = read_columns(folder / f"noise_{band}.dat", 2)
        worst_db, where = band_worst(grid, rf.noise_figure_db(band_noise**2, 1.0), band)
        found[f"nf{tag}_band_{band}_db"], found[f"nf{tag}_band_{band}_ghz"] = worst_db, where / 1e9
    return found


def figures_noise_parameters(session):
    """NFmin, Rn and Gamma_opt at RFIN in both bands, package and input network included (design figures)."""
    codes = session.trimmed().codes
    found = {}
    for band, centre in BANDS.items():
        omega = 2 * np.pi * centre
        admittances, factors = [], []
        for gamma in rf.NOISE_SOURCES:
            z = 50 * (1 + gamma) / (1 - gamma)
            inductance = max(z.imag, 0.0) / omega + 1e-15
            capacitance = 1 / (omega * -z.imag) if z.imag < 0 else 1.0
            folder = session.run("noise_source.sp", code_lo=codes[0], code_hi=codes[1], fnoise=centre,
                                 rsource=f"{z.real:.6g}", lsource=f"{inductance:.6g}", csource=f"{capacitance:.6g}")
            noise = kit.figures((folder / "deck.log").read_text())["input_noise"]
            admittances.append(1 / z)
            factors.append(1 + noise**2 / (4 * rf.BOLTZMANN * rf.T0 * z.real))
        f_min, rn, y_opt = rf.noise_parameters(admittances, factors)
        gamma_opt = (1 - 50 * y_opt) / (1 + 50 * y_opt)
        found[f"nfmin_{band}_db"] = 10 * np.log10(f_min)
        found[f"nf50_{band}_db"] = 10 * np.log10(factors[0])
        found[f"nf_above_nfmin_{band}_db"] = found[f"nf50_{band}_db"] - found[f"nfmin_{band}_db"]
        found[f"rn_{band}_ohm"] = rn
        found[f"gamma_opt_{band}_mag"] = abs(gamma_opt)
        found[f"gamma_opt_{band}_deg"] = np.degrees(np.angle(gamma_opt))
    found["code_lo"], found["code_hi"] = codes
    return found


def driver_shift(session, code_lo=4, code_hi=4):
    """Peak frequency (%) and S21 (dB) at both band centres with the trim pins driven from 1 Mohm
    against the fixture's own 1 mohm, at one pair of codes."""
    measured = []
    for params in ({}, {"rtrim": "1meg"}):
        frequency, s21 = session.response(code_lo, code_hi, **params)
        measured.append((trim.peaks(frequency, s21), [rf.db20(at(frequency, s21, centre)) for centre in BANDS.values()]))
    (peaks_low, gains_low), (peaks_high, gains_high) = measured
    found = {}
    for index, band in enumerate(BANDS):
        found[f"driver_peak_shift_{band}_pct"] = abs(peaks_high[index] / peaks_low[index] - 1) * 100
        found[f"driver_s21_shift_{band}_db"] = abs(gains_high[index] - gains_low[index])
    return found


def figures_trim(session):
    result = session.trimmed()
    found = {f"untrimmed_error_{band}_pct": abs(error) for band, error in zip(BANDS, result.untrimmed_errors)}
    found |= {f"peak_error_{band}_pct": abs(error) for band, error in zip(BANDS, result.errors)}
    found["code_lo"], found["code_hi"] = result.codes
    found["measurements"] = result.measurements

    # the banks' tuning against the trim pins' driver, at tt alone since it costs two runs
    if session.corner == "tt":
        found |= driver_shift(session)
    return found


def figures_twotone(session):
    codes = session.trimmed().codes
    frequency, s21 = session.response(*codes)
    folder = session.run("twotone.sp", code_lo=codes[0], code_hi=codes[1])
    time, source, output = read_columns(folder / "twotone.dat", 3)
    period = 2.5e-9
    settle = 5e-9
    found, gains = {}, []
    for band, centre in BANDS.items():
        tone_in = rf.tone_amplitude(time, source, centre, settle, period)
        tone_out = rf.tone_amplitude(time, output, centre, settle, period)
        gain = float(rf.db20(2 * tone_out / tone_in))
        ac_gain = float(rf.db20(at(frequency, s21, centre)))
        found[f"tone_gain_{band}_db"] = gain
        found[f"tone_error_{band}_db"] = abs(gain - ac_gain)
        gains.append(gain)
    found["tone_gain_min_db"] = min(gains)
    found["code_lo"], found["code_hi"] = codes
    return found


def figures_model(session):
    """The model built from this corner's block runs, in both forms and both modes, against the
    transistors at the trimmed codes."""
    built = Model(simulate(session))
    built.save(session.folder / "model_parameters.json")
    codes = session.trimmed().codes
    found = {}
    for mode, tag, params in (("high", "", {}), ("low", "_low", {"gain": 0})):
        frequency, s11, _, s21, _ = session.sparameters(*codes, **params)
        for band, centre in BANDS.items():
            predicted = built.response([centre], *codes, mode)
            linearity = built.iip3(centre, *codes, mode)
            found[f"s21{tag}_model_{band}_db"] = float(rf.db20(predicted["s21"][0]))
            found[f"s21{tag}_{band}_db"] = float(rf.db20(at(frequency, s21, centre)))
            found[f"s21{tag}_error_{band}_db"] = abs(found[f"s21{tag}_model_{band}_db"] - found[f"s21{tag}_{band}_db"])
            found[f"s11{tag}_model_{band}_db"] = float(rf.db20(predicted["s11"][0]))
            found[f"s11{tag}_{band}_db"] = float(rf.db20(at(frequency, s11, centre)))
            found[f"nf{tag}_model_{band}_db"] = float(predicted["nf_db"][0])
            found[f"iip3{tag}_{band}_dbm"] = linearity["dbm"]
            found[f"iip3{tag}_stage_{band}_dbm"] = linearity["stage_dbm"]
            found[f"iip3{tag}_follower_{band}_dbm"] = linearity["follower_dbm"]

            # band-centre form, scalars at the centre
            scalar = built.centre_response(centre, *codes, mode)
            found[f"s21{tag}_centre_{band}_db"] = float(rf.db20(scalar["s21"]))
            found[f"s21{tag}_centre_error_{band}_db"] = abs(found[f"s21{tag}_centre_{band}_db"] - found[f"s21{tag}_{band}_db"])
            found[f"s11{tag}_centre_{band}_db"] = float(rf.db20(scalar["s11"]))
            found[f"nf{tag}_centre_{band}_db"] = float(scalar["nf_db"])
    found["peak_lo_model_ghz"], found["peak_hi_model_ghz"] = (peak / 1e9 for peak in built.peaks(*codes))
    for band, centre in BANDS.items():
        (session.folder / f"model_centre_{band}.json").write_text(to_json(built.centre(centre)) + "\n")

    # each bank against its code with the other at code 4, for the datasheet, and the transistors
    # beside the model at tt alone, since every code costs a response run
    for band, index in (("lo", 0), ("hi", 1)):
        for code in CODES:
            pair = (code, MID_CODE) if band == "lo" else (MID_CODE, code)
            found[f"peak_{band}_code{code}_model_ghz"] = built.peaks(*pair)[index] / 1e9
            if session.corner == "tt":
                found[f"peak_{band}_code{code}_ghz"] = trim.peaks(*session.response(*pair))[index] / 1e9
    found["code_lo"], found["code_hi"] = codes
    found["ngspice_runs"] = session.count
    return found


# low-gain mode

# The toggle's ramp starts at 0.5 ns and each run stops 100 ns later, so the tones' window is the
# whole 2.5 ns period that ends there. Its final value is the tone gain of a short run held in the
# final mode, windowed after 10 ns, because a 10 ps step puts the transient 0.20 dB below AC at
# 5.2 GHz at ss_cold (0.08 dB with 4 ps, schematic), and the same step in both runs cancels that.
SETTLING_TOGGLE = 0.5e-9
SETTLING_TIME = 100e-9
SETTLING_HELD = 10e-9
SETTLING_WINDOW = 2.5e-9
SETTLING_STEP = 10e-12
SETTLING_TOLERANCE = 0.5
MODES = {"high": 1, "low": 0}
# the mode that each toggle run starts from and the one it ends in
DIRECTIONS = {"to_low": ("high", "low"), "to_high": ("low", "high")}


def checked_sweep(frequency, s21):
    frequency, s21 = np.asarray(frequency, dtype=float), np.asarray(s21)
    if frequency.ndim != 1 or frequency.shape != s21.shape or frequency.size < 3:
        raise BenchError("a sweep needs one S21 value at each of three or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21))):
        raise BenchError("the sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the sweep's frequencies do not rise")
    return frequency, s21


def centre_gains(frequency, s21):
    """S21 in dB at each band centre."""
    frequency, s21 = checked_sweep(frequency, s21)
    return {band: float(rf.db20(at(frequency, s21, centre))) for band, centre in BANDS.items()}


def gain_steps(high, low):
    """S21 at high gain less S21 at low gain at each band centre, in dB, from two (frequency, s21) sweeps."""
    high_gains, low_gains = centre_gains(*high), centre_gains(*low)
    return {band: high_gains[band] - low_gains[band] for band in BANDS}


def window_peak_db(frequency, magnitude_db):
    """The largest value, refined by a parabola through the top three points when it lies inside."""
    index = int(np.argmax(magnitude_db))
    if 0 < index < len(frequency) - 1:
        curvature, slope, value = np.polyfit(frequency[index - 1:index + 2] - frequency[index], magnitude_db[index - 1:index + 2], 2)
        if curvature < 0:
            return float(value - slope**2 / (4 * curvature))
    return float(magnitude_db[index])


def peak_drops(frequency, s21):
    """Each band's S21 peak in its trim window, below or above trim.SPLIT, less S21 at its centre, in dB.

    A response that still rises at the window's edge takes the edge as its peak."""
    frequency, s21 = checked_sweep(frequency, s21)
    magnitude = rf.db20(s21)
    found = {}
    for band, centre in BANDS.items():
        window = frequency < trim.SPLIT if centre < trim.SPLIT else frequency >= trim.SPLIT
        if np.count_nonzero(window) < 3 or not frequency[window][0] <= centre <= frequency[window][-1]:
            raise BenchError(f"the sweep does not span the window of {centre / 1e9:g} GHz")
        found[band] = window_peak_db(frequency[window], magnitude[window]) - float(rf.db20(at(frequency, s21, centre)))
    return found


def settled_gain(record, frequency, stop, period=SETTLING_WINDOW):
    """Tone gain in dB from the source's EMF to the load over the whole period that ends at stop."""
    time_axis, source, output = (np.asarray(part, dtype=float) for part in record)
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise BenchError("the record holds a value that is not finite")
    if time_axis.size < 2 or time_axis[-1] < stop - 1e-15:
        raise BenchError(f"the record ends before {stop * 1e9:g} ns")
    keep = time_axis <= stop + 1e-15
    tone_in = rf.tone_amplitude(time_axis[keep], source[keep], frequency, stop - period, period)
    tone_out = rf.tone_amplitude(time_axis[keep], output[keep], frequency, stop - period, period)
    if not tone_in > 1e-9:
        raise BenchError(f"the source holds no tone at {frequency / 1e9:g} GHz")
    return float(rf.db20(2 * tone_out / tone_in))


def settling_time(record, frequency, toggle, stop, final_db, tolerance):
    """Time from the toggle to the end of the first whole period after which the tone gain of every
    period up to stop stays within tolerance (dB) of final_db."""
    periods = int(round((stop - toggle) / SETTLING_WINDOW))
    if periods < 1 or abs(toggle + periods * SETTLING_WINDOW - stop) > 1e-15:
        raise BenchError("the run does not end a whole number of periods after the toggle")
    settled = periods
    for count in range(periods, 0, -1):
        if abs(settled_gain(record, frequency, toggle + count * SETTLING_WINDOW) - final_db) > tolerance:
            break
        settled = count - 1
    if settled == periods:
        raise BenchError(f"the tone at {frequency / 1e9:g} GHz is not within {tolerance:g} dB of its final value at the end of the run")
    return (settled + 1) * SETTLING_WINDOW


def worst(errors):
    """The largest of a set of error magnitudes."""
    errors = [float(error) for error in errors]
    if not errors or not all(math.isfinite(error) and error >= 0 for error in errors):
        raise BenchError(f"no worst of {errors}: each error must be a finite magnitude")
    return max(errors)


def figures_gain_step(session):
    """Low gain at the codes that the trim picks at high gain."""
    codes = session.trimmed().codes
    high, low = session.response(*codes), session.response(*codes, gain=0)
    high_gains, low_gains = centre_gains(*high), centre_gains(*low)
    steps, drops = gain_steps(high, low), peak_drops(*low)
    found = {}
    for band in BANDS:
        found[f"s21_high_{band}_db"] = high_gains[band]
        found[f"s21_low_{band}_db"] = low_gains[band]
        found[f"step_{band}_db"] = steps[band]
        found[f"s21_low_peak_{band}_db"] = low_gains[band] + drops[band]
        found[f"flat_{band}_db"] = drops[band]

    folder = session.run("sparam.sp", code_lo=codes[0], code_hi=codes[1], gain=0)
    frequency, s11, s12, s21, s22 = read_sparameters(folder / "sparam.dat")
    found |= match_figures(folder, "_low")
    found["mu_low"] = float(np.min(rf.mu_factor(s11, s12, s21, s22)))

    # design figures: 0.5 nH in the IP's down-bonds, and the noise figure
    frequency, *parameters = session.sparameters(*codes, gain=0, lground="0.5n")
    found["mu_low_ground_0n5"] = float(np.min(rf.mu_factor(*parameters)))
    found |= noise_figures(session, codes, "_low", gain=0)
    found["code_lo"], found["code_hi"] = codes
    return found


def figures_settling(session):
    """Both tones' gain 100 ns after GAIN toggles, each way, against the final mode held from the start,
    and the time after which every whole period stays within the rows' 0.5 dB of it."""
    codes = session.trimmed().codes
    found = {"code_lo": codes[0], "code_hi": codes[1]}

    toggled, held = SETTLING_TOGGLE + SETTLING_TIME, SETTLING_HELD + SETTLING_WINDOW
    for span in (toggled, toggled - SETTLING_WINDOW, held, held - SETTLING_WINDOW):
        if abs(span / SETTLING_STEP - round(span / SETTLING_STEP)) > 1e-6:
            raise BenchError(f"{span * 1e9:g} ns is not a whole number of {SETTLING_STEP * 1e12:g} ps steps")
    plans = {direction: (MODES[start], toggled, {"gain_toggle": f"{SETTLING_TOGGLE:g}"})
             for direction, (start, _) in DIRECTIONS.items()}
    plans |= {f"held_{mode}": (gain, held, {}) for mode, gain in MODES.items()}

    # Two runs at once, the long ones first, each in a session of its own so that their folders
    # stay apart. Their logs are passed on whole once every run has ended.
    runs = {}
    for name in plans:
        folder = session.folder / f"settling_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        if (session.folder / ".spiceinit").exists():
            (folder / ".spiceinit").write_text((session.folder / ".spiceinit").read_text())
        runs[name] = Session(folder, session.header, session.netlist, stream=io.StringIO(), benches=session.benches,
                             corner=session.corner)
        runs[name].params = dict(session.params)
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(runs[name].run, "settling.sp", code_lo=codes[0], code_hi=codes[1], gain=gain,
                                     step=f"{SETTLING_STEP:g}", tstop=f"{stop:g}", **extra)
                   for name, (gain, stop, extra) in plans.items()}
        for future in futures.values():
            future.exception()
    for name in plans:
        print(runs[name].stream.getvalue(), end="", file=session.stream, flush=True)
    gains, records = {}, {}
    for name, (_, stop, _) in plans.items():
        records[name] = read_columns(futures[name].result() / "settling.dat", 3)
        gains[name] = {band: settled_gain(records[name], centre, stop) for band, centre in BANDS.items()}

    ac = {"low": centre_gains(*session.response(*codes, gain=0)), "high": centre_gains(*session.response(*codes))}
    for mode in MODES:
        for band in BANDS:
            found[f"tone_gain_held_{mode}_{band}_db"] = gains[f"held_{mode}"][band]
            found[f"held_against_ac_{mode}_{band}_db"] = abs(gains[f"held_{mode}"][band] - ac[mode][band])
    for direction, (_, final) in DIRECTIONS.items():
        for band in BANDS:
            found[f"tone_gain_{direction}_{band}_db"] = gains[direction][band]
            found[f"settling_{direction}_{band}_db"] = abs(gains[direction][band] - gains[f"held_{final}"][band])
            found[f"settling_time_{direction}_{band}_ns"] = 1e9 * settling_time(
                records[direction], BANDS[band], SETTLING_TOGGLE, toggled, gains[f"held_{final}"][band], SETTLING_TOLERANCE)
    for band in BANDS:
        found[f"settling_{band}_db"] = worst(found[f"settling_{direction}_{band}_db"] for direction in DIRECTIONS)
    found["settling_worst_db"] = worst(found[f"settling_{band}_db"] for band in BANDS)
    return found


FIGURES = {"sparam": figures_sparam, "noise": figures_noise, "trim": figures_trim, "twotone": figures_twotone,
           "noise_parameters": figures_noise_parameters, "model": figures_model,
           "gain_step": figures_gain_step, "settling": figures_settling}


def report(found, stream=sys.stdout):
    """Print each figure once as 'name = number'; a missing or non-finite one raises."""
    for name, value in found.items():
        if value is None or not math.isfinite(float(value)):
            raise BenchError(f"the figure {name} has no finite value")
    for name, value in found.items():
        print(f"{name} = {float(value):.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.bench")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--corner", default="tt", help="by hand only; under signoff the header sets the corner")
    args = parser.parse_args(argv)
    session = Session.from_environment(args.bench, args.corner)
    try:
        report(FIGURES[args.bench](session))
    except (BenchError, trim.TrimError, ValueError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
