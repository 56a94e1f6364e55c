"""Bench driver: composes each deck, runs ngspice afresh for every measurement and prints the figures."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import kit, rf, trim
from .kit import BenchError, check_log

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAF_CELLS = ("lna_bias", "lna_stage", "lna_bank_lo", "lna_bank_hi", "lna_buffer", "lna_decap")
BANDS = {"2g4": 2.4e9, "5g2": 5.2e9}

def read_columns(path, columns):
    """A wrdata file with wr_singlescale and wr_vecnames, as an array of its columns; garbled or short data raises."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path.name} does not hold {columns} columns of data")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return data.T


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


def figures_sparam(session):
    codes = session.trimmed().codes
    frequency, s11, s12, s21, s22 = session.sparameters(*codes)
    found = {}
    for band, centre in BANDS.items():
        found[f"s21_{band}_db"] = rf.db20(at(frequency, s21, centre))
        found[f"s11_{band}_db"] = rf.db20(at(frequency, s11, centre))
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
    folder = session.run("noise.sp", code_lo=codes[0], code_hi=codes[1])
    frequency, input_noise = read_columns(folder / "noise.dat", 2)
    found = {}
    for band, centre in BANDS.items():
        index = int(np.argmin(np.abs(frequency - centre)))
        if abs(frequency[index] - centre) > 1e6:
            raise BenchError(f"the noise sweep has no point at {centre:g} Hz")
        found[f"nf_{band}_db"] = float(rf.noise_figure_db(input_noise[index] ** 2, 1.0))
    found["code_lo"], found["code_hi"] = codes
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
    """The model built from this corner's block runs, against the transistors at the trimmed codes."""
    from . import model
    built = model.Model(model.simulate(session))
    built.save(session.folder / "model_parameters.json")
    codes = session.trimmed().codes
    frequency, s11, _, s21, _ = session.sparameters(*codes)
    found = {}
    for band, centre in BANDS.items():
        predicted = built.response([centre], *codes)
        linearity = built.iip3(centre, *codes)
        found[f"s21_model_{band}_db"] = float(rf.db20(predicted["s21"][0]))
        found[f"s21_{band}_db"] = float(rf.db20(at(frequency, s21, centre)))
        found[f"s21_error_{band}_db"] = abs(found[f"s21_model_{band}_db"] - found[f"s21_{band}_db"])
        found[f"s11_model_{band}_db"] = float(rf.db20(predicted["s11"][0]))
        found[f"s11_{band}_db"] = float(rf.db20(at(frequency, s11, centre)))
        found[f"nf_model_{band}_db"] = float(predicted["nf_db"][0])
        found[f"iip3_{band}_dbm"] = linearity["dbm"]
        found[f"iip3_stage_{band}_dbm"] = linearity["stage_dbm"]
        found[f"iip3_follower_{band}_dbm"] = linearity["follower_dbm"]
    found["peak_lo_model_ghz"], found["peak_hi_model_ghz"] = (peak / 1e9 for peak in built.peaks(*codes))

    # each bank against its code with the other at code 4, for the datasheet, and the transistors
    # beside the model at tt alone, since every code costs a response run
    for band, index in (("lo", 0), ("hi", 1)):
        for code in model.CODES:
            pair = (code, model.MID_CODE) if band == "lo" else (model.MID_CODE, code)
            found[f"peak_{band}_code{code}_model_ghz"] = built.peaks(*pair)[index] / 1e9
            if session.corner == "tt":
                found[f"peak_{band}_code{code}_ghz"] = trim.peaks(*session.response(*pair))[index] / 1e9
    found["code_lo"], found["code_hi"] = codes
    found["ngspice_runs"] = session.count
    return found


FIGURES = {"sparam": figures_sparam, "noise": figures_noise, "trim": figures_trim, "twotone": figures_twotone,
           "noise_parameters": figures_noise_parameters, "model": figures_model}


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
