import json
import math
from pathlib import Path

import numpy as np
import pytest

from lna import amplifier, equations, parameters, rf, trim
from lna import law as tank_law
from lna.kit import BenchError

CASES = Path(__file__).parent / "cases"


def test_law_resonance_is_that_of_an_lc_tank():
    entry = {"l": 1e-9, "c0": 1.0e-12, "cu": 0.1e-12, "c_other": 0.01e-12}
    assert tank_law.resonance(entry, 4) == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 1.4e-12)), rel=1e-12)
    assert tank_law.resonance(entry, 4, other=6) == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 1.42e-12)), rel=1e-12)
    assert tank_law.frequency_ratio(entry, 4, 0) == pytest.approx(math.sqrt(1.4), rel=1e-12)
    assert tank_law.frequency_ratio(entry, 4, 7) < 1


def test_peak_of_a_lossless_tank():
    f = np.arange(1.5e9, 7.0e9, 1e6)
    l, c = 0.85e-9, 5.1e-12
    z = 1 / (1 / (2j * np.pi * f * l) + 2j * np.pi * f * c + 1e-3)
    found, height = equations.peak(f, z, equations.WINDOW["lo"])
    assert found == pytest.approx(1 / (2 * np.pi * np.sqrt(l * c)), abs=0.2e6)
    assert height == pytest.approx(1e3, rel=1e-3)


def stage(gm=0.04, ct=0.2e-12, ls=0.5e-9, rbias=1e18):
    m1 = {"gm": gm, "gds": 0.0, "cgd": 0.0, "cgb": 0.0, "sid": 0.0}
    return {"m1": m1, "ct": ct, "ls": ls, "rbias": rbias, "gm2": 1e3, "cm": 0.0, "sid2": 0.0,
            "cc1": 1.0, "lg": 1e-18, "l3": 1e-18, "c3": 0.0}


def test_degenerated_stage_input_resistance():
    omega = 2 * np.pi * 2.4e9
    design = stage()
    z_gate = equations.stage_solve(design, omega, 0.0, [[1, 0, 0]])[0, 0]
    z_ls = rf.inductor(design["ls"], omega)
    assert z_gate.real == pytest.approx(z_ls.real + 0.04 * z_ls.imag / (omega * 0.2e-12), rel=1e-6)
    assert z_gate.real == pytest.approx(0.04 * 0.5e-9 / 0.2e-12, rel=0.02)
    assert z_gate.imag == pytest.approx(z_ls.imag - 1 / (omega * 0.2e-12) - 0.04 * z_ls.real / (omega * 0.2e-12), rel=1e-6)


def test_noise_factor_of_a_resistor_at_the_gate():
    # the source and Rbias are both currents into G, so F = 1 + (T / T0) Rs / Rbias whatever the stage
    design = stage(ls=1e-15, rbias=5e3)
    omega = 2 * np.pi * 2.4e9
    assert equations.evaluate(design, omega, rf.T0)["factor"] == pytest.approx(1 + 50 / 5e3, rel=1e-6)
    assert equations.evaluate(design, omega, 2 * rf.T0)["factor"] == pytest.approx(1 + 2 * 50 / 5e3, rel=1e-6)


def two_tone_intercept(a1, a3, amplitude=1e-3):
    """Intercept amplitude from IM3 of a memoryless cubic driven by two tones 100 MHz apart."""
    time = np.arange(4000) * 2.5e-12
    x = amplitude * (np.cos(2 * np.pi * 2.4e9 * time) + np.cos(2 * np.pi * 2.5e9 * time))
    y = a1 * x + a3 * x**3
    spectrum = np.abs(np.fft.rfft(y)) * 2 / time.size
    frequency = np.fft.rfftfreq(time.size, 2.5e-12)
    tone, product = (spectrum[np.argmin(np.abs(frequency - value))] for value in (2.4e9, 2.3e9))
    return amplitude * math.sqrt(tone / product)


