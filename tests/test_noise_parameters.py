import numpy as np
import pytest

from lna import rf


def factors(admittances, f_min, rn, y_opt):
    admittances = np.asarray(admittances)
    return f_min + rn / admittances.real * np.abs(admittances - y_opt) ** 2


SOURCES = 1 / (50 * (1 + np.array([0, 0.3, 0.3j, -0.3, -0.3j, 0.5 + 0.2j])) / (1 - np.array([0, 0.3, 0.3j, -0.3, -0.3j, 0.5 + 0.2j])))


@pytest.mark.parametrize("y_opt", [0.008 - 0.004j, 0.03 + 0.01j])
def test_known_noise_parameters_come_back(y_opt):
    f_min, rn, fitted = rf.noise_parameters(SOURCES, factors(SOURCES, 1.4, 25.0, y_opt))
    assert f_min == pytest.approx(1.4, rel=1e-6)
    assert rn == pytest.approx(25.0, rel=1e-6)
    assert fitted == pytest.approx(y_opt, rel=1e-6)


def test_sign_of_the_optimum_susceptance_is_kept():
    _, _, low = rf.noise_parameters(SOURCES, factors(SOURCES, 1.2, 30.0, 0.01 + 0.006j))
    _, _, high = rf.noise_parameters(SOURCES, factors(SOURCES, 1.2, 30.0, 0.01 - 0.006j))
    assert low.imag > 0 > high.imag


def test_too_few_or_garbled_sources_raise():
    with pytest.raises(ValueError):
        rf.noise_parameters(SOURCES[:3], factors(SOURCES[:3], 1.2, 30.0, 0.01))
    garbled = factors(SOURCES, 1.2, 30.0, 0.01)
    garbled[2] = np.nan
    with pytest.raises(ValueError):
        rf.noise_parameters(SOURCES, garbled)
    with pytest.raises(ValueError):
        rf.noise_parameters(-SOURCES, factors(SOURCES, 1.2, 30.0, 0.01))
