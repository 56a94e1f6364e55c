import io
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lna import bench, linearity, ratings, rf, trim
from lna.kit import BenchError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(1.6e9, 7.5e9, 591)
TONE = 6.325e-3
BANDS_ORDER = ("2g4", "5g2")


def resonance(f0, gain, q=4.0, frequency=FREQUENCY):
    return gain / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def two_windows(lo, hi, frequency=FREQUENCY):
    """One response below the trim's split and another above it."""
    return np.where(frequency < trim.SPLIT, lo, hi)


def drop_db(f0, centre, q=4.0):
    return 10 * math.log10(1 + (q * (centre / f0 - f0 / centre)) ** 2)


def flat(lo, hi, frequency=FREQUENCY):
    return two_windows(np.full(frequency.size, lo, dtype=complex), np.full(frequency.size, hi, dtype=complex), frequency)


# step

def test_step_is_high_less_low_in_each_band():
    high = (FREQUENCY, flat(8.0, 10.0 * np.exp(0.7j)))
    low = (FREQUENCY, flat(2.0, 1.0j))
    steps = bench.gain_steps(high, low)
    assert steps["2g4"] == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert steps["5g2"] == pytest.approx(20.0, abs=1e-9)
    swapped = bench.gain_steps(low, high)
    assert swapped["2g4"] == pytest.approx(-steps["2g4"]) and swapped["5g2"] == pytest.approx(-steps["5g2"])


@pytest.mark.parametrize("sweep", [
    (FREQUENCY, np.where(FREQUENCY > 5e9, np.nan, 1.0)),
    (FREQUENCY[:-1], np.ones(FREQUENCY.size)),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY[FREQUENCY < 5e9], np.ones(np.count_nonzero(FREQUENCY < 5e9))),
])
def test_step_refuses_a_garbled_or_short_sweep(sweep):
    good = (FREQUENCY, np.ones(FREQUENCY.size))
    with pytest.raises(BenchError):
        bench.gain_steps(good, sweep)
    with pytest.raises(BenchError):
        bench.gain_steps(sweep, good)


# drop to the peak

def test_drop_to_peak_from_known_resonances():
    s21 = two_windows(resonance(2.3e9, 1.8), resonance(5.3e9, 1.5))
    drops = bench.peak_drops(FREQUENCY, s21)
    assert drops["2g4"] == pytest.approx(drop_db(2.3e9, 2.4e9), abs=2e-3)
    assert drops["5g2"] == pytest.approx(drop_db(5.3e9, 5.2e9), abs=2e-3)
    assert drops["2g4"] > drops["5g2"] > 0


def test_drop_takes_the_parabola_between_samples():
    # the samples either side of the peak lie equally low, so without the parabola the drop would be 0
    s21 = two_windows(resonance(2.405e9, 1.0, q=40), resonance(5.2e9, 1.0))
    assert bench.peak_drops(FREQUENCY, s21)["2g4"] == pytest.approx(drop_db(2.405e9, 2.4e9, q=40), abs=0.02)


def test_drop_on_a_rising_window_takes_the_edge():
    s21 = two_windows(resonance(1.0e9, 1.0), resonance(5.2e9, 1.0))
    expected = 20 * math.log10(abs(resonance(1.0e9, 1.0, frequency=np.array([1.6e9]))[0])
                               / abs(resonance(1.0e9, 1.0, frequency=np.array([2.4e9]))[0]))
    assert bench.peak_drops(FREQUENCY, s21)["2g4"] == pytest.approx(expected, abs=1e-3)


def test_drop_refuses_a_sweep_that_misses_a_window():
    below = FREQUENCY < 3.4e9
    with pytest.raises(BenchError):
        bench.peak_drops(FREQUENCY[below], np.ones(np.count_nonzero(below)))
    with pytest.raises(BenchError):
        bench.peak_drops(FREQUENCY, np.where(FREQUENCY < 2e9, np.inf, 1.0))
    with pytest.raises(ValueError):
        bench.peak_drops(["1.6e9", "oops", "2e9"], [1.0, 1.0, 1.0])


# settling

