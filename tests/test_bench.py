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
