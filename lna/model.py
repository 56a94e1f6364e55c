"""Amplifier model: input network, cascode stage, coupled tanks with the supply, and follower, from block simulations."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from lna import bench, kit, rf, trim

ROOT = kit.ROOT
TOP = ROOT / "cells" / "lna_dualband.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
LAW_FILE = ROOT / "lna" / "tank_law.json"
LAW_GENERATOR = "python3 -m lna.model law (make law), the model's tank law from the extracted blocks at tt"

RS = 50.0
K = rf.BOLTZMANN
T_ROOM = 300.0
BANDS = {"2g4": 2.4e9, "5g2": 5.2e9}
CENTRE = {"lo": 2.4e9, "hi": 5.2e9}
WINDOW = {"lo": (1.8e9, 3.4e9), "hi": (3.8e9, 6.8e9)}
CODES = np.arange(8)
MID_CODE = 4
SWEEP = np.linspace(1.6e9, 7.5e9, 591)

# two-tone spacing of the IIP3, as make linearity runs it on the transistors
TONE_SPACING = 50e6


class ParameterError(ValueError):
    """A parameter set is missing a value or holds one that can't be used."""


def number(text):
    """A SPICE number with its scale suffix, such as 4.26n, 20f or 1meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ParameterError(f"{text!r} is not a SPICE number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale[match[2]]


# Input network and stage

def coil(design, name, omega):
    """An off-core inductor with the resistance of its leads."""
    return rf.inductor(design[name], omega) + design.get(f"r_{name}", 0.0)


def tank(l3, c3, omega, lead=0.0):
    """L3, with its leads' resistance, in parallel with C3."""
    z_l = rf.inductor(l3, omega) + lead
    return z_l / (1 + 1j * omega * c3 * z_l)


def stage_matrix(design, omega, y_source):
    """Node admittance matrix of G, S and M (M1 drain) with D, and VDD at M2's gate, at AC ground.

    M1's bulk is on VSS, so a voltage at S also turns on gmb."""
    m1, ct = design["m1"], design["ct"]
    gm, cgd, cgb = m1["gm"], m1["cgd"], m1["cgb"]
    gmb = m1.get("gmb", 0.0)
    gm2 = design["gm2"]
    y_ct, y_gd = 1j * omega * ct, 1j * omega * cgd
    y_ds = m1["gds"] + 1j * omega * m1.get("cds", 0.0)
    y_s = 1 / coil(design, "ls", omega) + design.get("g_source", 0.0) + 1j * omega * design.get("cs", 0.0)
    y_m = design.get("g_mid", 0.0) + 1j * omega * design["cm"]
    g = y_source + 1 / design["rbias"] + design.get("g_gate", 0.0) + 1j * omega * cgb
    return np.array([
        [g + y_ct + y_gd, -y_ct, -y_gd],
        [-y_ct - gm, y_ct + y_s + gm + gmb + y_ds, -y_ds],
        [-y_gd + gm, -gm - gmb - y_ds, y_gd + y_ds + y_m + gm2],
    ], dtype=complex)


def stage_solve(design, omega, y_source, injections):
    """Node voltages of G, S and M (M1 drain) for each set of injected currents.

    M2 is a common-gate device with D at AC ground, its channel noise flowing from D into M."""
    return np.linalg.solve(stage_matrix(design, omega, y_source), np.array(injections, dtype=complex).T)


def amplifier_matrix(design, omega, y_source, network):
    """Node admittance matrix of G, S, M, D, X, VDD and VSS: the stage, its couplings to D and to
    M2's gate at VDD, and the output network's matrix of D, X, VDD and VSS (without the stage)."""
    cascode = design["cascode"]
    size = 3 + network.shape[0]
    matrix = np.zeros((size, size), dtype=complex)
    matrix[:3, :3] = stage_matrix(design, omega, y_source)
    matrix[3:, 3:] = network
    d, v = 3, 5
    for row, name in ((0, "g"), (1, "s"), (2, "m")):
        matrix[row, d] += cascode[f"{name}_d"]
        matrix[row, v] += cascode[f"{name}_v"]
    matrix[d, 2] += -design["gm2"]
    matrix[v, 2] += -cascode["v_m"]
    matrix[d, d] += cascode["d_d"]
    matrix[d, v] += cascode["d_v"]
    matrix[v, d] += cascode["v_d"]
    matrix[v, v] += cascode["v_v"]
    return matrix


def ladder(design, omega):
    """Series elements from RFIN to G, each with the shunt capacitance of the node ahead of it."""
    shunt = design.get("shunt", {})
    return [(shunt.get("rfin", 0.0), 1 / (1j * omega * design["cc1"])),
            (shunt.get("a", 0.0), coil(design, "lg", omega)),
            (shunt.get("b", 0.0), tank(design["l3"], design["c3"], omega, design.get("r_l3", 0.0)))]


def source_at_gate(design, omega, source):
    """EMF (per volt of source EMF) and impedance of the source and the input network, seen from G."""
    emf, z = 1.0 + 0j, complex(source)
    for capacitance, series in ladder(design, omega):
        divider = 1 + 1j * omega * capacitance * z
        emf, z = emf / divider, z / divider + series
    return emf, z


def input_impedance(design, omega, z_gate):
    z = z_gate
    for capacitance, series in reversed(ladder(design, omega)):
        z = z + series
        z = z / (1 + 1j * omega * capacitance * z)
    return z


