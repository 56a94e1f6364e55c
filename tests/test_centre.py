import math

import numpy as np
import pytest

from lna import amplifier, centre, equations, rf

from test_model import realistic, synthetic

W = 2 * np.pi * 2.4e9


def ideal(**changes):
    """A band-centre set at 2.4 GHz with no loss, no parasitics and a near-ideal cascode: gm Ls / Ct
    is 50 ohm, and Lg with Ls tunes out Ct. D keeps 1 fS to the board, so no node floats."""
    p = {name: 0.0 for name in centre.NAMES}
    p |= {"frequency": W / (2 * np.pi), "temperature": rf.T0, "rbias": 1e18, "cc1": 1.0, "l3": 1e-18, "lg": 1e-18,
          "gm": 0.04, "ct": 0.2e-12, "ls": 50 * 0.2e-12 / 0.04, "gm2": 1e6,
          "l1": 0.85e-9, "l2": 1.1e-9, "y_decap": 1e6, "l_bond": 1e-18, "l_ground": 1e-18, "y_load": 1e-15,
          "follower_open": 1.0}
    p["lg"] = 1 / (W**2 * p["ct"]) - p["ls"]
    p |= {name: np.zeros(8) for name in ("lo_c", "lo_g", "hi_c", "hi_g")}
    p |= {name: np.zeros(8, dtype=complex) for name in ("lo_yp", "lo_yn", "hi_yp", "hi_yn")}
    p |= {"lo_c": np.full(8, 1 / (W**2 * p["l1"])), "lo_g": np.full(8, 1e-3)}
    return p | changes


def test_lossless_tank_resonates_at_one_over_root_lc():
    l, c = 0.85e-9, 5.1e-12
    w0 = 1 / math.sqrt(l * c)
    assert centre.tank(l, 0.0, c, 1e-6, w0) == pytest.approx(1e6, rel=1e-9)
    f = np.arange(1.5e9, 3.4e9, 1e6)
    found, _ = equations.peak(f, centre.tank(l, 0.05, c, 0.0, 2 * np.pi * f), equations.WINDOW["lo"])
    assert found == pytest.approx(w0 / (2 * np.pi), abs=0.2e6)
    # a small series loss r gives L / (r C) at resonance
    assert abs(centre.tank(l, 0.05, c, 0.0, w0)) == pytest.approx(l / (0.05 * c), rel=1e-3)


def test_tanks_in_series_on_an_ideal_package():
    p = ideal(hi_c=np.full(8, 0.7e-12), hi_g=np.full(8, 1e-4))
    z_upper, z_lower = centre.tanks(p, W, 4, 4)
    z_drain, z_vdd = centre.output_network(p, W, 4, 4)
    assert z_drain == pytest.approx(z_upper + z_lower, rel=1e-9)
    assert abs(z_vdd) < 1e-6
    assert z_upper == pytest.approx(1e3, rel=1e-9)


def test_package_star_keeps_each_pair_of_terminals():
    p = ideal(r_bond=0.2, l_bond=1e-9, r_ground=0.05, l_ground=0.2e-9, y_decap=1 / (3.3 - 1j / (W * 98e-12)))
    z_bond, z_ground, z_decap = 0.2 + 1j * W * 1e-9, 0.05 + 1j * W * 0.2e-9, 1 / p["y_decap"]
    to_vdd, to_vss, to_board = centre.package(p, W, 4)
    assert to_vdd + to_board == pytest.approx(1 / (1 / z_bond + 1 / (z_decap + z_ground)), rel=1e-12)
    assert to_vss + to_board == pytest.approx(1 / (1 / z_ground + 1 / (z_decap + z_bond)), rel=1e-12)
    assert to_vdd + to_vss == pytest.approx(1 / (1 / z_decap + 1 / (z_bond + z_ground)), rel=1e-12)


def test_low_gain_shunt_sets_the_tank_at_resonance():
    p = ideal(lo_g_shunt=1 / 17, lo_c_shunt=-80e-15)
    z_high = centre.tanks(p, W, 4, 4)[0]
    z_low = centre.tanks(p, W, 4, 4, "low")[0]
    assert z_high == pytest.approx(1e3, rel=1e-9)
    assert z_low == pytest.approx(1 / (1e-3 + 1 / 17 - 1j * W * 80e-15), rel=1e-9)
    with pytest.raises(equations.ParameterError):
        centre.tanks(p, W, 4, 4, "medium")