def test_intercept_of_one_stage():
    assert equations.intercept_amplitude(0.04, 0.3) == pytest.approx(math.sqrt(4 / 3 * 0.04 / 0.3), rel=1e-12)
    assert equations.intercept_amplitude(0.04, -0.3) == equations.intercept_amplitude(0.04, 0.3)
    assert two_tone_intercept(0.04, -0.3) == pytest.approx(equations.intercept_amplitude(0.04, -0.3), rel=1e-3)


def test_intercept_of_a_cascade():
    # the second stage's 5 V referred through a gain of 10 is 0.5 V at the input, beside the first's 1 V
    assert equations.cascade(1.0, 10.0, 5.0) == pytest.approx(1 / math.sqrt(1 + 4), rel=1e-12)
    assert equations.cascade(1.0, 10j, 5.0) == pytest.approx(equations.cascade(1.0, 10.0, 5.0), rel=1e-12)
    assert equations.cascade(1.0, 1e-6, 5.0) == pytest.approx(1.0, rel=1e-6)
    assert equations.dbm(6.325e-3) == pytest.approx(-40.0, abs=0.01)


def test_intercept_of_a_square_law_follower():
    # i = b1 v + b2 v^2 into 50 ohm has no b3, and its intercept comes from the fed-back v^2 alone
    b1, b2, load = 0.04, 0.1, 50.0
    gain = b1 * load / (1 + b1 * load)
    time = np.arange(4000) * 2.5e-12
    amplitude = 2e-3
    drive = amplitude * (np.cos(2 * np.pi * 2.4e9 * time) + np.cos(2 * np.pi * 2.5e9 * time))
    vgs = (-(1 + b1 * load) + np.sqrt((1 + b1 * load) ** 2 + 4 * b2 * load * drive)) / (2 * b2 * load)
    spectrum = np.abs(np.fft.rfft(drive - vgs))
    frequency = np.fft.rfftfreq(time.size, 2.5e-12)
    tone, product = (spectrum[np.argmin(np.abs(frequency - value))] for value in (2.4e9, 2.3e9))
    simulated = amplitude * math.sqrt(tone / product)
    assert equations.follower_intercept(b1, b2, 0.0, gain, gain, gain) == pytest.approx(simulated, rel=0.02)
    assert equations.effective_a3(b2, 0.0, -gain / b1, -gain / b1) == pytest.approx(-2 * b2**2 * load / (1 + b1 * load))


def test_taylor_coefficients_of_a_cubic():
    x = np.linspace(0.4, 0.8, 201)
    y = 1 + 2 * (x - 0.6) + 3 * (x - 0.6) ** 2 - 4 * (x - 0.6) ** 3
    assert parameters.taylor(x, y, 0.6, 0.05) == pytest.approx((2, 3, -4), rel=1e-6)
    with pytest.raises(equations.ParameterError):
        parameters.taylor(x, y, 0.6, 0.001)