def tones(stop=100.5e-9, step=10e-12, early=(1.0, 1.0), late=(4.0, 1.5), change=90e-9):
    """A two-tone record whose tone gains change from early to late at change."""
    time = np.arange(round(stop / step) + 1) * step
    source = TONE * (np.sin(2 * np.pi * 2.4e9 * time) + np.sin(2 * np.pi * 5.2e9 * time))
    gain_lo = np.where(time < change, early[0], late[0])
    gain_hi = np.where(time < change, early[1], late[1])
    output = TONE / 2 * (gain_lo * np.sin(2 * np.pi * 2.4e9 * time + 0.3) + gain_hi * np.sin(2 * np.pi * 5.2e9 * time - 1.1))
    return time, source, output


def test_settled_gain_reads_the_last_period_only():
    record = tones()
    assert bench.settled_gain(record, 2.4e9, 100.5e-9) == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert bench.settled_gain(record, 5.2e9, 100.5e-9) == pytest.approx(20 * math.log10(1.5), abs=1e-3)
    assert bench.settled_gain(record, 2.4e9, 90e-9) == pytest.approx(0.0, abs=1e-3)


def test_settled_gain_sees_a_window_that_is_not_settled():
    partly = bench.settled_gain(tones(change=99.5e-9), 2.4e9, 100.5e-9)
    assert 0.5 < partly < 20 * math.log10(4) - 0.5


def test_settling_time_is_the_end_of_the_first_period_that_stays_settled():
    # the gain changes at 20.5 ns, 20 ns after a toggle at 0.5 ns, and again, by less than the
    # tolerance, at 60.5 ns; the first whole period after the first change ends at 22.5 ns
    time, source, output = tones(early=(1.0, 1.0), late=(4.0, 1.5), change=20.5e-9)
    wobble = np.where(time < 60.5e-9, 1.0, 10 ** (0.3 / 20))
    record = (time, source, output * wobble)
    final = 20 * math.log10(4) + 0.3
    assert bench.settling_time(record, 2.4e9, 0.5e-9, 100.5e-9, final, 0.5) == pytest.approx(22.5e-9)
    assert bench.settling_time(record, 2.4e9, 0.5e-9, 100.5e-9, final, 0.2) == pytest.approx(62.5e-9)


def test_settling_time_refuses_a_tone_that_never_settles():
    record = tones(change=100e-9)
    with pytest.raises(BenchError, match="not within"):
        bench.settling_time(record, 2.4e9, 0.5e-9, 100.5e-9, 20 * math.log10(4), 0.5)
    with pytest.raises(BenchError, match="whole number"):
        bench.settling_time(tones(), 2.4e9, 0.5e-9, 99e-9, 0.0, 0.5)


def test_settled_gain_refuses_a_short_or_garbled_record():
    with pytest.raises(BenchError, match="ends before"):
        bench.settled_gain(bench.read_columns(CASES / "settling_truncated.txt", 3), 2.4e9, 100.5e-9)
    time, source, output = tones()
    with pytest.raises(BenchError, match="not finite"):
        bench.settled_gain((time, source, np.where(time > 99e-9, np.nan, output)), 2.4e9, 100.5e-9)
    with pytest.raises(BenchError, match="no tone"):
        bench.settled_gain((time, np.zeros(time.size), output), 5.2e9, 100.5e-9)
    uneven = time.copy()
    uneven[-100] += 3e-12
    with pytest.raises(ValueError):
        bench.settled_gain((uneven, source, output), 2.4e9, 100.5e-9)


# worst of directions

def test_worst_takes_the_larger_in_either_order():
    assert bench.worst([0.12, 0.41]) == 0.41
    assert bench.worst([0.41, 0.12]) == 0.41
    assert bench.worst(iter([0.3, 0.05, 0.2])) == 0.3


@pytest.mark.parametrize("errors", [[], [0.1, math.nan], [-0.2, 0.1], [0.1, None]])
def test_worst_refuses_missing_or_signed_errors(errors):
    with pytest.raises((BenchError, TypeError)):
        bench.worst(errors)


# the benches on made-up runs

HIGH = (8.0, 10.0)
LOW = (2.0, 1.0)