def test_degenerated_stage_input_resistance():
    p = ideal()
    z_gate = centre.gate_impedance(p, W)
    assert z_gate.real == pytest.approx(0.04 * p["ls"] / 0.2e-12, rel=1e-4)
    assert z_gate.imag == pytest.approx(W * p["ls"] - 1 / (W * 0.2e-12), rel=1e-4)
    assert z_gate.real == pytest.approx(50.0, rel=1e-4)


def test_matched_stage_transconductance_is_wt_over_two_w_rs():
    p = ideal()
    assert abs(centre.transconductance(p, W)) == pytest.approx(0.04 / (0.2e-12 * W) / (2 * 50), rel=1e-4)
    assert abs(centre.response(p, 4, 4)["s11"]) < 1e-3
    # a mismatched source gives less
    assert abs(centre.transconductance(p, W, source=100.0)) < abs(centre.transconductance(p, W))


def test_cascode_input_rises_with_its_load():
    # with nothing else at M, M2 seen from its source is (1 + gds2 Z_D) / gm2
    p = ideal(gm2=0.04, gds2=2e-3)
    beta, swing = centre.cascode(p, W, z_drain=300.0)
    assert beta == pytest.approx(1.0, rel=1e-12)
    assert -p["gm"] * swing / centre.drain_node(p, W) == pytest.approx(-p["gm"] * (1 + 2e-3 * 300) / 0.04, rel=1e-12)
    assert centre.miller(p, W) == pytest.approx(-1.0, rel=1e-12)


def test_follower_gain_into_a_load():
    # a follower of gm 40 mS and gmb 8 mS: A0 = gm / (gm + gmb), Zout = 1 / (gm + gmb)
    gm, gmb = 0.04, 0.008
    p = ideal(follower_open=gm / (gm + gmb), follower_output=1 / (gm + gmb))
    assert centre.follower_gain(p, 50.0) == pytest.approx(gm * 50 / (1 + (gm + gmb) * 50), rel=1e-12)
    assert centre.follower_gain(p, 1e12) == pytest.approx(gm / (gm + gmb), rel=1e-9)


def test_noise_factor_of_a_resistor_at_the_gate():
    # The source and Rbias are both currents into G, so F = 1 + (T / T0) Rs / Rbias whatever the
    # stage. The tanks are lossless and off resonance, so they add no noise.
    for temperature in (rf.T0, 2 * rf.T0):
        p = ideal(rbias=5e3, temperature=temperature, lg=1e-18, l3=1e-18, lo_g=np.zeros(8), lo_c=np.full(8, 2e-12))
        assert 10 ** (centre.response(p, 4, 4)["nf_db"] / 10) == pytest.approx(1 + temperature / rf.T0 * 50 / 5e3, rel=1e-6)


def test_s21_is_twice_transconductance_times_drain_impedance_and_follower():
    p = ideal(follower_open=0.9, follower_output=20.0, hi_c=np.full(8, 0.7e-12))
    found = centre.response(p, 4, 4)
    z_drain = centre.output_network(p, W, 4, 4)[0]
    assert found["s21"] == pytest.approx(-2 * centre.transconductance(p, W) * z_drain * 0.9 * 50 / 70, rel=1e-9)
    assert found["drain_gain"] == pytest.approx(-centre.transconductance(p, W) * z_drain, rel=1e-9)


def test_both_forms_agree_on_a_synthetic_set():
    built = amplifier.Model(realistic())
    for mode in amplifier.MODES:
        for f in amplifier.BANDS.values():
            table = rf.db20(built.response([f], 4, 4, mode)["s21"][0])
            scalar = rf.db20(built.centre_response(f, 4, 4, mode)["s21"])
            assert scalar == pytest.approx(table, abs=0.3)


def test_centre_set_holds_every_name_finite():
    found = amplifier.Model(synthetic()).centre(2.4e9)
    assert tuple(found) == centre.NAMES
    assert all(np.all(np.isfinite(value)) for value in found.values())
    assert found["lo_g_shunt"] == pytest.approx(1 / 17, rel=1e-9)
    assert found["ls"] == pytest.approx(rf.inductor(0.174e-9, 2 * np.pi * 2.4e9).imag / (2 * np.pi * 2.4e9) , rel=1e-9)