def synthetic(points=3):
    """A parameter set of the right shape and roughly the stage's values, not a simulated one."""
    frequency = np.linspace(2.0e9, 6.0e9, points)
    ones = np.ones(points)
    parameters = {name: 1.0 for name in amplifier.SCALARS}
    parameters |= {"temperature": 300.0, "rbias": 30e3, "lg": 4.26e-9, "l3": 3.7e-9, "ls": 0.174e-9, "l1": 0.85e-9,
                   "l2": 1.1e-9, "l_bond": 1e-9, "r_bond": 0.2, "wire_scale": 1.0, "m1_a1": 0.034, "m1_a3": 0.1,
                   "follower_b1": 0.028, "follower_b3": 0.04}
    parameters |= {name: 1e-15 * ones for name in amplifier.REAL}
    parameters |= {"frequency": frequency, "gm": 0.036 * ones, "gds": 2e-3 * ones, "ct": 0.2e-12 * ones,
                   "cgd": 0.1e-12 * ones, "cm": 0.3e-12 * ones, "cc1": 4e-12 * ones, "c3": 0.63e-12 * ones,
                   "sid": 5e-22 * ones, "follower_noise": 1e-18 * ones}
    parameters |= {name: 1e-6 * ones + 0j for name in amplifier.COMPLEX}
    parameters |= {"gm2": 0.038 * ones + 0j, "follower_gain": 0.47 * ones + 0j, "y_decap": 0.3 * ones + 0j,
                   "follower_output": 30 * ones + 0j, "cascode_v_v": 1e-3j * ones}
    parameters |= {name: 0.9 + 0j for name in amplifier.COMPLEX_SCALARS}
    parameters |= {name: 1e-15 * np.ones((8, points)) for name in amplifier.BANK}
    parameters |= {"lo_c": np.linspace(5.0, 3.4, 8)[:, None] * 1e-12 * ones, "hi_c": np.linspace(0.95, 0.7, 8)[:, None] * 1e-12 * ones,
                   "lo_g": 1e-3 * np.ones((8, points)), "hi_g": 1e-4 * np.ones((8, points))}

    # low gain: each bank with its shunt's 17 ohm across its series element
    parameters |= {f"{name}_low": parameters[name] for name in amplifier.BANK}
    parameters |= {"lo_g_low": parameters["lo_g"] + 1 / 17, "hi_g_low": parameters["hi_g"] + 1 / 17}
    return parameters


def realistic():
    """The synthetic set with the package, leads and wire estimates at the top level's values."""
    return synthetic() | {"l_ground": 0.2e-9, "r_ground": 0.05, "r_lg": 0.5, "r_l3": 0.5, "r_ls": 0.1, "r_l1": 0.2, "r_l2": 0.2,
                          **{f"wire_{node}": 20e-15 for node in "abgsxd"}}


def test_synthetic_set_gives_a_finite_response():
    built = amplifier.Model(synthetic())
    found = built.response([2.4e9, 5.2e9], 4, 4)
    assert all(np.all(np.isfinite(value)) for value in found.values())
    assert np.all(found["nf_db"] > 0)


def test_missing_or_garbled_parameters_raise():
    amplifier.check(synthetic())
    broken = synthetic()
    del broken["cgd"]
    with pytest.raises(equations.ParameterError, match="cgd"):
        amplifier.check(broken)
    for name, value in (("gm", np.array([0.03, np.nan, 0.03])), ("l1", "0.85 nH"), ("lo_c", np.ones((7, 3))),
                        ("gm2", [0.03, "x", 0.03]), ("frequency", np.array([3e9, 2e9, 4e9])), ("ls", -1e-10)):
        with pytest.raises(equations.ParameterError):
            amplifier.check(synthetic() | {name: value})
    with pytest.raises(equations.ParameterError, match="unknown"):
        amplifier.check(synthetic() | {"gm3": 1.0})


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    built = amplifier.Model(synthetic())
    built.save(tmp_path / "parameters.json")
    again = amplifier.Model.load(tmp_path / "parameters.json")
    assert again.parameters["gm2"] == pytest.approx(built.parameters["gm2"])
    with pytest.raises(equations.ParameterError):
        amplifier.from_json((CASES / "model_parameters_garbled.json").read_text())
    with pytest.raises(equations.ParameterError):
        amplifier.from_json("{not json")


def test_committed_law_names_its_generator_and_trims_the_right_way():
    text = tank_law.LAW_FILE.read_text()
    assert next(iter(json.loads(text))) == "generator"
    assert "make law" in json.loads(text)["generator"]
    law = trim.TankLaw.from_model()
    assert law.pick("lo", 2.4e9, 4) == 4
    assert law.pick("hi", 5.45e9, 4) > 4
    assert law.pick("hi", 4.95e9, 4) < 4


def test_law_missing_a_value_raises():
    with pytest.raises(equations.ParameterError, match="missing"):
        tank_law.read_law(CASES / "tank_law_missing.json")
    with pytest.raises(equations.ParameterError):
        tank_law.read_law(CASES / "absent.json")


