import numpy as np
import pytest

from lna import ratings
from lna.kit import BenchError

LIMITS = {"nmos": {pair: 1.6 for pair in ratings.PAIRS}, "pmos": {pair: 1.6 for pair in ratings.PAIRS}}

DECK = """* test deck
.include cells.spice
vsup vdd 0 1.2
xdut in out vdd 0 pair
.control
tran 1p 1n
.endc
.end
"""

CELLS = """* two devices and a finger of the first
.subckt pair A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos
+ w=1u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w = 2u l = 0.13u
xc Y VSS cap_cmim w=5u l=5u
.ends pair
"""


def write_deck(folder, cells=CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "deck.sp").write_text(DECK)
    return folder / "deck.sp"


def write_raw(path, names, columns, flags="real", points=None):
    columns = np.asarray(columns, dtype="<f8")
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or columns.shape[1]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.T.tobytes())
    return path


def test_devices_are_flattened_by_nets_and_fingers_merged(tmp_path):
    found = ratings.devices(write_deck(tmp_path))
    assert len(found) == 2
    nmos = next(d for d in found if d.kind == "nmos")
    pmos = next(d for d in found if d.kind == "pmos")
    assert nmos.fingers == 2 and pmos.fingers == 1
    assert (nmos.gate, nmos.bulk, {nmos.drain, nmos.source}) == ("in", "0", {"out", "0"})
    assert (pmos.gate, pmos.bulk, {pmos.drain, pmos.source}) == ("in", "vdd", {"out", "vdd"})
    assert nmos.block == "xdut"


def test_inner_nets_take_the_instance_path(tmp_path):
    cells = CELLS.replace("X0 Y A VSS", "X0 Y A MID").replace("X1 VSS A Y", "X1 MID A Y")
    found = ratings.devices(write_deck(tmp_path, cells))
    assert any("xdut.mid" in (d.drain, d.source) for d in found)


@pytest.mark.parametrize("broken", [
    CELLS.replace("X0 Y A VSS VSS sg13_lv_nmos", "X0 Y A VSS sg13_lv_nmos"),
    CELLS.replace(".subckt pair A Y VDD VSS", ".subckt pair A Y VDD"),
    CELLS.replace(".ends pair", ""),
    CELLS.replace("sg13_lv_pmos", "sg13_hv_pmos"),
    "* nothing\n",
])
def test_garbled_netlists_fail(tmp_path, broken):
    with pytest.raises(BenchError):
        ratings.devices(write_deck(tmp_path, broken))


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(BenchError):
        ratings.devices(tmp_path / "deck.sp")


def waves_for(time, **nets):
    return {"time": time, **nets}


def test_stress_reads_each_pair_and_the_forward_bias():
    time = np.linspace(0, 2e-9, 2001)
    phase = 2 * np.pi * 2.5e9 * time
    # drain 1.2 + 0.9 sin, gate 0.6 - 0.3 sin, source at 0.2 with a dip to -0.7 V, bulk at ground
    drain = 1.2 + 0.9 * np.sin(phase)
    gate = 0.6 - 0.3 * np.sin(phase)
    source = np.where(np.abs(time - 1.5e-9) < 1e-12, -0.7, 0.2)
    device = ratings.Device("xdut", "nmos", "d", "g", "s", "0")
    record, = ratings.stress([device], waves_for(time, d=drain, g=gate, s=source), 0.4e-9, 2e-9)
    pairs = record["pairs"]
    assert pairs["gd"] == pytest.approx(0.6 + 1.2 * 1.0, abs=1e-3)
    assert pairs["ds"] == pytest.approx(2.1 - 0.2, abs=1e-3)
    assert pairs["gs"] == pytest.approx(0.9 + 0.7, abs=1e-3)
    assert pairs["gb"] == pytest.approx(0.9, abs=1e-3)
    assert pairs["db"] == pytest.approx(2.1, abs=1e-3)
    assert pairs["sb"] == pytest.approx(0.7, abs=1e-9)
    assert record["forward"]["source"] == pytest.approx(0.7, abs=1e-9)
    assert record["forward"]["drain"] == pytest.approx(-0.3, abs=1e-3)


def test_the_window_excludes_the_settle():
    time = np.linspace(0, 2e-9, 2001)
    drain = np.where(time < 1e-9, 3.0, 1.0)
    device = ratings.Device("", "nmos", "d", "0", "0", "0")
    record, = ratings.stress([device], waves_for(time, d=drain), 1e-9, 2e-9)
    assert record["pairs"]["ds"] == pytest.approx(1.0)


def test_forward_bias_has_the_sign_of_the_device():
    time = np.linspace(0, 1e-9, 11)
    high = np.full(11, 1.8)
    for kind, expected in (("nmos", 0.0), ("pmos", 0.6)):
        device = ratings.Device("", kind, "d", "g", "s", "b")
        waves = waves_for(time, d=high, g=np.full(11, 0.0), s=np.full(11, 1.2), b=np.full(11, 1.2))
        record, = ratings.stress([device], waves, 0, 1e-9)
        assert max(record["forward"].values()) == pytest.approx(expected)


