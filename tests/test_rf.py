import numpy as np
import pytest

from lna import rf


def test_mu_of_a_matched_attenuator():
    assert rf.mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_mu_of_a_unilateral_two_port():
    assert rf.mu_factor(0.6, 0, 3.0, 0.5) == pytest.approx(2.0)
    assert rf.mu_factor(0.6, 0, 3.0, 1.25) == pytest.approx(0.8)


def test_mu_with_complex_terms():
    # by hand: delta = -0.2 + 0.15j, |S22 - delta conj(S11)| = |0.455 - 0.06j|
    expected = 0.91 / (np.hypot(0.455, 0.06) + 0.2)
    assert rf.mu_factor(0.3j, 0.1, 2.0, 0.5) == pytest.approx(expected)
    # the input-side factor, with the ports swapped, is another number
    assert rf.mu_factor(0.5, 0.1, 2.0, 0.3j) == pytest.approx(0.75 / (np.hypot(0.1, 0.225) + 0.2))


def test_noise_figure_of_a_matched_shunt_resistor():
    # 50 ohm across the input at 290 K halves the voltage and doubles the noise: F = 2
    density = 4 * rf.BOLTZMANN * 290 * 50 / 4
    gain = 0.5
    assert rf.noise_figure_db(density, gain) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert rf.noise_figure_db(2 * density, gain) == pytest.approx(10 * np.log10(3), abs=1e-9)


def test_noise_figure_of_a_noiseless_circuit():
    assert rf.noise_figure_db(0.0, 7.0) == 0.0


def test_tone_amplitudes_of_two_tones():
    time = np.arange(0, 17.5e-9, 2e-12)
    signal = 3e-3 * np.sin(2 * np.pi * 2.4e9 * time + 0.3) + 1e-3 * np.cos(2 * np.pi * 5.2e9 * time) + 0.2
    assert rf.tone_amplitude(time, signal, 2.4e9, 7.5e-9, 2.5e-9) == pytest.approx(3e-3, rel=1e-6)
    assert rf.tone_amplitude(time, signal, 5.2e9, 7.5e-9, 2.5e-9) == pytest.approx(1e-3, rel=1e-6)


def test_tone_amplitude_refuses_bad_records():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(ValueError):
        rf.tone_amplitude(time, time[:-1], 2.4e9, 0, 2.5e-9)
    with pytest.raises(ValueError):
        rf.tone_amplitude(time, np.sin(time), 2.4e9, 9e-9, 2.5e-9)
    uneven = np.sort(np.random.default_rng(1).uniform(0, 10e-9, 4000))
    with pytest.raises(ValueError):
        rf.tone_amplitude(uneven, np.sin(uneven), 2.4e9, 0, 2.5e-9)
