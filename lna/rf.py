"""RF figures: dB, Edwards-Sinsky mu, noise figure, tone amplitudes, and the Q = 10 inductor model."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def inductor(l, omega, q=10.0, bands=(2 * np.pi * 2.4e9, 2 * np.pi * 5.2e9)):
    """Impedance of cells/ind_q10.spice, L in series with Rs, both shunted by Rp, Q of q at both bands."""
    w1, w2 = bands
    z = 1j * omega * l + l * w1 * w2 / (q * (w1 + w2))
    r_shunt = q * l * (w1 + w2)
    return z * r_shunt / (z + r_shunt)


def db20(value):
    return 20 * np.log10(np.abs(value))


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the output side; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(output_noise, gain, source_ohms=50.0):
    """NF referred to 290 K from the output noise (V^2/Hz) of a circuit whose source resistor is noiseless.

    gain is the voltage transfer from the source's open-circuit voltage to the output node."""
    source_noise = 4 * BOLTZMANN * T0 * source_ohms * np.abs(gain) ** 2
    return 10 * np.log10(1 + np.asarray(output_noise) / source_noise)


def whole_periods(time, start, period, least=8):
    """Mask of the uniformly spaced samples in the whole periods that fit after start."""
    periods = int(np.floor((time[-1] - start) / period + 1e-9))
    if periods < 1:
        raise ValueError("the record holds no whole period after the start")
    chosen = (time >= start - 1e-15) & (time < start + periods * period - 1e-15)
    step = np.diff(time[chosen])
    if step.size < least or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the samples in the window are not uniformly spaced")
    return chosen


def tone_amplitude(time, signal, frequency, start, period):
    """Peak amplitude of one tone over the whole periods that fit after start, on uniformly spaced samples."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 16:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    chosen = whole_periods(time, start, period)
    phase = np.exp(-2j * np.pi * frequency * time[chosen])
    return 2 * np.abs(np.sum(signal[chosen] * phase)) / np.count_nonzero(chosen)


# source reflections for a noise-parameter fit: the match, and two rings around it
NOISE_SOURCES = ([0j] + [0.35 * np.exp(1j * np.pi * k / 3) for k in range(6)]
                 + [0.6 * np.exp(1j * np.pi * (k + 0.5) / 3) for k in range(6)])


def noise_parameters(source_admittances, factors):
    """Fmin, Rn (ohm) and Yopt (S) from noise factors measured at four or more source admittances.

    F = Fmin + Rn / Gs |Ys - Yopt|^2, multiplied by Gs, is linear in Rn, Fmin - 2 Rn Gopt,
    -2 Rn Bopt and Rn |Yopt|^2, so a least-squares fit over the sources gives all four."""
    ys = np.asarray(source_admittances, dtype=complex)
    f = np.asarray(factors, dtype=float)
    if ys.ndim != 1 or ys.shape != f.shape or ys.size < 4:
        raise ValueError("four or more source admittances, each with one noise factor, are needed")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(f))) or np.any(ys.real <= 0) or np.any(f < 1):
        raise ValueError("every source needs a positive conductance and a finite noise factor of at least 1")
    g, b = ys.real, ys.imag
    regressors = np.column_stack([np.abs(ys) ** 2, g, b, np.ones_like(g)])
    (rn, a, c, d), *_ = np.linalg.lstsq(regressors, f * g, rcond=None)
    if rn <= 0:
        raise ValueError("the fit gives no positive noise resistance")
    g_opt_squared = d / rn - (c / (2 * rn)) ** 2
    y_opt = np.sqrt(max(g_opt_squared, 0.0)) - 1j * c / (2 * rn)
    f_min = a + 2 * rn * y_opt.real
    return f_min, rn, y_opt