def fake_session(tmp_path, monkeypatch):
    session = bench.Session(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", stream=io.StringIO(), corner="tt")
    monkeypatch.setattr(session, "trimmed", lambda: SimpleNamespace(codes=(3, 5)))

    def response(code_lo, code_hi, **params):
        assert (code_lo, code_hi) == (3, 5)
        return FREQUENCY, flat(*(LOW if params.get("gain", 1) == 0 else HIGH))

    monkeypatch.setattr(session, "response", response)
    return session


def test_settling_compares_each_run_with_its_final_mode_held(tmp_path, monkeypatch):
    session = fake_session(tmp_path, monkeypatch)
    # tone gains in dB off the final mode's AC gain: after each toggle, and in each mode held
    toggled = {1: (0.2, -0.2), 0: (-0.3, 0.05)}
    held = {0: (0.05, 0.05), 1: (-0.1, 0.0)}

    def run(self, deck, **params):
        assert deck == "settling.sp" and (params["code_lo"], params["code_hi"]) == (3, 5)
        start = params["gain"]
        if "gain_toggle" in params:
            final, offsets = LOW if start == 1 else HIGH, toggled[start]
            assert float(params["tstop"]) == pytest.approx(100.5e-9)
        else:
            final, offsets = LOW if start == 0 else HIGH, held[start]
            assert float(params["tstop"]) == pytest.approx(12.5e-9)
        late = [gain * 10 ** (offset / 20) for gain, offset in zip(final, offsets)]
        time, source, output = tones(stop=float(params["tstop"]), step=float(params["step"]), late=late,
                                     change=float(params["tstop"]) - 3e-9)
        folder = self.folder / "run"
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "settling.dat", np.column_stack([time, source, output]), header="time v(src) v(rfout)", comments="")
        print("--- ngspice settling.sp", file=self.stream)
        return folder

    monkeypatch.setattr(bench.Session, "run", run)
    found = bench.figures_settling(session)
    expected = {"to_low_2g4": 0.15, "to_low_5g2": 0.25, "to_high_2g4": 0.2, "to_high_5g2": 0.05, "2g4": 0.2, "5g2": 0.25,
                "worst": 0.25}
    for name, value in expected.items():
        assert found[f"settling_{name}_db"] == pytest.approx(value, abs=2e-3), name
    assert found["held_against_ac_high_2g4_db"] == pytest.approx(0.1, abs=2e-3)
    assert found["held_against_ac_low_5g2_db"] == pytest.approx(0.05, abs=2e-3)
    assert found["tone_gain_to_high_2g4_db"] == pytest.approx(rf.db20(8.0) - 0.3, abs=2e-3)
    assert session.stream.getvalue().count("--- ngspice settling.sp") == 4


