"""The amplifier model at one corner from its parameter set, in its frequency-table and band-centre forms."""

import json
import math
from pathlib import Path

import numpy as np

from lna import centre, trim
from lna.equations import (CODES, K, RS, Banks, ParameterError, admittance, between, cascade, coil, dbm, drain_impedance,
                           effective_a3, evaluate, follower_intercept, network_matrix, peaks)
from lna.law import fit_law

BANDS = {"2g4": 2.4e9, "5g2": 5.2e9}
MODES = ("high", "low")
SWEEP = np.linspace(1.6e9, 7.5e9, 591)

# two-tone spacing of the IIP3, as make linearity runs it on the transistors
TONE_SPACING = 50e6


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
BANK_LOW = tuple(f"{name}_low" for name in BANK)
COMPLEX_SCALARS = ("follower_spacing_gain",)
POSITIVE = ("temperature", "rbias", "lg", "l3", "ls", "l1", "l2", "l_bond", "wire_scale")


def check_mode(mode):
    if mode not in MODES:
        raise ParameterError(f"{mode!r} is no mode of the amplifier; it takes {' or '.join(MODES)}")
    return mode


def bank_tables(mode):
    """Each bank table's high-gain name with the name it has in mode."""
    return dict(zip(BANK, BANK if check_mode(mode) == "high" else BANK_LOW))


def check(parameters):
    """The parameter set as arrays of the right shape; a missing, extra, garbled or non-finite value raises."""
    if not isinstance(parameters, dict):
        raise ParameterError("a parameter set is a table of named values")
    wanted = set(SCALARS + REAL + COMPLEX + COMPLEX_SCALARS + BANK + BANK_LOW) | {"frequency"}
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
    checked |= {name: array(name, float, (len(CODES), n)) for name in BANK + BANK_LOW}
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


# The model