def evaluate(design, omega, t_res=T_ROOM, source=RS, network=None, readout=(1, 0, 0), drain_noise=0.0, output_noise=0.0):
    """Input impedance, transfer from the source EMF and noise factor at one frequency.

    Without a network, D is at AC ground and the transfer is the current drawn from D. With the
    output network's matrix of D, X and VDD, the stage and the tanks are solved together, so the
    swing at D and VDD acts back on the input, and the transfer is readout's sum of V(D), V(X)
    and V(VDD). drain_noise is a current density at D and output_noise a voltage density at the
    readout, for the output network's loss and the follower."""
    emf, z_source = source_at_gate(design, omega, source)
    if network is None:
        matrix = stage_matrix(design, omega, 0.0)
    else:
        matrix = amplifier_matrix(design, omega, 0.0, network)
    size = matrix.shape[0]

    def unit(*pairs):
        vector = np.zeros(size, dtype=complex)
        for node, value in pairs:
            vector[node] += value
        return vector

    z_probe = np.linalg.solve(matrix, unit((0, 1)))[0]
    z_in = input_impedance(design, omega, z_probe)
    y_source = 1 / z_source
    matrix[0, 0] += y_source

    # Unit sources: source EMF, Rbias, Ls loss, M1 channel, M2 channel, and the output network at D.
    # Left out are M1's induced gate noise, the bias mirror's noise reaching G through Rbias and
    # the gate resistance of the drawn devices, beyond what the drain noise run holds.
    y_ls = 1 / coil(design, "ls", omega)
    m2_channel = unit((2, 1)) if network is None else unit((2, 1), (3, -1))
    injections = [unit((0, emf * y_source)), unit((0, 1)), unit((1, y_ls)), unit((1, 1), (2, -1)), m2_channel]
    if network is not None:
        injections.append(unit((3, 1)))
    injections = np.array(injections)
    nodes = np.linalg.solve(matrix, injections.T)
    if network is None:
        output = -design["gm2"] * nodes[2]
        output[4] += 1
    else:
        output = np.asarray(readout) @ nodes[3:]

    # The input network is passive and at one temperature, so its own thermal noise at G is
    # 4kT Re(Z) less the source's share, referred here to the source EMF.
    network_loss = z_source.real - complex(source).real * abs(emf) ** 2
    densities = [
        4 * K * t_res * network_loss / abs(emf) ** 2,
        4 * K * t_res / design["rbias"],
        4 * K * t_res * coil(design, "ls", omega).real,
        design["m1"]["sid"],
        design["sid2"],
    ]
    names = ["input network", "rbias", "ls", "m1", "m2"]
    shares = np.array(densities) * np.abs(output[:5]) ** 2
    if network is not None:
        shares = np.append(shares, [drain_noise * abs(output[5]) ** 2, output_noise])
        names += ["tanks", "follower"]
    source_noise = 4 * K * rf.T0 * complex(source).real * abs(output[0]) ** 2
    return {
        "zin": z_in,
        "s11_db": rf.db20((z_in - RS) / (z_in + RS)),
        "transconductance": abs(output[0]),
        "output": output[0],
        "drain": nodes[3, 0] if network is not None else np.nan,
        "vgs": nodes[0, 0] - nodes[1, 0],
        "channel": output[3],
        "vgs_channel": nodes[0, 3] - nodes[1, 3],
        "factor": 1 + shares.sum() / source_noise,
        "shares": dict(zip(names, shares / source_noise)),
    }


def noise_parameters(design, omega):
    """NFmin (dB), Rn (ohm) and Gamma_opt at RFIN, from the model's noise factor at thirteen sources."""
    sources = [RS * (1 + g) / (1 - g) for g in rf.NOISE_SOURCES]
    factors = [evaluate(design, omega, source=z)["factor"] for z in sources]
    f_min, rn, y_opt = rf.noise_parameters([1 / z for z in sources], factors)
    return 10 * np.log10(f_min), rn, (1 - RS * y_opt) / (1 + RS * y_opt)


def optimum_resistance(design, omega):
    """Source resistance of least noise at omega, the source reactance tuned out and loss-free."""
    z_probe = stage_solve(design, omega, 0.0, [[1, 0, 0]])[0, 0]
    y_ls = 1 / coil(design, "ls", omega)
    densities = np.array([4 * K * T_ROOM / design["rbias"], 4 * K * T_ROOM * coil(design, "ls", omega).real,
                          design["m1"]["sid"], design["sid2"]])
    factors = []
    resistances = np.geomspace(5, 500, 181)
    for r in resistances:
        y_source = 1 / (r - 1j * z_probe.imag)
        nodes = stage_solve(design, omega, y_source, [[y_source, 0, 0], [1, 0, 0], [0, y_ls, 0], [0, 1, -1], [0, 0, 1]])
        output = -design["gm2"] * nodes[2]
        output[4] += 1
        noise = (densities * np.abs(output[1:]) ** 2).sum()
        factors.append(1 + noise / (4 * K * rf.T0 * r * abs(output[0]) ** 2))
    return resistances[int(np.argmin(factors))]


# Output network

def between(frequency, values, f):
    """Values on a rising frequency grid at f, linear in f squared and extrapolated from the end segments.

    On two points this is a + b f^2, which covers both series and shunt loss of a capacitor."""
    x = np.asarray(frequency, dtype=float) ** 2
    f2 = np.asarray(f, dtype=float) ** 2
    index = np.clip(np.searchsorted(x, f2) - 1, 0, x.size - 2)
    weight = (f2 - x[index]) / (x[index + 1] - x[index])
    values = np.asarray(values)
    return values[..., index] * (1 - weight) + values[..., index + 1] * weight


def admittance(frequency, c, g, f):
    return between(frequency, g, f) + 2j * np.pi * np.asarray(f) * between(frequency, c, f)


class Banks:
    """C and G of both banks at every code on a frequency grid, each a pi: bank_lo with P on VDD and N
    on X, bank_hi with P on X and N on D."""

    def __init__(self, frequency, lo, hi, extra_lo=0.0, extra_hi=0.0):
        self.frequency = np.asarray(frequency, dtype=float)
        self.lo, self.hi = lo, hi
        self.extra_lo, self.extra_hi = extra_lo, extra_hi

    def pi(self, table, code, f, extra):
        """Series element and the shunts at P and N of a floating bank."""
        series = admittance(self.frequency, table["c"][code], table["g"][code], f) + 2j * np.pi * f * extra
        return (series, admittance(self.frequency, table["cp"][code], table["gp"][code], f),
                admittance(self.frequency, table["cn"][code], table["gn"][code], f))

    def y_lo(self, code, f):
        return self.pi(self.lo, code, f, self.extra_lo)

    def y_hi(self, code, f):
        return self.pi(self.hi, code, f, self.extra_hi)