def test_low_gain_lowers_s21_and_lifts_the_follower_intercept():
    built = amplifier.Model(realistic())
    for f in amplifier.BANDS.values():
        high, low = (rf.db20(built.response([f], 4, 4, mode)["s21"][0]) for mode in amplifier.MODES)
        assert 3 < high - low < 30
        intercepts = [built.iip3(f, 4, 4, mode) for mode in amplifier.MODES]
        # the follower's share is referred to the input through the gain to D, which falls by the step
        assert intercepts[1]["follower_dbm"] - intercepts[0]["follower_dbm"] == pytest.approx(high - low, abs=0.05)
        assert intercepts[1]["stage_dbm"] == pytest.approx(intercepts[0]["stage_dbm"], abs=0.05)
    assert built.response([2.4e9], 4, 4)["s21"] == pytest.approx(built.response([2.4e9], 4, 4, "high")["s21"])
    with pytest.raises(equations.ParameterError, match="mode"):
        built.response([2.4e9], 4, 4, "medium")
    with pytest.raises(equations.ParameterError, match="mode"):
        built.centre_response(2.4e9, 4, 4, "medium")


def test_parameter_set_needs_the_low_gain_tables():
    broken = synthetic()
    del broken["hi_g_low"]
    with pytest.raises(equations.ParameterError, match="hi_g_low"):
        amplifier.check(broken)
    with pytest.raises(equations.ParameterError):
        amplifier.check(synthetic() | {"lo_c_low": np.ones((8, 2))})


def write_passives(folder, frequency, level, code, series, p_shunt, n_shunt):
    """A passives file of the model deck for two-port banks of known series and shunt admittances."""
    columns = [frequency]
    for _ in ("lo", "hi"):
        for y in (series + p_shunt, -series, series + n_shunt):
            columns += [y.real, y.imag]
    columns += [np.full(frequency.size, 0.3), np.zeros(frequency.size), np.zeros(frequency.size), 2 * np.pi * frequency * 1.02e-12]
    names = "frequency lo11 lo11 lo21 lo21 lo22 lo22 hi11 hi11 hi21 hi21 hi22 hi22 decap decap wire wire"
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T)
    (folder / f"passives_{level}_{code}.dat").write_text(names + "\n" + rows + "\n")


def test_bank_tables_read_from_the_passives_files(tmp_path):
    frequency = np.array([2.0e9, 4.0e9, 6.0e9])
    w = 2 * np.pi * frequency
    for level, shunt in ((1, 0.0), (0, 1 / 17)):
        for code in range(8):
            series = 1e-3 * (code + 1) + shunt + 1j * w * (3e-12 + code * 0.27e-12)
            write_passives(tmp_path, frequency, level, code, series, 1j * w * 0.14e-12, 2e-4 + 1j * w * 0.11e-12)
    found = parameters.read_banks(tmp_path, frequency)
    assert found["lo_c"][5] == pytest.approx(np.full(3, 3e-12 + 5 * 0.27e-12), rel=1e-9)
    assert found["hi_g"][2] == pytest.approx(np.full(3, 3e-3), rel=1e-9)
    assert found["lo_g_low"][2] - found["lo_g"][2] == pytest.approx(np.full(3, 1 / 17), rel=1e-9)
    assert found["hi_cp"][0] == pytest.approx(np.full(3, 0.14e-12), rel=1e-9)
    assert found["hi_gn_low"][7] == pytest.approx(np.full(3, 2e-4), rel=1e-9)
    assert found["wire_scale"] == pytest.approx(1.02, rel=1e-9)

    (tmp_path / "passives_0_3.dat").unlink()
    with pytest.raises(BenchError, match="passives_0_3"):
        parameters.read_banks(tmp_path, frequency)
    with pytest.raises(BenchError, match="grids"):
        parameters.read_banks(tmp_path, frequency[:2])