class Model:
    """The amplifier at one corner from its parameter set: S21, S11, NF, IIP3 and peaks against trim
    code in either mode, from the tables at every frequency or from scalars at one."""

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

    def output(self, stage=True, mode="high"):
        """The coupled tanks with the follower's load at D, the supply and the follower's drain current.

        With stage, the stage's own admittance at D and at VDD (its terminals held) is added, for
        the tanks on their own. Without, the stage's rows come from amplifier_matrix instead."""
        p, scale = self.parameters, self.parameters["wire_scale"]
        tables = bank_tables(mode)
        banks = Banks(self.frequency, *({kind + side: p[tables[f"{band}_{kind}{side}"]] for kind in "cg" for side in ("", "p", "n")}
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

    def stage(self, f, code_lo, code_hi, mode="high"):
        """evaluate() with the output network at each frequency of f, kept for later calls."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        key = (tuple(np.round(f, 3)), code_lo, code_hi, mode)
        if key not in self.cache:
            t_res = self.parameters["temperature"]
            networks = network_matrix(self.output(stage=False, mode=mode), code_lo, code_hi, f)
            readouts = zip(self.value("follower_gain", f), 0 * f, self.value("follower_supply_gain", f), 0 * f)

            # The tanks, banks, package and decap are passive, so their noise at D is that of
            # the real part of their admittance there.
            passive = dict(self.output(stage=False, mode=mode), y_load=0 * self.frequency, y_follower=0 * self.frequency,
                           y_follower_back=0 * self.frequency, y_supply=0 * self.frequency)
            tanks = 4 * K * t_res * (1 / drain_impedance(passive, code_lo, code_hi, f)).real
            follower = self.value("follower_noise", f)
            self.cache[key] = [evaluate(self.design(x), 2 * np.pi * x, t_res, network=network, readout=readout,
                                        drain_noise=drain, output_noise=out)
                               for x, network, readout, drain, out in zip(f, networks, readouts, tanks, follower)]
        return self.cache[key]

    def response(self, f, code_lo, code_hi, mode="high"):
        """S21, S11, NF (dB) and the gain from the source EMF to D, at each frequency of f."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        rows = self.stage(f, code_lo, code_hi, mode)
        to_drain = np.array([row["drain"] for row in rows])
        return {
            "s21": 2 * np.array([row["output"] for row in rows]),
            "s11": np.array([(row["zin"] - RS) / (row["zin"] + RS) for row in rows]),
            "nf_db": 10 * np.log10([row["factor"] for row in rows]),
            "drain_gain": to_drain,
        }

    def peaks(self, code_lo, code_hi, mode="high"):
        """Both S21 peaks in Hz, found as the trim finds them on a measured response."""
        return trim.peaks(SWEEP, self.response(SWEEP, code_lo, code_hi, mode)["s21"])

    def tank_peaks(self, code_lo, code_hi):
        return {band: found[0] for band, found in peaks(self.output(), code_lo, code_hi).items()}

    def law(self):
        return fit_law(self.output())

    def iip3(self, f, code_lo, code_hi, mode="high"):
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
        row = self.stage([f], code_lo, code_hi, mode)[0]
        harmonic = self.stage([2 * f], code_lo, code_hi, mode)[0]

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

    def centre(self, f):
        """The scalar parameters of the band-centre form at f, read off the tables there.

        Each inductor becomes r + jwL at f with its leads, and each bank's shunt in low gain the
        change of its series element from high gain, taken as the mean over the codes. M2's gds2
        and the pull of its gate, which is VDD, on M and D are the cascode couplings at f."""
        p, scale = self.parameters, self.parameters["wire_scale"]
        w = 2 * np.pi * f
        found = {"frequency": float(f), "temperature": p["temperature"], "rbias": p["rbias"]}
        for name in ("gm", "gmb", "gds", "cds", "ct", "cgd", "g_gate", "g_source", "sid", "cm", "g_mid", "cc1", "c3",
                     "c_rfin", "follower_noise"):
            found[name] = float(self.value(name, f))
        found |= {"cgb": float(self.value("cgb", f)) + scale * p["wire_g"], "cs": float(self.value("cs", f)) + scale * p["wire_s"],
                  "c_a": float(self.value("c_a", f)) + scale * p["wire_a"], "c_b": float(self.value("c_b", f)) + scale * p["wire_b"],
                  "c_wire_x": scale * p["wire_x"], "c_wire_d": scale * p["wire_d"]}
        for name in ("lg", "l3", "ls", "l1", "l2"):
            z = coil(p, name, w)
            found[name], found[f"r_{name}"] = float(z.imag / w), float(z.real)
        found["gm2"] = complex(self.value("gm2", f))
        found["gds2"] = complex(-self.value("cascode_m_d", f))
        found["y_gate_d"] = complex(self.value("cascode_d_v", f))
        found["y_gate_m"] = complex(-self.value("cascode_m_v", f))
        found["y_load"] = complex(self.value("follower_input", f) + self.value("y_drain", f))
        found["y_supply"] = complex(self.value("follower_supply", f) + self.value("y_cascode", f))
        for band in ("lo", "hi"):
            for kind in "cg":
                found[f"{band}_{kind}"] = self.value(f"{band}_{kind}", f)
                found[f"{band}_{kind}_shunt"] = float(np.mean(self.value(f"{band}_{kind}_low", f) - found[f"{band}_{kind}"]))
            for side in "pn":
                found[f"{band}_y{side}"] = admittance(self.frequency, p[f"{band}_c{side}"], p[f"{band}_g{side}"], f)
        found |= {name: p[name] for name in ("l_bond", "r_bond", "l_ground", "r_ground")}
        found["y_decap"] = complex(self.value("y_decap", f))
        found["follower_output"] = complex(self.value("follower_output", f))
        found["follower_drain"] = complex(self.value("follower_drain", f))
        found["follower_open"] = complex(self.value("follower_gain", f)) * (RS + found["follower_output"]) / RS
        return {name: found[name] for name in centre.NAMES}

    def centre_response(self, f, code_lo, code_hi, mode="high"):
        """S21, S11 and NF of the band-centre form at f, from its scalars at f."""
        return centre.response(self.centre(f), code_lo, code_hi, check_mode(mode))

    def save(self, path):
        Path(path).write_text(to_json(self.parameters) + "\n")

    @classmethod
    def load(cls, path):
        return cls(from_json(Path(path).read_text()))