def network_matrix(output, code_lo, code_hi, f):
    """Node admittance matrices of D, X, VDD and VSS at each frequency of f, or of D and X alone
    for an ideal supply.

    VDD -- (L1 || bank_lo) -- X -- (L2 || bank_hi) -- D, with the loads at X and D. With a supply,
    VDD is a node of its own, fed through the bond wire and loaded by the follower's drain, and
    the follower draws its drain current from it in proportion to V(D). VSS, the IP's ground
    behind its down-bonds, holds the decap from VDD and the banks' and wires' shunts, so the
    decap decouples VDD only as well as the down-bonds let it."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    banks = output["banks"]
    upper, shunt_v, shunt_x_lo = banks.y_lo(code_lo, f)
    lower, shunt_x, shunt_d = banks.y_hi(code_hi, f)
    y_upper = upper + 1 / coil(output, "l1", w)
    y_lower = lower + 1 / coil(output, "l2", w)
    to_ground_x = 1j * w * output["c_wire_x"] + shunt_x + shunt_x_lo
    to_ground_d = 1j * w * output["c_wire_d"] + shunt_d
    y_x = y_upper + y_lower + to_ground_x
    y_d = y_lower + to_ground_d + between(output["frequency"], output["y_load"], f)
    if output.get("y_supply") is None:
        matrix = np.array([[y_d, -y_lower], [-y_lower, y_x]])
    else:
        grid = output["frequency"]
        y_follower, y_supply = between(grid, output["y_follower"], f), between(grid, output["y_supply"], f)
        y_back = between(grid, output["y_follower_back"], f)
        y_bond, y_decap, y_ground = (between(grid, output[name], f) for name in ("y_bond", "y_decap", "y_ground"))
        matrix = np.array([
            [y_d, -y_lower, y_back, -to_ground_d],
            [-y_lower, y_x, -y_upper, -to_ground_x],
            [y_follower, -y_upper, y_upper + y_supply + y_bond + y_decap + shunt_v, -y_decap - shunt_v],
            [-to_ground_d, -to_ground_x, -y_decap - shunt_v, to_ground_d + to_ground_x + shunt_v + y_decap + y_ground],
        ])
    return np.moveaxis(matrix, -1, 0)


def drain_network(output, code_lo, code_hi, f):
    """Voltages at D and at VDD per ampere injected into D, at each frequency of f."""
    matrix = network_matrix(output, code_lo, code_hi, f)
    injection = np.zeros(matrix.shape[:2], dtype=complex)
    injection[:, 0] = 1.0
    voltages = np.linalg.solve(matrix, injection[..., None])[..., 0]
    supply = voltages[:, 2] if voltages.shape[1] >= 3 else np.zeros(voltages.shape[0], dtype=complex)
    return voltages[:, 0], supply


def drain_impedance(output, code_lo, code_hi, f):
    return drain_network(output, code_lo, code_hi, f)[0]


def peak(f, z, window):
    """Peak of abs(z) inside window, refined by a parabola through the top three points."""
    inside = (f >= window[0]) & (f <= window[1])
    f, magnitude = f[inside], np.abs(z[inside])
    top = int(np.argmax(magnitude))
    if top in (0, len(f) - 1):
        raise ValueError(f"peak on the window edge at {f[top] / 1e9:.3f} GHz")
    y0, y1, y2 = magnitude[top - 1 : top + 2]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = f[1] - f[0]
    return f[top] + shift * step, y1 - 0.25 * (y0 - y2) * shift


def peaks(output, code_lo, code_hi):
    """Resonance of each tank, as the peaks of the impedance at D."""
    f = np.arange(1.5e9, 7.0e9, 1e6)
    z = drain_impedance(output, code_lo, code_hi, f)
    return {band: peak(f, z, WINDOW[band]) for band in ("lo", "hi")}


# Tank law

def fit_law(output):
    """Whole tank capacitance C = 1 / (w^2 L) against both codes, fitted as C0 + k Cu + j C_other."""
    law = {}
    for band, l in (("lo", output["l1"]), ("hi", output["l2"])):
        rows, targets = [], []
        for own in CODES:
            for other in (0, MID_CODE, 7):
                code_lo, code_hi = (own, other) if band == "lo" else (other, own)
                f = peaks(output, code_lo, code_hi)[band][0]
                rows.append([1.0, own, other - MID_CODE])
                targets.append(1 / ((2 * np.pi * f) ** 2 * l))
        c0, cu, c_other = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
        law[band] = {"l": float(l), "c0": float(c0), "cu": float(cu), "c_other": float(c_other)}
    return law


def tank_capacitance(entry, code, other=MID_CODE):
    """Tank capacitance of one band at its code, with the other bank at other."""
    return entry["c0"] + code * entry["cu"] + (other - MID_CODE) * entry.get("c_other", 0.0)


def resonance(entry, code, other=MID_CODE):
    return 1 / (2 * np.pi * np.sqrt(entry["l"] * tank_capacitance(entry, code, other)))


def frequency_ratio(entry, code_from, code_to, other_from=MID_CODE, other_to=MID_CODE):
    """f(code_to) / f(code_from) of one band, which holds at any corner to first order."""
    return math.sqrt(tank_capacitance(entry, code_from, other_from) / tank_capacitance(entry, code_to, other_to))


def write_law(law, path=LAW_FILE):
    text = {"generator": LAW_GENERATOR, "corner": "tt", "netlists": "extracted"} | law
    Path(path).write_text(json.dumps(text, indent=2) + "\n")


def read_law(path=LAW_FILE):
    """The committed tank law, checked: both bands with a finite L, C0, Cu and C_other."""
    try:
        text = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"the tank law in {path} can't be read: {error}") from None
    law = {}
    for band in ("lo", "hi"):
        entry = text.get(band) if isinstance(text, dict) else None
        if not isinstance(entry, dict):
            raise ParameterError(f"the tank law in {path} has no band {band}")
        try:
            law[band] = {name: float(entry[name]) for name in ("l", "c0", "cu", "c_other")}
        except (KeyError, TypeError, ValueError):
            raise ParameterError(f"the tank law of band {band} in {path} is missing a value or holds a garbled one") from None
        if not all(math.isfinite(value) for value in law[band].values()) or min(law[band]["l"], law[band]["c0"], law[band]["cu"]) <= 0:
            raise ParameterError(f"the tank law of band {band} in {path} holds a value that is not finite or not positive")
    return law


# Third-order terms

def taylor(x, y, centre, span, degree=5):
    """Coefficients a1, a2, a3 of y about x = centre, from a least-squares polynomial over centre +- span."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    inside = np.abs(x - centre) <= span
    if np.count_nonzero(inside) < 2 * degree + 1:
        raise ParameterError(f"the sweep has too few points within {span:g} of {centre:g}")
    coefficients = np.polynomial.polynomial.polyfit(x[inside] - centre, y[inside], degree)
    return coefficients[1], coefficients[2], coefficients[3]


