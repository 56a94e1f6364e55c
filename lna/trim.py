"""Trim procedure: both bank codes from the two S21 peaks."""

import argparse
import dataclasses
import sys

import numpy as np

from lna import law as tank_law

TARGETS = {"lo": 2.4e9, "hi": 5.2e9}
SPLIT = 3.5e9
CODES = range(8)
START = (4, 4)


class TrimError(Exception):
    """The response can't give both peaks, or the codes can't be picked."""


def peak(frequency, magnitude_db):
    """Vertex of the parabola through the highest sample and its two neighbours."""
    index = int(np.argmax(magnitude_db))
    if index == 0 or index == len(frequency) - 1:
        raise TrimError(f"the peak lies on the window's edge at {frequency[index] / 1e9:.4g} GHz")
    x, y = frequency[index - 1:index + 2], magnitude_db[index - 1:index + 2]
    curvature, slope, _ = np.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        raise TrimError("the top three points do not bend down")
    return x[1] - slope / (2 * curvature)


def peaks(frequency, s21):
    """The S21 peak below and above the notch between the bands, in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21)
    if frequency.ndim != 1 or frequency.shape != s21.shape or frequency.size < 8:
        raise TrimError("frequency and S21 must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21))):
        raise TrimError("the response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise TrimError("the frequencies do not rise")
    magnitude = 20 * np.log10(np.maximum(np.abs(s21), 1e-30))
    found = []
    for window in (frequency < SPLIT, frequency >= SPLIT):
        if np.count_nonzero(window) < 3:
            raise TrimError(f"the sweep has too few points on one side of {SPLIT / 1e9:g} GHz")
        found.append(peak(frequency[window], magnitude[window]))
    return tuple(found)


def error_pct(frequency, band):
    return 100 * (frequency - TARGETS[band]) / TARGETS[band]


@dataclasses.dataclass
class TankLaw:
    """Total tank capacitance C(k) = C0 + k Cu of each band, in farad, from the model."""

    capacitance: dict

    @classmethod
    def from_model(cls, path=None):
        """The law that the model fitted on the extracted blocks at tt, as committed in lna/tank_law.json."""
        law = tank_law.read_law(path or tank_law.LAW_FILE)
        return cls({band: (law[band]["c0"], law[band]["cu"]) for band in TARGETS})

    def ratio(self, band, code_from, code_to):
        """f(code_to) / f(code_from) of one tank."""
        c0, cu = self.capacitance[band]
        return tank_law.frequency_ratio({"c0": c0, "cu": cu}, code_from, code_to)

    def pick(self, band, frequency, code):
        """The code that the law puts nearest band centre, from a peak measured at code."""
        return min(CODES, key=lambda other: abs(frequency * self.ratio(band, code, other) - TARGETS[band]))


@dataclasses.dataclass
class TrimResult:
    codes: tuple
    peaks: tuple
    untrimmed_peaks: tuple
    measurements: int

    @property
    def errors(self):
        return tuple(error_pct(frequency, band) for frequency, band in zip(self.peaks, TARGETS))

    @property
    def untrimmed_errors(self):
        return tuple(error_pct(frequency, band) for frequency, band in zip(self.untrimmed_peaks, TARGETS))


def worse_error(found):
    return max(abs(error_pct(frequency, band)) for frequency, band in zip(found, TARGETS))


def trim(measure, law, start=START, log=None):
    """Pick (code_lo, code_hi) from S21 measured by measure(code_lo, code_hi) -> (frequency, s21)."""
    seen = {}

    def peaks_at(codes):
        if codes not in seen:
            seen[codes] = peaks(*measure(*codes))
            if log:
                print(f"trim: codes {codes[0]} {codes[1]} put the peaks at {seen[codes][0] / 1e9:.4f} and {seen[codes][1] / 1e9:.4f} GHz", file=log)
        return seen[codes]

    # The 5.2 GHz bank loads the 2.4 GHz tank, so it is picked first and S21 measured again.
    first = peaks_at(start)
    code_hi = law.pick("hi", first[1], start[1])
    second = peaks_at((start[0], code_hi))
    code_lo = law.pick("lo", second[0], start[0])
    best = (code_lo, code_hi)

    # neighbour search
    candidates = [best] + [(code_lo + step, code_hi) for step in (-1, 1)] + [(code_lo, code_hi + step) for step in (-1, 1)]
    candidates = [pair for pair in candidates if pair[0] in CODES and pair[1] in CODES]
    best = min(candidates, key=lambda pair: worse_error(peaks_at(pair)))
    return TrimResult(best, seen[best], first, len(seen))


def read_touchstone(path):
    """Frequency and S21 of a two-port Touchstone file."""
    import skrf
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # skrf raises many kinds on a bad file
        raise TrimError(f"{path} can't be read as Touchstone: {error}") from None
    if network.nports != 2:
        raise TrimError(f"{path} is not a two-port")
    return network.f, network.s[:, 1, 0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.trim", description="Both peaks of a measured S21, and the codes the law picks next.")
    parser.add_argument("touchstone")
    parser.add_argument("--codes", nargs=2, type=int, required=True, metavar=("LO", "HI"), help="the codes it was measured at")
    args = parser.parse_args(argv)
    try:
        found = peaks(*read_touchstone(args.touchstone))
        law = TankLaw.from_model()
    except (TrimError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if any(code not in CODES for code in args.codes):
        print(f"trim: codes run from {CODES[0]} to {CODES[-1]}", file=sys.stderr)
        return 1
    print(f"measured at codes {args.codes[0]} {args.codes[1]}")
    for frequency, band, code in zip(found, TARGETS, args.codes):
        print(f"{band} peak {frequency / 1e9:.4f} GHz, error {error_pct(frequency, band):+.2f} %, next code {law.pick(band, frequency, code)}")
    print("Measure again at the 5.2 GHz code before taking the 2.4 GHz one, because that bank loads the 2.4 GHz tank.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