def test_drain_is_the_higher_end_of_an_nmos():
    time = np.linspace(0, 1e-9, 11)
    device = ratings.Device("", "nmos", "low", "g", "high", "0")
    waves = waves_for(time, low=np.full(11, 0.1), high=np.full(11, 1.0), g=np.full(11, 1.5))
    record, = ratings.stress([device], waves, 0, 1e-9)
    assert record["device"].drain == "high"
    assert record["pairs"]["gd"] == pytest.approx(0.5)
    assert record["pairs"]["gs"] == pytest.approx(1.4)


def test_a_missing_net_fails():
    time = np.linspace(0, 1e-9, 11)
    device = ratings.Device("", "nmos", "d", "g", "s", "0")
    with pytest.raises(BenchError):
        ratings.stress([device], waves_for(time, d=time, g=time), 0, 1e-9)


def record(label, drain_forward=0.0, source_forward=0.0, **values):
    pairs = {pair: 0.0 for pair in ratings.PAIRS} | values
    return {"device": ratings.Device("", "nmos", label, "g", "s", "0"), "pairs": pairs,
            "forward": {"drain": drain_forward, "source": source_forward}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_is_the_largest_fraction_of_its_limit_in_either_order(order):
    limits = {"nmos": dict(LIMITS["nmos"], gb=1.0), "pmos": LIMITS["pmos"]}
    records = [record("a", ds=1.5), record("b", gb=1.1)][::order]
    found, pair, value, limit = ratings.worst_pair(records, limits)
    assert (found["device"].drain, pair, value, limit) == ("b", "gb", 1.1, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_junction_in_either_order(order):
    records = [record("a", source_forward=0.4), record("b", drain_forward=0.75)][::order]
    found, terminal, value = ratings.worst_junction(records)
    assert (found["device"].drain, terminal, value) == ("b", "drain", 0.75)


@pytest.mark.parametrize("levels", [(-20, -15, -10), (-10, -15, -20)])
def test_largest_level_within_stops_at_the_first_over(levels):
    values = {-20: 1.0, -15: 1.5, -10: 2.0}
    points = {level: {"value": values[level]} for level in levels}
    passed, first, failed = ratings.largest_within(points, lambda point: point["value"] > 1.6)
    assert (passed, first["value"], failed) == (-15, 2.0, None)


def test_a_failed_run_leaves_the_answer_open():
    points = {-20: {"value": 1.0}, -15: None, -10: {"value": 2.0}}
    assert ratings.largest_within(points, lambda point: point["value"] > 1.6) == (-20, None, -15)


def test_rawfile_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_raw(tmp_path / "a.raw", ["time", "v(xdut.d)", "i(vsup)"], [time, time * 2, time * 3])
    waves = ratings.read_raw(path)
    assert set(waves) == {"time", "xdut.d", "i(vsup)"}
    assert np.allclose(waves["xdut.d"], time * 2)


@pytest.mark.parametrize("fault", ["short", "complex", "nan", "marker", "time"])
def test_garbled_rawfiles_fail(tmp_path, fault):
    time = np.linspace(0, 1e-9, 5)
    values = [time, time * 2]
    path = tmp_path / "a.raw"
    if fault == "short":
        write_raw(path, ["time", "v(d)"], values, points=6)
    elif fault == "complex":
        write_raw(path, ["time", "v(d)"], values, flags="complex")
    elif fault == "nan":
        write_raw(path, ["time", "v(d)"], [time, np.where(time > 0.5e-9, np.nan, time)])
    elif fault == "marker":
        path.write_text("Title: test\nNo. Variables: 2\n")
    else:
        write_raw(path, ["time", "v(d)"], [time[::-1], time])
    with pytest.raises(BenchError):
        ratings.read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(BenchError):
        ratings.read_raw(tmp_path / "none.raw")


LIBRARY = """
.model sg13g2_lv_nmos_psp psp103va type = +1
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.5 VDB_MAX = 1.6 VSB_MAX = 1.6
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ VDS_MAX = 9.0
.model sg13g2_lv_pmos_psp psp103va type = -1
+ VGS_MAX = 1.7 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
"""


def test_limits_come_from_the_named_cards(tmp_path):
    path = tmp_path / "parm.lib"
    path.write_text(LIBRARY)
    limits = ratings.kit_limits(path)
    assert limits["nmos"]["ds"] == 1.5
    assert limits["pmos"]["gs"] == 1.7
    assert limits["nmos"]["gs"] == 1.6


@pytest.mark.parametrize("broken", [LIBRARY.replace("VDB_MAX = 1.6 VSB_MAX = 1.6\n.model sg13g2_lv_nmos_psp_rf", "VDB_MAX = 1.6\n.model sg13g2_lv_nmos_psp_rf"),
                                    LIBRARY.replace("sg13g2_lv_pmos_psp ", "other "),
                                    LIBRARY.replace("VGS_MAX = 1.7", "VGS_MAX = -1.7")])
def test_a_missing_limit_fails(tmp_path, broken):
    path = tmp_path / "parm.lib"
    path.write_text(broken)
    with pytest.raises(BenchError):
        ratings.kit_limits(path)


def test_grids_are_whole():
    ratings.check_grids()
    assert ratings.amplitude(0.0) == pytest.approx(0.6325, abs=1e-4)
    assert ratings.amplitude(-20.0) == pytest.approx(0.06325, abs=1e-5)
