"""The model's parameter set from its three block decks, and the netlist values it takes as they are written."""

import re
from pathlib import Path

import numpy as np

from lna import kit
from lna.amplifier import BANK, BANK_LOW, TONE_SPACING, check
from lna.equations import CODES, RS, ParameterError
from lna.wrdata import read_columns, read_complex

ROOT = kit.ROOT
TOP = ROOT / "cells" / "lna_dualband.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"


# Netlist values

def number(text):
    """A SPICE number with its scale suffix, such as 4.26n, 20f or 1meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ParameterError(f"{text!r} is not a SPICE number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale[match[2]]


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


# Third-order terms

def taylor(x, y, centre, span, degree=5):
    """Coefficients a1, a2, a3 of y about x = centre, from a least-squares polynomial over centre +- span."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    inside = np.abs(x - centre) <= span
    if np.count_nonzero(inside) < 2 * degree + 1:
        raise ParameterError(f"the sweep has too few points within {span:g} of {centre:g}")
    coefficients = np.polynomial.polynomial.polyfit(x[inside] - centre, y[inside], degree)
    return coefficients[1], coefficients[2], coefficients[3]


# Block simulations

STAGE_PORTS = ("vrfin", "va", "vb", "vg", "vs", "vd", "vcascode")
BLOCK_COLUMNS = ("rfin", "a", "b", "g", "s", "d", "vdd", "mid", "out", "in", "supply", "source")
STAGE_SPAN = 0.04
FOLLOWER_SPAN = 0.04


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


def read_banks(folder, frequency):
    """Both banks' pi sections at every code in both modes, the decap and the wire scale, from
    the passives deck's files in folder (GAIN high is level 1, low level 0)."""
    w = 2 * np.pi * frequency
    found = {}
    for level, names in ((1, BANK), (0, BANK_LOW)):
        tables = {name: [] for name in BANK}
        for code in CODES:
            grid, y = read_complex(folder / f"passives_{level}_{code}.dat", ("lo11", "lo21", "lo22", "hi11", "hi21", "hi22", "decap", "wire"))
            if grid.shape != frequency.shape or not np.allclose(grid, frequency):
                raise kit.BenchError("the bank runs and the stage runs are on other frequency grids")
            for band in ("lo", "hi"):
                elements = {"": -y[f"{band}21"], "p": y[f"{band}11"] + y[f"{band}21"], "n": y[f"{band}22"] + y[f"{band}21"]}
                for side, value in elements.items():
                    tables[f"{band}_c{side}"].append(value.imag / w)
                    tables[f"{band}_g{side}"].append(value.real)
            if level == 1 and code == 0:
                found["y_decap"] = y["decap"]
                found["wire_scale"] = float(np.median(y["wire"].imag / w) / 1e-12)
        found |= {renamed: np.array(tables[name]) for name, renamed in zip(BANK, names)}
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
    noise_frequency, noise = read_columns(blocks / "blocks_noise.dat", 2)
    if not np.allclose(noise_frequency, frequency):
        raise kit.BenchError("the noise run and the AC runs are on other frequency grids")
    parameters = {"frequency": frequency} | stage_parameters(frequency, drives, noise)
    grid, follower_noise = read_columns(blocks / "blocks_follower_noise.dat", 2)
    if not np.allclose(grid, frequency):
        raise kit.BenchError("the follower's noise run and the AC runs are on other frequency grids")
    parameters["follower_noise"] = follower_noise**2

    # follower into 50 ohm from its input and from its drain supply, and its output impedance
    # from a current driven into RFOUT
    grid, real, imaginary = read_columns(blocks / "blocks_spacing.dat", 3)
    middle = int(np.argmin(np.abs(grid - TONE_SPACING)))
    if abs(grid[middle] - TONE_SPACING) > 1.0:
        raise kit.BenchError("the follower's run at the tone spacing missed that frequency")
    parameters |= {"follower_gain": drives["vin"]["out"], "follower_source_gain": drives["vin"]["source"],
                   "follower_spacing_gain": complex(real[middle], imaginary[middle]), "follower_input": drives["vin"]["in"],
                   "follower_drain": drives["vin"]["supply"], "follower_supply_gain": drives["vbuffer"]["out"],
                   "follower_supply_input": drives["vbuffer"]["in"], "follower_supply": drives["vbuffer"]["supply"],
                   "follower_output": 1 / (1 / drives["iout"]["out"] - 1 / RS)}

    parameters |= read_banks(passives, frequency)

    # third-order terms about the operating point
    gate, drain, gate_current = read_columns(sweeps / "stage_dc.dat", 3)
    a1, a2, a3 = taylor(gate, drain, operating["gate_v"], STAGE_SPAN)
    rbias = 1 / taylor(gate, gate_current, operating["gate_v"], STAGE_SPAN)[0]
    if not rbias > 0:
        raise kit.BenchError(f"the gate sweep gives no positive Rbias ({rbias:g} ohm)")
    parameters["g_gate"] = parameters["g_gate"] - 1 / rbias
    _, source, current = read_columns(sweeps / "buffer_dc.dat", 3)
    gate_level = operating["follower_vgs_v"] + operating["follower_source_v"]
    b1, b2, b3 = taylor(gate_level - source, current, operating["follower_vgs_v"], FOLLOWER_SPAN)

    parameters |= {"temperature": corner_temperature(session.header), "rbias": rbias,
                   "stage_current": operating["stage_current_ma"] * 1e-3, "gate_voltage": operating["gate_v"],
                   "follower_vgs": operating["follower_vgs_v"],
                   "m1_a1": a1, "m1_a2": a2, "m1_a3": a3, "follower_b1": b1, "follower_b2": b2, "follower_b3": b3}
    parameters |= top_level() | package()
    return check(parameters)