def intercept_amplitude(a1, a3):
    """Input amplitude of each of two tones at which the third-order product meets the fundamental."""
    return math.sqrt(4 / 3 * abs(a1 / a3))


def effective_a3(a2, a3, h_spacing, h_harmonic):
    """Third-order coefficient of a device with its second-order product fed back through the circuit.

    h_spacing and h_harmonic are the gate-source voltage per ampere of the device's own current at
    the tones' difference frequency and at twice the tone frequency."""
    return a3 + 2 / 3 * a2**2 * (2 * h_spacing + h_harmonic)


def follower_intercept(b1, b2, b3, gain, gain_spacing, gain_harmonic):
    """Input intercept amplitude of a follower whose gate-to-source gain is gain at the tones,
    gain_spacing at their difference frequency and gain_harmonic at twice the tone frequency."""
    b3 = effective_a3(b2, b3, -gain_spacing / b1, -gain_harmonic / b1)
    return intercept_amplitude(b1, b3) / abs(1 - gain) ** 1.5


def cascade(first, gain, second):
    """Input-referred intercept amplitude of two stages, second's referred through the first's voltage gain."""
    return 1 / math.sqrt(1 / first**2 + abs(gain) ** 2 / second**2)


def dbm(amplitude, resistance=RS):
    """Available power of a source of this EMF amplitude, in dBm."""
    return 10 * math.log10(amplitude**2 / (8 * resistance) / 1e-3)


# Parameter set

SCALARS = ("temperature", "stage_current", "gate_voltage", "follower_vgs", "rbias",
           "lg", "l3", "ls", "l1", "l2", "r_lg", "r_l3", "r_ls", "r_l1", "r_l2", "l_bond", "r_bond", "l_ground", "r_ground",
           "wire_a", "wire_b", "wire_g", "wire_s", "wire_x", "wire_d", "wire_scale",
           "m1_a1", "m1_a2", "m1_a3", "follower_b1", "follower_b2", "follower_b3")
REAL = ("gm", "gmb", "gds", "cds", "ct", "cgd", "cgb", "cs", "cm", "g_gate", "g_source", "g_mid", "sid", "follower_noise",
        "cc1", "c3", "c_rfin", "c_a", "c_b")
CASCODE = ("g_d", "g_v", "s_d", "s_v", "m_d", "m_v", "d_d", "d_v", "v_m", "v_d", "v_v")
COMPLEX = ("gm2", "y_drain", "y_cascode", "follower_gain", "follower_source_gain", "follower_input", "follower_drain",
           "follower_output",
           "follower_supply_gain", "follower_supply_input", "follower_supply", "y_decap") + tuple(f"cascode_{name}" for name in CASCODE)
BANK = tuple(f"{band}_{kind}{side}" for band in ("lo", "hi") for side in ("", "p", "n") for kind in ("c", "g"))
COMPLEX_SCALARS = ("follower_spacing_gain",)
POSITIVE = ("temperature", "rbias", "lg", "l3", "ls", "l1", "l2", "l_bond", "wire_scale")


def check(parameters):
    """The parameter set as arrays of the right shape; a missing, extra, garbled or non-finite value raises."""
    if not isinstance(parameters, dict):
        raise ParameterError("a parameter set is a table of named values")
    wanted = set(SCALARS + REAL + COMPLEX + COMPLEX_SCALARS + BANK) | {"frequency"}
    if missing := sorted(wanted - set(parameters)):
        raise ParameterError(f"the parameter set has no {', '.join(missing)}")
    if extra := sorted(set(parameters) - wanted):
        raise ParameterError(f"the parameter set holds unknown names {', '.join(extra)}")

    def array(name, kind, shape):
        if kind is float and np.iscomplexobj(parameters[name]):
            raise ParameterError(f"the parameter {name} is complex where a real value belongs")
        try:
            value = np.asarray(parameters[name], dtype=kind)
        except (TypeError, ValueError):
            raise ParameterError(f"the parameter {name} is garbled") from None
        if value.shape != shape:
            raise ParameterError(f"the parameter {name} has shape {value.shape}, not {shape}")
        if not np.all(np.isfinite(value)):
            raise ParameterError(f"the parameter {name} holds a value that is not finite")
        return value

    frequency = np.asarray(parameters["frequency"])
    if frequency.ndim != 1 or frequency.size < 2:
        raise ParameterError("the parameter frequency is not a grid of two or more points")
    n = frequency.size
    checked = {"frequency": array("frequency", float, (n,))}
    if np.any(np.diff(checked["frequency"]) <= 0):
        raise ParameterError("the frequency grid does not rise")
    checked |= {name: float(array(name, float, ())) for name in SCALARS}
    checked |= {name: complex(array(name, complex, ())) for name in COMPLEX_SCALARS}
    checked |= {name: array(name, float, (n,)) for name in REAL}
    checked |= {name: array(name, complex, (n,)) for name in COMPLEX}
    checked |= {name: array(name, float, (len(CODES), n)) for name in BANK}
    if bad := [name for name in POSITIVE if checked[name] <= 0]:
        raise ParameterError(f"the parameters {', '.join(bad)} must be positive")
    return checked


