import io
import math
from pathlib import Path

import pytest

from lna import bench

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_clean_log_passes():
    bench.check_log(log("log_clean.txt"))


@pytest.mark.parametrize("name, words", [
    ("log_failed_measure.txt", "measure failed"),
    ("log_fallback_op.txt", "transient fallback"),
    ("log_timestep.txt", "ngspice reported"),
])
def test_void_logs_raise(name, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.check_log(log(name))


def test_garbled_and_short_data_raise(tmp_path):
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.read_columns(CASES / "data_garbled.txt", 3)
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_columns(CASES / "data_short.txt", 3)
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.read_columns(tmp_path / "absent.dat", 3)


def test_report_refuses_missing_figure():
    stream = io.StringIO()
    with pytest.raises(bench.BenchError, match="s21_5g2_db"):
        bench.report({"s21_2g4_db": 12.0, "s21_5g2_db": math.nan}, stream)
    assert stream.getvalue() == ""
    with pytest.raises(bench.BenchError):
        bench.report({"nf_2g4_db": None}, stream)


def test_report_prints_each_figure_once():
    stream = io.StringIO()
    bench.report({"s21_2g4_db": 12.25, "code_lo": 4}, stream)
    assert stream.getvalue().split("\n") == ["s21_2g4_db = 12.25", "code_lo = 4", ""]


def test_compose_sets_codes_after_the_defaults(tmp_path):
    session = bench.Session(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = session.compose("response.sp", {"code_lo": 6, "code_hi": 1})
    lines = text.split("\n")
    assert lines[0].startswith("* ")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert lines.index(".param code_lo=6") > lines.index(".control")
    assert lines[-2] == ".end"
    assert text.count("\n.end\n") == 1
    assert all(Path(line.split('"')[1]).is_absolute() for line in lines if line.startswith(".include"))


def test_value_between_sweep_points():
    import numpy as np
    frequency = np.array([1.0, 2.0, 3.0])
    values = np.array([1 + 1j, 3 - 1j, 0j])
    assert bench.at(frequency, values, 1.5) == pytest.approx(2 + 0j)
    with pytest.raises(bench.BenchError):
        bench.at(frequency, values, 3.5)


def test_figures_read_measure_lines_with_their_position():
    from lna import kit
    found = kit.figures("z_peak_ohm          =  4.593315e+00 at=  5.787620e+08\n"
                        "f_peak_hz           =  5.787620e+08 with=  4.593315e+00\nz_2g4_ohm = 3.1\n")
    assert found == {"z_peak_ohm": 4.593315, "f_peak_hz": 5.78762e8, "z_2g4_ohm": 3.1}


# worst point over a WLAN band

def band_grid(band, points=18):
    import numpy as np
    low, high = bench.BAND_EDGES[band]
    return np.linspace(low, high, points)


def test_band_worst_finds_the_largest_value_and_where():
    import numpy as np
    grid = band_grid("2g4")
    # a dip at 2.42 GHz, worst at the upper edge
    s11_db = -20 + 400 * np.abs(grid / 1e9 - 2.42)
    value, where = bench.band_worst(grid, s11_db, "2g4")
    assert value == pytest.approx(-20 + 400 * 0.0635) and where == pytest.approx(2.4835e9)


@pytest.mark.parametrize("rising", [True, False])
def test_band_worst_in_both_orders(rising):
    import numpy as np
    grid = band_grid("5g2", 41)
    values = np.linspace(-12.0, -6.0, grid.size)
    values = values if rising else values[::-1]
    value, where = bench.band_worst(grid, values, "5g2")
    assert value == pytest.approx(-6.0)
    assert where == pytest.approx(5.35e9 if rising else 5.15e9)


@pytest.mark.parametrize("grid, words", [
    (lambda: band_grid("2g4")[1:], "not from"),
    (lambda: band_grid("2g4")[:-1], "not from"),
    (lambda: band_grid("2g4", 8), "10 MHz"),
    (lambda: band_grid("5g2", 41), "not from"),
])
def test_band_worst_refuses_a_sweep_short_of_the_band(grid, words):
    frequency = grid()
    with pytest.raises(bench.BenchError, match=words):
        bench.band_worst(frequency, [-10.0] * frequency.size, "2g4")


def test_band_worst_refuses_values_that_are_not_finite():
    grid = band_grid("2g4")
    values = [-10.0] * grid.size
    values[3] = math.nan
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.band_worst(grid, values, "2g4")
    with pytest.raises(bench.BenchError, match="one value"):
        bench.band_worst(grid, values[:-1], "2g4")


def write_sparam_run(folder, reflection):
    """The three files of a sparam run, with S11 given as a function of frequency and S21 of 4."""
    import numpy as np
    folder.mkdir(parents=True, exist_ok=True)
    sweeps = {"sparam.dat": np.linspace(0.1e9, 15e9, 299)} | {f"sparam_{band}.dat": band_grid(band, 18 if band == "2g4" else 41)
                                                            for band in bench.BANDS}
    for name, frequency in sweeps.items():
        s11, zero, s21 = reflection(frequency), np.zeros(frequency.size), np.full(frequency.size, 4.0)
        # the main sweep holds S11, S12, S21 and S22, the band sweeps S11 and S21
        parameters = [s11, zero, s21, zero] if name == "sparam.dat" else [s11, s21]
        columns = [frequency] + [part for value in parameters for part in (value.real, value.imag)]
        np.savetxt(folder / name, np.column_stack(columns), header="frequency", comments="")
    return folder


def test_match_figures_read_centres_and_band_worsts(tmp_path):
    import numpy as np
    # |S11| grows by 0.1 for each GHz away from 2.44 GHz, from 0.1
    folder = write_sparam_run(tmp_path / "run", lambda f: (0.1 + 0.1 * np.abs(f / 1e9 - 2.44)) * np.exp(1j * f / 1e9))
    found = bench.match_figures(folder, "_low")
    assert found["s11_low_2g4_db"] == pytest.approx(20 * math.log10(0.104), abs=1e-9)
    assert found["s11_low_band_2g4_db"] == pytest.approx(20 * math.log10(0.10435), abs=1e-9)
    assert found["s11_low_band_2g4_ghz"] == pytest.approx(2.4835)
    assert found["s11_low_band_5g2_db"] == pytest.approx(20 * math.log10(0.391), abs=1e-9)
    assert found["s11_low_band_5g2_ghz"] == pytest.approx(5.35)


def test_match_figures_need_the_band_files(tmp_path):
    import numpy as np
    folder = write_sparam_run(tmp_path / "run", lambda f: np.full(f.size, 0.2 + 0j))
    (folder / "sparam_5g2.dat").unlink()
    with pytest.raises(bench.BenchError, match="wrote no sparam_5g2.dat"):
        bench.match_figures(folder)