def test_gain_step_figures_on_made_up_runs(tmp_path, monkeypatch):
    session = fake_session(tmp_path, monkeypatch)
    sp_frequency = np.linspace(0.1e9, 15e9, 299)
    s11 = np.where(sp_frequency < trim.SPLIT, 0.3, 0.2) + 0j
    s12 = np.full(sp_frequency.size, 0.01 + 0j)
    s21 = np.full(sp_frequency.size, 2.0 + 0j)
    # S11 over each band rises from its centre value to 0.35 and 0.25 at the upper edge
    band_s11 = {"2g4": (2.4e9, 2.4835e9, 18, 0.3, 0.35), "5g2": (5.15e9, 5.35e9, 41, 0.2, 0.25)}

    def sparameters(code_lo, code_hi, **params):
        assert params == {"gain": 0, "lground": "0.5n"}
        return sp_frequency, s11, s12, s21, np.full(sp_frequency.size, 0.1 + 0j)

    def run(deck, **params):
        assert params["gain"] == 0 and (params["code_lo"], params["code_hi"]) == (3, 5)
        folder = tmp_path / deck.removesuffix(".sp")
        folder.mkdir(exist_ok=True)
        if deck == "sparam.sp":
            parts = [sp_frequency] + [part for s in (s11, s12, s21, s11) for part in (s.real, s.imag)]
            np.savetxt(folder / "sparam.dat", np.column_stack(parts), header="f s", comments="")
            for band, (low, high, points, start, stop) in band_s11.items():
                grid = np.linspace(low, high, points)
                values = np.linspace(start, stop, points)
                np.savetxt(folder / f"sparam_{band}.dat", np.column_stack([grid, values, 0 * grid, 2 + 0 * grid, 0 * grid]),
                           header="f s", comments="")
            return folder
        assert deck == "noise.sp"
        # 4 k T0 50 of input noise is 3 dB, twice that 4.77 dB
        level = math.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
        noise_frequency = np.linspace(2.4e9, 5.2e9, 29)
        np.savetxt(folder / "noise.dat", np.column_stack([noise_frequency, np.full(29, level)]), header="f n", comments="")
        for band, (low, high, points, _, _) in band_s11.items():
            grid = np.linspace(low, high, points)
            values = np.full(points, level)
            values[1] = level * math.sqrt(2)
            np.savetxt(folder / f"noise_{band}.dat", np.column_stack([grid, values]), header="f n", comments="")
        return folder

    monkeypatch.setattr(session, "sparameters", sparameters)
    monkeypatch.setattr(session, "run", run)
    found = bench.figures_gain_step(session)
    assert found["step_2g4_db"] == pytest.approx(12.041, abs=1e-3)
    assert found["step_5g2_db"] == pytest.approx(20.0, abs=1e-3)
    assert found["flat_2g4_db"] == pytest.approx(0.0, abs=1e-9) and found["flat_5g2_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["s11_low_2g4_db"] == pytest.approx(rf.db20(0.3)) and found["s11_low_5g2_db"] == pytest.approx(rf.db20(0.2))
    assert found["s11_low_band_2g4_db"] == pytest.approx(rf.db20(0.35)) and found["s11_low_band_5g2_db"] == pytest.approx(rf.db20(0.25))
    assert found["s11_low_band_2g4_ghz"] == pytest.approx(2.4835) and found["s11_low_band_5g2_ghz"] == pytest.approx(5.35)
    assert found["mu_low"] == pytest.approx(float(np.min(rf.mu_factor(s11, s12, s21, s11))))
    assert found["mu_low_ground_0n5"] != found["mu_low"]
    assert found["nf_low_2g4_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert found["nf_low_band_2g4_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert found["nf_low_band_5g2_ghz"] == pytest.approx(5.155)
    assert (found["code_lo"], found["code_hi"]) == (3, 5)


# low gain in the linearity and ratings scripts


def test_crossing_between_the_points_that_bracket_1_db():
    points = [{"pin": -40.0, "c": 0.0}, {"pin": -20.0, "c": 0.5}, {"pin": -16.0, "c": 1.5}, {"pin": -12.0, "c": 3.0}]
    assert linearity.crossing(points, "c") == pytest.approx(-18.0)
    assert linearity.crossing(points[::-1], "c") == pytest.approx(-18.0)
    assert linearity.crossing(points[:2], "c") is None
    with pytest.raises(BenchError):
        linearity.crossing([{"pin": -40.0, "c": 1.2}, {"pin": -30.0, "c": 2.0}], "c")
    assert linearity.between(points, "c", -14.0) == pytest.approx(2.25)
    with pytest.raises(BenchError):
        linearity.between(points, "c", -5.0)


def four_rows(source_gain_db, drain_gain_db, level=-20.0, stop=15e-9, step=6.25e-12, frequency=2.4e9):
    """Time, source EMF, output and D_CORE for one tone whose gains to the load and to D_CORE are given."""
    time = np.arange(round(stop / step) + 1) * step
    source = linearity.amplitude(level) * np.sin(2 * np.pi * frequency * time)
    output = source * 10 ** (source_gain_db / 20) / 2
    drain = source * 10 ** (drain_gain_db / 20) * np.cos(0.4)
    return np.array([time, source, output, drain])


def test_stage_gain_to_d_core():
    record = four_rows(5.0, 20 * math.log10(3))
    assert linearity.stage_gain(record, 2.4e9, 10e-9, 5e-9) == pytest.approx(20 * math.log10(3 * math.cos(0.4)), abs=1e-6)
    record[1] = 0
    with pytest.raises(BenchError):
        linearity.stage_gain(record, 2.4e9, 10e-9, 5e-9)


class FakeCorner:
    """Gains that fall 0.1 dB for each dB of input above a knee, to the load and to D_CORE."""

    knees = {1: (-30.0, -24.0), 0: (-20.0, -14.0)}

    def __init__(self):
        self.levels = []

    def session(self, job, gain=1):
        return SimpleNamespace(gain=gain)

    def tones(self, session, freq1, level1, freq2, level2, stop, step, reltol=None):
        assert level2 is None
        self.levels.append((session.gain, level1))
        output_knee, stage_knee = self.knees[session.gain]
        output = 4.0 - 0.1 * max(0.0, level1 - output_knee)
        stage = 11.0 - 0.1 * max(0.0, level1 - stage_knee)
        return four_rows(output, stage, level=level1, stop=stop, step=step, frequency=freq1)


def test_high_gain_compression_stops_at_the_output_and_low_gain_goes_on_to_the_stage():
    corner = FakeCorner()
    high = linearity.compression(corner, "2g4")
    assert high["p1db"] == pytest.approx(-20.0, abs=0.05)
    assert high["stage_p1db"] is None
    assert high["stage_at_p1db"] == pytest.approx(0.4, abs=0.02)
    assert max(level for gain, level in corner.levels if gain == 1) == -18.0
    low = linearity.compression(corner, "2g4", gain=0)
    assert low["p1db"] == pytest.approx(-10.0, abs=0.05)
    assert low["stage_p1db"] == pytest.approx(-4.0, abs=0.05)
    assert low["small_gain"] == pytest.approx(4.0, abs=0.01)
    assert max(level for gain, level in corner.levels if gain == 0) == -2.0


def compression_result(p1db, stage_p1db=None):
    return {"small_gain": 4.0, "p1db": p1db, "op1db": p1db + 3.0, "drift": 0.0, "stage_at_p1db": 0.3,
            "stage_p1db": stage_p1db, "top_pin": -2.0,
            "points": [{"pin": -40.0, "compression": 0.0, "stage_compression": 0.0}]}


@pytest.mark.parametrize("rise, change, passes", [(6.1, -1.9, (True, True)), (5.9, -2.1, (False, False)),
                                                  (5.9, 1.9, (False, True)), (6.1, 2.1, (True, False))])
def test_low_gain_checks_of_p1db_rise_and_blocker(rise, change, passes):
    corners = {"tt": SimpleNamespace(name="tt")}
    results = {("tt", "compression", "2g4"): compression_result(-22.0), ("tt", "compression", "5g2"): compression_result(-20.0),
               ("tt", "compression_low", "2g4"): compression_result(-22.0 + rise, -5.0),
               ("tt", "compression_low", "5g2"): compression_result(-20.0 + rise + 1),
               ("tt", "blocker_low", None): {"level": None, "gain": 4.0},
               ("tt", "blocker_low", -15.0): {"level": -15.0, "gain": 4.0 + change}}
    checks = []
    lines = linearity.low_gain_section(corners, results, {}, checks, low_only=False)
    verdicts = {what: holds for what, holds, _ in checks}
    assert verdicts["tt 2g4 low-gain P1dB at least 6 dB above high gain's"] is passes[0]
    assert verdicts["tt 5g2 low-gain P1dB at least 6 dB above high gain's"] is True
    assert verdicts["tt low-gain 5.2 GHz gain under a -15 dBm blocker"] is passes[1]
    assert any("above -2.0" in line for line in lines)


def test_low_gain_checks_fail_on_missing_runs_unless_the_run_was_low_gain_alone():
    corners = {"tt": SimpleNamespace(name="tt")}
    results = {("tt", "compression_low", band): compression_result(-12.0) for band in BANDS_ORDER}
    checks = []
    linearity.low_gain_section(corners, results, {("tt", "blocker_low", None): "ngspice exited with 1"}, checks, low_only=False)
    failed = [what for what, holds, _ in checks if not holds]
    assert len(failed) == 3 and any("blocker" in what for what in failed)
    checks = []
    linearity.low_gain_section(corners, results | {("tt", "blocker_low", None): {"gain": 4.0},
                                                   ("tt", "blocker_low", -15.0): {"gain": 3.0}}, {}, checks, low_only=True)
    assert [holds for _, holds, _ in checks] == [True]



def rating(level, volts):
    return {"level": level, "pair": ("xdut.xbanklo nmos", "gd", volts, 1.6), "junction": ("xdut.xbanklo nmos", "drain", 0.1)}


@pytest.mark.parametrize("modes", [("high", "low"), ("low", "high")])
def test_ratings_keep_each_mode_apart(modes):
    corners = {"tt": SimpleNamespace(name="tt", codes=(4, 4))}
    over = {"high": -15.0, "low": -5.0}
    results = {("tt", mode, band, level): rating(level, 1.7 if level >= over[mode] else 1.0)
               for mode in modes for band in BANDS_ORDER for level in ratings.LEVELS}
    rows = ratings.summary(corners, results, modes)
    assert [row[1] for row in rows] == [mode for mode in modes for _ in BANDS_ORDER]
    for row in rows:
        assert row[4] == f"{over[row[1]] - 5:g} dBm"
        assert row[5].endswith(f"at {over[row[1]]:g} dBm")