def to_json(parameters):
    def plain(value):
        value = np.asarray(value)
        if np.iscomplexobj(value):
            return {"real": value.real.tolist(), "imag": value.imag.tolist()}
        return value.tolist()
    return json.dumps({name: plain(value) for name, value in parameters.items()}, indent=1)


def from_json(text):
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"the parameter file is not JSON: {error}") from None
    if not isinstance(raw, dict):
        raise ParameterError("the parameter file holds no table")
    parameters = {}
    for name, value in raw.items():
        if isinstance(value, dict):
            try:
                value = np.asarray(value["real"], dtype=float) + 1j * np.asarray(value["imag"], dtype=float)
            except (KeyError, TypeError, ValueError):
                raise ParameterError(f"the parameter {name} is garbled") from None
        parameters[name] = value
    return check(parameters)


# Netlist values

def top_level():
    """Off-core inductors and wire estimates of the top level, in henry and farad."""
    text = TOP.read_text()
    line = re.search(r"^\+\s*(lg=.*)$", text, re.M)
    if not line:
        raise ParameterError(f"{TOP.name} has no inductor parameters")
    values = {name: number(value) for name, value in re.findall(r"(\w+)=(\S+)", line[1])}
    wires = dict(re.findall(r"^xw\w*\s+(\w+)\s+vss(?:_stage)?\s+cparasitic\s+c=(\S+)", text, re.M | re.I))
    wires = {node.lower(): value for node, value in wires.items()}
    for node in ("a", "b", "g", "s", "x", "d"):
        if node not in wires:
            raise ParameterError(f"{TOP.name} has no wire estimate on {node.upper()}")
        values[f"wire_{node}"] = number(wires[node])
    missing = {"lg", "l3", "ls", "l1", "l2"} - set(values)
    if missing:
        raise ParameterError(f"{TOP.name} has no value of {', '.join(sorted(missing))}")
    leads = {name.lower(): number(value) for name, value in re.findall(r"^xr(l\w+)\s+\S+\s+\S+\s+rparasitic\s+r=(\S+)", text, re.M | re.I)}
    if missing := {"lg", "l3", "ls", "l1", "l2"} - set(leads):
        raise ParameterError(f"{TOP.name} has no lead resistance of {', '.join(sorted(missing))}")
    return ({name: values[name] for name in ("lg", "l3", "ls", "l1", "l2")} | {f"r_{name}": leads[name] for name in ("lg", "l3", "ls", "l1", "l2")}
            | {f"wire_{node}": values[f"wire_{node}"] for node in "abgsxd"})


