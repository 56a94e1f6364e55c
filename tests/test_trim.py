import itertools

import numpy as np
import pytest

from lna import trim

SWEEP = np.linspace(1.6e9, 7.5e9, 591)


def gaussian_peaks(frequency, low, high, low_height=1.0, high_height=1.0, width=0.25e9):
    # A Gaussian magnitude is a parabola in dB, so its vertex is known exactly.
    return low_height * np.exp(-((frequency - low) / width) ** 2) + high_height * np.exp(-((frequency - high) / width) ** 2)


def tank_response(frequency, low, high, quality=7.0):
    return sum(4.0 / (1 + 1j * quality * (frequency / centre - centre / frequency)) for centre in (low, high))


@pytest.mark.parametrize("heights", [(4.0, 1.0), (1.0, 4.0)])
def test_off_grid_peaks_in_either_order_of_height(heights):
    found = trim.peaks(SWEEP, gaussian_peaks(SWEEP, 2.4137e9, 5.0861e9, *heights))
    assert found == pytest.approx((2.4137e9, 5.0861e9), abs=0.2e6)


def test_tank_peaks_within_five_megahertz():
    found = trim.peaks(SWEEP, tank_response(SWEEP, 2.333e9, 5.421e9))
    # each peak is pulled a little by the other tank's skirt
    assert found[0] == pytest.approx(2.333e9, abs=30e6)
    assert found[1] == pytest.approx(5.421e9, abs=60e6)
    fine = np.linspace(1.6e9, 7.5e9, 590001)
    exact = trim.peaks(fine, tank_response(fine, 2.333e9, 5.421e9))
    assert found == pytest.approx(exact, abs=5e6)


def test_peak_on_an_edge_is_an_error():
    with pytest.raises(trim.TrimError, match="edge"):
        trim.peaks(SWEEP, gaussian_peaks(SWEEP, 1.45e9, 5.2e9))
    with pytest.raises(trim.TrimError, match="edge"):
        trim.peaks(SWEEP, gaussian_peaks(SWEEP, 3.62e9, 5.2e9, low_height=5.0))


def test_single_peak_is_an_error():
    with pytest.raises(trim.TrimError):
        trim.peaks(SWEEP, 1.0 / (1 + 1j * 7 * (SWEEP / 2.4e9 - 2.4e9 / SWEEP)))


def test_garbled_responses_are_errors():
    good = tank_response(SWEEP, 2.4e9, 5.2e9)
    with pytest.raises(trim.TrimError, match="finite"):
        trim.peaks(SWEEP, np.where(SWEEP > 5e9, np.nan, good))
    with pytest.raises(trim.TrimError, match="rise"):
        trim.peaks(SWEEP[::-1], good)
    with pytest.raises(trim.TrimError, match="equal length"):
        trim.peaks(SWEEP, good[:-1])
    with pytest.raises(trim.TrimError, match="equal length"):
        trim.peaks([], [])


LAW = trim.TankLaw({"lo": (3.0e-12, 0.18e-12), "hi": (0.85e-12, 0.052e-12)})
# the circuit's tanks move 15 % more per code than the law says
CIRCUIT = trim.TankLaw({"lo": (3.0e-12, 0.21e-12), "hi": (0.85e-12, 0.06e-12)})


def coupled(skew_lo, skew_hi, pull=0.007):
    """Tanks whose 2.4 GHz peak moves by pull per code of the 5.2 GHz bank."""
    calls = []

    def measure(code_lo, code_hi):
        calls.append((code_lo, code_hi))
        high = 5.2e9 * skew_hi * CIRCUIT.ratio("hi", 4, code_hi)
        low = 2.4e9 * skew_lo * CIRCUIT.ratio("lo", 4, code_lo) * (1 - pull * (code_hi - 4))
        return SWEEP, tank_response(SWEEP, low, high)

    return measure, calls


def best_error(measure):
    return min(trim.worse_error(trim.peaks(*measure(*pair))) for pair in itertools.product(trim.CODES, trim.CODES))


# (1.05, 1.05) needs the second measurement, (0.93, 1.07) the neighbour search
@pytest.mark.parametrize("skews", [(1.0, 1.0), (1.05, 1.05), (0.93, 1.07), (0.93, 0.93), (1.09, 1.07)])
def test_pick_matches_the_best_pair(skews):
    measure, calls = coupled(*skews)
    result = trim.trim(measure, LAW)
    assert trim.worse_error(result.peaks) == pytest.approx(best_error(coupled(*skews)[0]), abs=1e-9)
    assert result.measurements == len(set(calls)) <= 7
    assert calls[0] == (4, 4)


def test_every_skew_within_seven_percent_trims_within_two_percent():
    for skews in itertools.product((0.93, 0.965, 1.0, 1.035, 1.07), repeat=2):
        result = trim.trim(coupled(*skews)[0], LAW)
        assert trim.worse_error(result.peaks) < 2.0, skews


def test_untrimmed_error_is_the_first_measurement():
    measure, _ = coupled(1.05, 0.96)
    result = trim.trim(measure, LAW)
    first = trim.peaks(*coupled(1.05, 0.96)[0](4, 4))
    assert result.untrimmed_errors == pytest.approx(tuple(trim.error_pct(f, band) for f, band in zip(first, trim.TARGETS)))
    assert result.untrimmed_errors[0] > 0 > result.untrimmed_errors[1]


def test_law_moves_frequency_the_right_way():
    assert LAW.ratio("lo", 4, 7) < 1 < LAW.ratio("lo", 4, 0)
    assert LAW.pick("hi", 5.6e9, 4) > 4
    assert LAW.pick("hi", 4.9e9, 4) < 4


def test_touchstone_round_trip(tmp_path):
    import skrf
    network = skrf.Network(frequency=skrf.Frequency.from_f(SWEEP, unit="hz"), s=np.zeros((SWEEP.size, 2, 2), complex), z0=50)
    network.s[:, 1, 0] = tank_response(SWEEP, 2.45e9, 5.1e9)
    path = tmp_path / "lna.s2p"
    network.write_touchstone(str(path))
    found = trim.peaks(*trim.read_touchstone(path))
    assert found == pytest.approx(trim.peaks(SWEEP, network.s[:, 1, 0]), abs=1e3)
    bad = tmp_path / "bad.s2p"
    bad.write_text("# GHz S MA R 50\n1.0 garbage\n")
    with pytest.raises(trim.TrimError):
        trim.read_touchstone(bad)
    with pytest.raises(trim.TrimError):
        trim.read_touchstone(tmp_path / "absent.s2p")
