"""Equations of the frequency-table form: input network, the stage and the tanks as nodal solves, and the IIP3 terms."""

import math

import numpy as np

from lna import rf

RS = 50.0
K = rf.BOLTZMANN
T_ROOM = 300.0
CENTRE = {"lo": 2.4e9, "hi": 5.2e9}
WINDOW = {"lo": (1.8e9, 3.4e9), "hi": (3.8e9, 6.8e9)}
CODES = np.arange(8)
MID_CODE = 4


class ParameterError(ValueError):
    """A parameter set is missing a value or holds one that can't be used."""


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


def ladder_forward(elements, omega, source):
    """EMF (per volt of source EMF) and impedance of the source seen through a ladder of
    (shunt capacitance, series impedance) pairs. Each node's shunt C ahead of a series element
    Z_k divides what came before, E -> E / (1 + jwCZ) and Z -> Z / (1 + jwCZ) + Z_k."""
    emf, z = 1.0 + 0j, complex(source)
    for capacitance, series in elements:
        divider = 1 + 1j * omega * capacitance * z
        emf, z = emf / divider, z / divider + series
    return emf, z


def ladder_backward(elements, omega, z_end):
    """Impedance at the ladder's source end with z_end at its far end, z -> (z + Z_k) / (1 + jwC (z + Z_k))."""
    z = z_end
    for capacitance, series in reversed(elements):
        z = z + series
        z = z / (1 + 1j * omega * capacitance * z)
    return z


def source_at_gate(design, omega, source):
    """EMF (per volt of source EMF) and impedance of the source and the input network, seen from G."""
    return ladder_forward(ladder(design, omega), omega, source)


def input_impedance(design, omega, z_gate):
    return ladder_backward(ladder(design, omega), omega, z_gate)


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


# Third-order terms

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