def fixture_parameters(text):
    return {name: value for line in re.findall(r"^\.param\s+(.*)$", text, re.M) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def package():
    """Bond wire and down-bond inductance and resistance of the fixture, with its default parameters."""
    text = FIXTURE.read_text()
    params = fixture_parameters(text)
    found = {}
    for element, name in (("lbond", "l_bond"), ("rbond", "r_bond"), ("ldownbond", "l_ground"), ("rdownbond", "r_ground")):
        line = re.search(rf"^{element}\s+\S+\s+\S+\s+(\S+)", text, re.M)
        if not line:
            raise ParameterError(f"{FIXTURE.name} has no {element}")
        value = line[1].strip("{}")
        found[name] = number(params.get(value, value))
    return found


def trim_resistance():
    """Series resistance from each trim level to its pin in the fixture, which the banks are measured with."""
    text = FIXTURE.read_text()
    found = set(re.findall(r"^rt(?:lo|hi)\d\s+\S+\s+\S+\s+(\S+)", text, re.M))
    if len(found) != 1:
        raise ParameterError(f"{FIXTURE.name} does not give every trim pin one series resistance")
    value = found.pop().strip("{}")
    return number(fixture_parameters(text).get(value, value))


def corner_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if not match:
        raise ParameterError(f"{header} sets no temperature")
    return number(match[1]) + 273.15


# Block simulations

STAGE_PORTS = ("vrfin", "va", "vb", "vg", "vs", "vd", "vcascode")
BLOCK_COLUMNS = ("rfin", "a", "b", "g", "s", "d", "vdd", "mid", "out", "in", "supply", "source")
STAGE_SPAN = 0.04
FOLLOWER_SPAN = 0.04


def read_complex(path, names):
    frequency, *parts = bench.read_columns(path, 1 + 2 * len(names))
    return frequency, {name: parts[2 * k] + 1j * parts[2 * k + 1] for k, name in enumerate(names)}


def stage_parameters(frequency, drives, noise):
    """M1, M2 and the stage's passives from the currents at its terminals, one source driven at a time.

    drives[port][terminal] is the current into the terminal per volt on port, and 'mid' is v(mid).
    The equations are those of stage_solve with G, S and D held, KCL at G and S for each drive and
    at the inner node M, which is linear in gm, gmb, Cds, Ct and Cgd once gds is known."""
    w = 2 * np.pi * frequency
    passive = ("vrfin", "va", "vb")
    g_drive, s_drive, d_drive, v_drive = drives["vg"], drives["vs"], drives["vd"], drives["vcascode"]
    m, n, p, q = g_drive["mid"], s_drive["mid"], d_drive["mid"], v_drive["mid"]

    # Cc1 and C3 as pi sections, their node shunts with every passive branch taken out
    found = {
        "cc1": -drives["vrfin"]["a"].imag / w,
        "c3": -drives["vb"]["g"].imag / w,
        "c_rfin": sum(drives[port]["rfin"] for port in passive).imag / w,
        "c_a": sum(drives[port]["a"] for port in passive + ("vg",)).imag / w,
        "c_b": sum(drives[port]["b"] for port in passive + ("vg",)).imag / w,
    }

    # M1's gds from the current that v(mid) drives into S with D driven. The capacitive part of
    # that current also holds D's own coupling to S, which v(mid) would magnify, so Cds is
    # taken from the equations below instead.
    gds = (-d_drive["s"] / p).real
    values = []
    for k in range(frequency.size):
        x, y, u = m[k], n[k], 1j * w[k]
        rows = np.array([[0, 0, 0, u, u * y],
                         [1, 0, u * x, u, 0],
                         [-x - y, -x, -u * x, 0, u * y]])
        targets = np.array([-s_drive["g"][k], -g_drive["s"][k] - gds[k] * x, gds[k] * x])
        scale = np.array([1, 1, 1e-13, 1e-13, 1e-13])
        matrix = np.vstack([rows.real, rows.imag]) * scale
        values.append(np.linalg.lstsq(matrix, np.concatenate([targets.real, targets.imag]), rcond=None)[0] * scale)
    gm, gmb, cds, ct, cgd = np.array(values).T
    found |= {"gm": gm, "gmb": gmb, "gds": gds, "cds": cds, "ct": ct, "cgd": cgd}

    # M2, the node M and the shunts at G and S
    y_ct, y_gd, y_ds = 1j * w * ct, 1j * w * cgd, gds + 1j * w * cds
    y_mm = 0.5 * ((y_gd - gm) / m + (gm + gmb + y_ds) / n)
    gm2 = -0.5 * (g_drive["d"] / m + s_drive["d"] / n)
    y_m = y_mm - y_gd - y_ds - gm2
    y_s = s_drive["s"] - y_ct - gm - gmb - y_ds * (1 - n)
    y_g = g_drive["g"] + sum(drives[port]["g"] for port in passive) - y_ct - y_gd * (1 - m)
    found |= {"gm2": gm2, "cm": y_m.imag / w, "g_mid": y_m.real, "cs": y_s.imag / w, "g_source": y_s.real,
              "cgb": y_g.imag / w, "g_gate": y_g.real, "y_drain": d_drive["d"], "y_cascode": v_drive["vdd"]}

    # D and VDD, which is M2's gate, reach G, S and M through M2. Each coupling is what the D or
    # VDD drive puts into a held terminal beyond what v(mid) accounts for.
    v_m = -0.5 * (g_drive["vdd"] / m + s_drive["vdd"] / n)
    found |= {
        "cascode_g_d": d_drive["g"] + y_gd * p, "cascode_g_v": v_drive["g"] + y_gd * q,
        "cascode_s_d": d_drive["s"] + y_ds * p, "cascode_s_v": v_drive["s"] + y_ds * q,
        "cascode_m_d": -y_mm * p, "cascode_m_v": -y_mm * q,
        "cascode_d_d": d_drive["d"] + gm2 * p, "cascode_d_v": v_drive["d"] + gm2 * q,
        "cascode_v_m": v_m, "cascode_v_d": d_drive["vdd"] + v_m * p, "cascode_v_v": v_drive["vdd"] + v_m * q,
    }

    # Noise measured with G and S held, so the channel current reaches D through M alone.
    # M2's own noise is folded into M1's channel here.
    found["sid"] = noise**2 / np.abs(gm2 / y_mm) ** 2
    return found


def simulate(session):
    """The model's parameter set from the three block decks, run at the session's corner on its netlists."""
    blocks = session.run("model_blocks.sp", spacing=TONE_SPACING)
    passives = session.run("model_passives.sp", rtrim=trim_resistance())
    sweeps = session.run("model_dc.sp")
    operating = kit.figures((blocks / "deck.log").read_text())
    if missing := {"stage_current_ma", "gate_v", "follower_vgs_v", "follower_source_v"} - set(operating):
        raise kit.BenchError(f"model_blocks.sp printed no {', '.join(sorted(missing))}")

    drives = {}
    for port in STAGE_PORTS + ("vin", "vbuffer", "iout"):
        frequency, drives[port] = read_complex(blocks / f"blocks_{port}.dat", BLOCK_COLUMNS)
    noise_frequency, noise = bench.read_columns(blocks / "blocks_noise.dat", 2)
    if not np.allclose(noise_frequency, frequency):
        raise kit.BenchError("the noise run and the AC runs are on other frequency grids")
    parameters = {"frequency": frequency} | stage_parameters(frequency, drives, noise)
    grid, follower_noise = bench.read_columns(blocks / "blocks_follower_noise.dat", 2)
    if not np.allclose(grid, frequency):
        raise kit.BenchError("the follower's noise run and the AC runs are on other frequency grids")
    parameters["follower_noise"] = follower_noise**2

    # follower into 50 ohm from its input and from its drain supply, and its output impedance
    # from a current driven into RFOUT
    grid, real, imaginary = bench.read_columns(blocks / "blocks_spacing.dat", 3)
    middle = int(np.argmin(np.abs(grid - TONE_SPACING)))
    if abs(grid[middle] - TONE_SPACING) > 1.0:
        raise kit.BenchError("the follower's run at the tone spacing missed that frequency")
    parameters |= {"follower_gain": drives["vin"]["out"], "follower_source_gain": drives["vin"]["source"],
                   "follower_spacing_gain": complex(real[middle], imaginary[middle]), "follower_input": drives["vin"]["in"],
                   "follower_drain": drives["vin"]["supply"], "follower_supply_gain": drives["vbuffer"]["out"],
                   "follower_supply_input": drives["vbuffer"]["in"], "follower_supply": drives["vbuffer"]["supply"],
                   "follower_output": 1 / (1 / drives["iout"]["out"] - 1 / RS)}

    w = 2 * np.pi * frequency
    tables = {name: [] for name in BANK}
    for code in CODES:
        grid, y = read_complex(passives / f"passives_{code}.dat", ("lo11", "lo21", "lo22", "hi11", "hi21", "hi22", "decap", "wire"))
        if not np.allclose(grid, frequency):
            raise kit.BenchError("the bank runs and the stage runs are on other frequency grids")
        for band in ("lo", "hi"):
            elements = {"": -y[f"{band}21"], "p": y[f"{band}11"] + y[f"{band}21"], "n": y[f"{band}22"] + y[f"{band}21"]}
            for side, value in elements.items():
                tables[f"{band}_c{side}"].append(value.imag / w)
                tables[f"{band}_g{side}"].append(value.real)
        if code == 0:
            parameters["y_decap"] = y["decap"]
            parameters["wire_scale"] = float(np.median(y["wire"].imag / w) / 1e-12)
    parameters |= {name: np.array(rows) for name, rows in tables.items()}

    # third-order terms about the operating point
    gate, drain, gate_current = bench.read_columns(sweeps / "stage_dc.dat", 3)
    a1, a2, a3 = taylor(gate, drain, operating["gate_v"], STAGE_SPAN)
    rbias = 1 / taylor(gate, gate_current, operating["gate_v"], STAGE_SPAN)[0]
    if not rbias > 0:
        raise kit.BenchError(f"the gate sweep gives no positive Rbias ({rbias:g} ohm)")
    parameters["g_gate"] = parameters["g_gate"] - 1 / rbias
    _, source, current = bench.read_columns(sweeps / "buffer_dc.dat", 3)
    gate_level = operating["follower_vgs_v"] + operating["follower_source_v"]
    b1, b2, b3 = taylor(gate_level - source, current, operating["follower_vgs_v"], FOLLOWER_SPAN)

    parameters |= {"temperature": corner_temperature(session.header), "rbias": rbias,
                   "stage_current": operating["stage_current_ma"] * 1e-3, "gate_voltage": operating["gate_v"],
                   "follower_vgs": operating["follower_vgs_v"],
                   "m1_a1": a1, "m1_a2": a2, "m1_a3": a3, "follower_b1": b1, "follower_b2": b2, "follower_b3": b3}
    parameters |= top_level() | package()
    return check(parameters)


# The model

class Model:
    """The amplifier at one corner from its parameter set: S21, S11, NF, IIP3 and peaks against trim code."""

    def __init__(self, parameters):
        self.parameters = check(parameters)
        self.frequency = self.parameters["frequency"]
        self.cache = {}

    def value(self, name, f):
        return between(self.frequency, self.parameters[name], f)

    def design(self, f):
        """The stage and input network at one frequency, in the form stage_solve and evaluate take."""
        p, scale = self.parameters, self.parameters["wire_scale"]
        m1 = {name: self.value(name, f) for name in ("gm", "gmb", "gds", "cds", "cgd", "sid")}
        m1["cgb"] = self.value("cgb", f) + scale * p["wire_g"]
        return {
            "m1": m1, "ct": self.value("ct", f), "ls": p["ls"], "lg": p["lg"], "l3": p["l3"],
            "r_ls": p["r_ls"], "r_lg": p["r_lg"], "r_l3": p["r_l3"],
            "cc1": self.value("cc1", f), "c3": self.value("c3", f), "rbias": p["rbias"],
            "g_gate": self.value("g_gate", f), "g_source": self.value("g_source", f), "g_mid": self.value("g_mid", f),
            "gm2": self.value("gm2", f), "cm": self.value("cm", f),
            "cs": self.value("cs", f) + scale * p["wire_s"], "sid2": 0.0,
            "cascode": {name: self.value(f"cascode_{name}", f) for name in CASCODE},
            "shunt": {"rfin": self.value("c_rfin", f), "a": self.value("c_a", f) + scale * p["wire_a"],
                      "b": self.value("c_b", f) + scale * p["wire_b"]},
        }

    def output(self, stage=True):
        """The coupled tanks with the follower's load at D, the supply and the follower's drain current.

        With stage, the stage's own admittance at D and at VDD (its terminals held) is added, for
        the tanks on their own. Without, the stage's rows come from amplifier_matrix instead."""
        p, scale = self.parameters, self.parameters["wire_scale"]
        banks = Banks(self.frequency, *({kind + side: p[f"{band}_{kind}{side}"] for kind in "cg" for side in ("", "p", "n")}
                                        for band in ("lo", "hi")))
        return {**self.package(), "banks": banks, "l1": p["l1"], "l2": p["l2"], "r_l1": p["r_l1"], "r_l2": p["r_l2"], "c_wire_x": scale * p["wire_x"], "c_wire_d": scale * p["wire_d"],
                "frequency": self.frequency, "y_load": p["follower_input"] + (p["y_drain"] if stage else 0),
                "y_supply": p["follower_supply"] + (p["y_cascode"] if stage else 0), "y_follower": p["follower_drain"],
                "y_follower_back": p["follower_supply_input"]}

    def package(self):
        """Bond wire from VDD to the board, the decap from VDD to VSS and the down-bonds from VSS to the board."""
        p = self.parameters
        s = 2j * np.pi * self.frequency
        return {"y_bond": 1 / (p["r_bond"] + s * p["l_bond"]), "y_decap": p["y_decap"], "y_ground": 1 / (p["r_ground"] + s * p["l_ground"])}

    def stage(self, f, code_lo, code_hi):
        """evaluate() with the output network at each frequency of f, kept for later calls."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        key = (tuple(np.round(f, 3)), code_lo, code_hi)
        if key not in self.cache:
            t_res = self.parameters["temperature"]
            networks = network_matrix(self.output(stage=False), code_lo, code_hi, f)
            readouts = zip(self.value("follower_gain", f), 0 * f, self.value("follower_supply_gain", f), 0 * f)

            # The tanks, banks, package and decap are passive, so their noise at D is that of
            # the real part of their admittance there.
            passive = dict(self.output(stage=False), y_load=0 * self.frequency, y_follower=0 * self.frequency,
                           y_follower_back=0 * self.frequency, y_supply=0 * self.frequency)
            tanks = 4 * K * t_res * (1 / drain_impedance(passive, code_lo, code_hi, f)).real
            follower = self.value("follower_noise", f)
            self.cache[key] = [evaluate(self.design(x), 2 * np.pi * x, t_res, network=network, readout=readout,
                                        drain_noise=drain, output_noise=out)
                               for x, network, readout, drain, out in zip(f, networks, readouts, tanks, follower)]
        return self.cache[key]

    def response(self, f, code_lo, code_hi):
        """S21, S11, NF (dB) and the gain from the source EMF to D, at each frequency of f."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        rows = self.stage(f, code_lo, code_hi)
        to_drain = np.array([row["drain"] for row in rows])
        return {
            "s21": 2 * np.array([row["output"] for row in rows]),
            "s11": np.array([(row["zin"] - RS) / (row["zin"] + RS) for row in rows]),
            "nf_db": 10 * np.log10([row["factor"] for row in rows]),
            "drain_gain": to_drain,
        }

    def peaks(self, code_lo, code_hi):
        """Both S21 peaks in Hz, found as the trim finds them on a measured response."""
        return trim.peaks(SWEEP, self.response(SWEEP, code_lo, code_hi)["s21"])

    def tank_peaks(self, code_lo, code_hi):
        return {band: found[0] for band, found in peaks(self.output(), code_lo, code_hi).items()}

    def law(self):
        return fit_law(self.output())

    def iip3(self, f, code_lo, code_hi):
        """Input intercept (EMF amplitude in V and dBm) of the stage, the follower and both, at f.

        Two tones TONE_SPACING apart put their third-order products next to f, so the fundamental's
        transfers serve them. Each device's product is its third-order coefficient plus the
        second-order term fed back through the circuit at the difference frequency and at 2f,
        c3 + (2/3) c2^2 (2 H(spacing) + H(2f)), with H the gate-source voltage per ampere of the
        device's own channel current. The product then reaches the output as the channel noise does.

        M1's coefficients come from its drain current against gate voltage with S held. At the
        spacing Ls and the tank inductors are shorts, so M1's own H there is taken as zero. The
        follower's come from a sweep of its sink current with the gate held, so they hold the bulk
        term of the moving source. Its H is -A_s / b1, A_s the gain from its gate to its source."""
        p = self.parameters
        row = self.stage([f], code_lo, code_hi)[0]
        harmonic = self.stage([2 * f], code_lo, code_hi)[0]

        # The sweep reads the drain current at D, through the cascode, whose current gain is a1 / gm.
        scale = self.value("gm", f) / p["m1_a1"]
        a2, a3 = p["m1_a2"] * scale, p["m1_a3"] * scale
        stage_a3 = effective_a3(a2, a3, 0.0, harmonic["vgs_channel"])
        stage = math.sqrt(4 / 3 * abs(row["output"]) / (abs(stage_a3) * abs(row["channel"]) * abs(row["vgs"]) ** 3))

        follower = follower_intercept(p["follower_b1"], p["follower_b2"], p["follower_b3"],
                                      self.value("follower_source_gain", f), p["follower_spacing_gain"],
                                      self.value("follower_source_gain", 2 * f))

        drain_gain = row["drain"]
        total = cascade(stage, drain_gain, follower)
        return {"stage_v": stage, "follower_v": follower / abs(drain_gain), "v": total,
                "stage_dbm": dbm(stage), "follower_dbm": dbm(follower / abs(drain_gain)), "dbm": dbm(total)}

    def save(self, path):
        Path(path).write_text(to_json(self.parameters) + "\n")

    @classmethod
    def load(cls, path):
        return cls(from_json(Path(path).read_text()))


def session_at(corner, folder, extracted=True):
    """A bench session by hand at one corner, on the extracted blocks or on the schematic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [(ROOT / "build" / "extracted" if extracted else ROOT / "cells") / f"{block}.spice" for block in bench.LEAF_CELLS]
    return bench.Session.by_hand(folder, corner, sources, stream=open(folder / "runs.log", "w"))


def at_corner(corner="tt", extracted=True, folder=None):
    """The model at one corner, from fresh block runs by hand in build/model."""
    folder = folder or ROOT / "build" / "model" / f"{corner}{'' if extracted else '_schematic'}"
    session = session_at(corner, folder, extracted)
    built = Model(simulate(session))
    built.save(Path(folder) / "parameters.json")
    return built


def describe(built, code_lo=MID_CODE, code_hi=MID_CODE):
    lines = [f"codes {code_lo} {code_hi}"]
    for band, centre in BANDS.items():
        found = built.response([centre], code_lo, code_hi)
        linearity = built.iip3(centre, code_lo, code_hi)
        lines.append(f"{centre / 1e9:.1f} GHz  S21 {rf.db20(found['s21'][0]):6.2f} dB  S11 {rf.db20(found['s11'][0]):6.1f} dB  "
                     f"NF {found['nf_db'][0]:5.2f} dB  IIP3 {linearity['dbm']:6.1f} dBm "
                     f"(stage {linearity['stage_dbm']:.1f}, follower {linearity['follower_dbm']:.1f})")
    low, high = built.peaks(code_lo, code_hi)
    lines.append(f"S21 peaks {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.model", description="The model at one corner, or its tank law.")
    parser.add_argument("action", nargs="?", choices=("report", "law"), default="report")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--schematic", action="store_true", help="the blocks as drawn in cells/ rather than extracted")
    args = parser.parse_args(argv)
    try:
        if args.action == "law":
            built = at_corner("tt", extracted=True)
            law = built.law()
            write_law(law)
            print(f"wrote {LAW_FILE.relative_to(ROOT)}")
            for band, entry in law.items():
                print(f"{band}: L {entry['l'] * 1e9:.3f} nH, C0 {entry['c0'] * 1e15:.1f} fF, Cu {entry['cu'] * 1e15:.2f} fF, "
                      f"C_other {entry['c_other'] * 1e15:.2f} fF")
            return 0
        built = at_corner(args.corner, extracted=not args.schematic)
    except (kit.BenchError, ParameterError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(describe(built)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
