"""Band-centre form of the amplifier: closed-form equations on scalar parameters taken at one frequency."""

import numpy as np

from lna import rf
from lna.equations import K, RS, ParameterError, ladder_backward, ladder_forward

# Every value is taken at the frequency of the set. Inductors are r + jwL there, losses and
# leads included, and the banks hold one entry a code.
NAMES = ("frequency", "temperature",
         "cc1", "lg", "r_lg", "l3", "r_l3", "c3", "c_rfin", "c_a", "c_b",
         "gm", "gmb", "gds", "cds", "ct", "cgd", "cgb", "g_gate", "rbias", "ls", "r_ls", "cs", "g_source", "sid",
         "gm2", "gds2", "y_gate_d", "y_gate_m", "cm", "g_mid",
         "l1", "r_l1", "l2", "r_l2", "c_wire_x", "c_wire_d", "y_load", "y_supply",
         "lo_c", "lo_g", "hi_c", "hi_g", "lo_yp", "lo_yn", "hi_yp", "hi_yn",
         "lo_g_shunt", "lo_c_shunt", "hi_g_shunt", "hi_c_shunt",
         "l_bond", "r_bond", "l_ground", "r_ground", "y_decap",
         "follower_open", "follower_output", "follower_drain", "follower_noise")


def inductor(p, name, w):
    """r + jwL of an off-core inductor with its leads."""
    return p[f"r_{name}"] + 1j * w * p[name]


# Input network

def series_elements(p, w):
    """Each series element from RFIN to G with the shunt capacitance of the node ahead of it."""
    z_l3 = 1 / (1 / inductor(p, "l3", w) + 1j * w * p["c3"])
    return [(p["c_rfin"], 1 / (1j * w * p["cc1"])), (p["c_a"], inductor(p, "lg", w)), (p["c_b"], z_l3)]


def input_network(p, w, source=RS):
    """EMF (per volt of source EMF) and impedance of the source seen from G."""
    return ladder_forward(series_elements(p, w), w, source)


def input_impedance(p, w, z_gate):
    """Zin at RFIN with z_gate at G."""
    return ladder_backward(series_elements(p, w), w, z_gate)


# Stage

def drain_node(p, w):
    """Y_M = gm2 + g_M + jwC_M + gds + jw (Cds + Cgd), all that loads M1's drain M with D and VDD held."""
    return p["gm2"] + p["g_mid"] + 1j * w * (p["cm"] + p["cds"] + p["cgd"]) + p["gds"]


def cascode(p, w, z_drain=0.0, z_vdd=0.0):
    """beta, the share of M1's current that M2 passes to D, and the factor on the swing at M,
    with D and VDD moving by Z_D and Z_VD per ampere that the stage draws from D.

    With both held, beta = gm2 / Y_M. VDD is M2's gate, so a swing there drives y_GD V_VDD out of
    D and y_GM V_VDD into M (M2's gm with its Cgd and Cgs), and D pushes gds2 V_D into M. With M
    solved for, y_DV = y_GD - gm2 y_GM / Y_M leaves D per volt at VDD, and
        beta = (gm2 / Y_M) / (1 + y_DV Z_VD), v_M = -(i_M / Y_M) (1 + (gds2 Z_D + y_GM Z_VD) beta)
    gm2 is the current from D per volt at M with D and VDD held, so it holds M2's gmb and gds."""
    y_m = drain_node(p, w)
    beta = p["gm2"] / y_m / (1 + (p["y_gate_d"] - p["gm2"] * p["y_gate_m"] / y_m) * z_vdd)
    return beta, 1 + (p["gds2"] * z_drain + p["y_gate_m"] * z_vdd) * beta


def miller(p, w, swing=1.0):
    """A_M = v_M / vgs = -gm swing / Y_M, the swing at M that Cgd and gds feed back to G and S."""
    return -p["gm"] * swing / drain_node(p, w)


def source_node(p, w):
    """Z_S = 1 / (1 / (r_ls + jwLs) + g_S + jwCs + gmb + gds + jwCds), S as M1's channel sees it."""
    return 1 / (1 / inductor(p, "ls", w) + p["g_source"] + 1j * w * p["cs"] + p["gmb"] + p["gds"] + 1j * w * p["cds"])


def forward(p, w, swing=1.0):
    """F = gm + (gds + jwCds) A_M + jwCt, the current into S per volt of vgs."""
    return p["gm"] + (p["gds"] + 1j * w * p["cds"]) * miller(p, w, swing) + 1j * w * p["ct"]


def gate_shunt(p, w):
    """Y_G = 1 / Rbias + g_G + jw (Cgb + Cgd)."""
    return 1 / p["rbias"] + p["g_gate"] + 1j * w * (p["cgb"] + p["cgd"])


def gate_impedance(p, w, swing=1.0):
    """Z_gate = 1 / (Y_G + jw (Ct - Cgd A_M) / (1 + F Z_S)).

    With Y_G = 0, Cgd = gds = 0 and Z_S = jwLs it is 1 / (jwCt) + jwLs + gm Ls / Ct, so the real
    part that matches the source is wT Ls."""
    return 1 / (gate_shunt(p, w) + 1j * w * (p["ct"] - p["cgd"] * miller(p, w, swing))
                / (1 + forward(p, w, swing) * source_node(p, w)))


def stage(p, w, z_source, swing=1.0, drive=0.0, into_source=0.0, channel=0.0):
    """vgs and the current i_M that M1 draws from M, for a current drive into G (E_g / Z_source
    for the source), a current into S and M1's channel current from M to S.

    KCL at G and S with Y_gg = 1 / Z_source + Y_G and v_M = A_M vgs:
        vg Y_gg + jw (Ct - Cgd A_M) vgs = drive
        vs / Z_S = F vgs + into_source + channel
    so vgs = (drive - Y_gg Z_S (into_source + channel)) / (Y_gg (1 + F Z_S) + jw (Ct - Cgd A_M))
    and i_M = gm vgs - (gmb + gds + jwCds) vs + channel - jwCgd vg."""
    z_s, into = source_node(p, w), forward(p, w, swing)
    y_gg = 1 / z_source + gate_shunt(p, w)
    feedback = 1j * w * (p["ct"] - p["cgd"] * miller(p, w, swing))
    vgs = (drive - y_gg * z_s * (into_source + channel)) / (y_gg * (1 + into * z_s) + feedback)
    vs = (into * vgs + into_source + channel) * z_s
    current = (p["gm"] * vgs - (p["gmb"] + p["gds"] + 1j * w * p["cds"]) * vs + channel
               - 1j * w * p["cgd"] * (vgs + vs))
    return vgs, current


def transconductance(p, w, z_drain=0.0, z_vdd=0.0, source=RS):
    """G_m = beta i_M / E, the current drawn from D per volt of source EMF.

    With no loss, Cgd, gds or shunts and a matched input, i_g = E / (2 Rs) and vgs = i_g / (jwCt),
    so |G_m| = wT / (2 w Rs), wT = gm / Ct."""
    emf, z_source = input_network(p, w, source)
    beta, swing = cascode(p, w, z_drain, z_vdd)
    return beta * stage(p, w, z_source, swing, drive=emf / z_source)[1]


# Output network

def tank(l, r, c, g, w):
    """Z = 1 / (1 / (r + jwL) + g + jwC), one parallel LC tank with the loss of both branches."""
    return 1 / (1 / (r + 1j * w * l) + g + 1j * w * c)


def bank(p, band, code, w, mode="high"):
    """G(k) + jwC(k) of a bank's series element, with its shunt's G and C across it in low gain."""
    if mode not in ("high", "low"):
        raise ParameterError(f"{mode!r} is no mode of the amplifier")
    y = p[f"{band}_g"][code] + 1j * w * p[f"{band}_c"][code]
    if mode == "low":
        y += p[f"{band}_g_shunt"] + 1j * w * p[f"{band}_c_shunt"]
    return y


def tanks(p, w, code_lo, code_hi, mode="high"):
    """Z_1 (L1 || bank_lo, VDD to X) and Z_2 (L2 || bank_hi, X to D)."""
    upper, lower = bank(p, "lo", code_lo, w, mode), bank(p, "hi", code_hi, w, mode)
    return tank(p["l1"], p["r_l1"], upper.imag / w, upper.real, w), tank(p["l2"], p["r_l2"], lower.imag / w, lower.real, w)


def package(p, w, code_lo):
    """The package as a star from VDD, VSS and the board to a common point, (Z_VDD, Z_VSS, Z_0).

    The bond wire Z_B (VDD to the board, with the follower's drain and the cascode gate on VDD),
    the decap Z_C (VDD to VSS, with bank_lo's shunt at P) and the down-bonds Z_G (VSS to the
    board) form a triangle, whose star is Z_VDD = Z_B Z_C / sum, Z_VSS = Z_G Z_C / sum and
    Z_0 = Z_B Z_G / sum, sum = Z_B + Z_C + Z_G."""
    z_bond = 1 / (1 / (p["r_bond"] + 1j * w * p["l_bond"]) + p["y_supply"])
    z_decap = 1 / (p["y_decap"] + p["lo_yp"][code_lo])
    z_ground = p["r_ground"] + 1j * w * p["l_ground"]
    total = z_bond + z_decap + z_ground
    return z_bond * z_decap / total, z_ground * z_decap / total, z_bond * z_ground / total


def passive_network(p, w, code_lo, code_hi, mode="high"):
    """Z_D, Z_VD and Z_VV of the tanks on the package: the voltages at D and at VDD per ampere
    into D, and at VDD per ampere into VDD.

    The two tanks stand in series on the package's star, so
        Z_D = 1 / (Y_load + 1 / (Z_0 + 1 / (Y_D + 1 / (Z_2 + Z_X)))), Z_X = 1 / (Y_X + 1 / (Z_1 + Z_VDD)),
    and VDD takes its share of the stack's voltage through Z_2, Z_X and Z_1. The banks' and
    wires' shunts at X and D return to VSS, each taken through Z_VSS on its own, and the
    follower and the stage at D (Y_load) to the board, or to the star for Z_VV."""
    z_upper, z_lower = tanks(p, w, code_lo, code_hi, mode)
    to_vdd, to_vss, to_board = package(p, w, code_lo)
    y_x = 1j * w * p["c_wire_x"] + p["lo_yn"][code_lo] + p["hi_yp"][code_hi]
    y_d = 1j * w * p["c_wire_d"] + p["hi_yn"][code_hi]
    y_x, y_d = y_x / (1 + y_x * to_vss), y_d / (1 + y_d * to_vss)
    z_x = 1 / (y_x + 1 / (z_upper + to_vdd))
    z_stack = 1 / (y_d + 1 / (z_lower + z_x))
    z_drain = 1 / (p["y_load"] + 1 / (z_stack + to_board))

    # the star's voltage and the upper tank's current, per ampere into D
    common = z_drain * to_board / (z_stack + to_board)
    upper = (z_drain - common) * z_x / (z_lower + z_x) / (z_upper + to_vdd)
    z_supply = to_board + 1 / (1 / to_vdd + 1 / (z_upper + 1 / (y_x + 1 / (z_lower + 1 / (y_d + p["y_load"])))))
    return z_drain, common + upper * to_vdd, z_supply


def output_network(p, w, code_lo, code_hi, mode="high"):
    """Z_D' and Z_VD' with the follower, which draws its drain current y_F V(D) from VDD:
    Z_D' = Z_D / (1 + y_F Z_VD) and Z_VD' = Z_VD - Z_VV y_F Z_D'."""
    z_drain, z_vdd, z_supply = passive_network(p, w, code_lo, code_hi, mode)
    loaded = z_drain / (1 + p["follower_drain"] * z_vdd)
    return loaded, z_vdd - z_supply * p["follower_drain"] * loaded


def follower_gain(p, load=RS):
    """A = A0 R_L / (R_L + Z_out), the follower's gain from D into its load."""
    return p["follower_open"] * load / (load + p["follower_output"])


# Whole amplifier

def response(p, code_lo, code_hi, mode="high"):
    """S21, S11 and NF (dB) at the set's frequency, with the gain from the source EMF to D.

    S21 = -2 G_m Z_D A. The noise factor refers each source's share at D to the source's own:
    the input network's loss, Rbias, the loss of Ls and M1's channel through the stage, the
    tanks' loss at D, and the follower's own noise at RFOUT."""
    w = 2 * np.pi * p["frequency"]
    t = p["temperature"]
    emf, z_source = input_network(p, w)
    z_drain, z_vdd = output_network(p, w, code_lo, code_hi, mode)
    beta, swing = cascode(p, w, z_drain, z_vdd)
    gain = follower_gain(p)
    transfer = transconductance(p, w, z_drain, z_vdd)
    to_drain = -transfer * z_drain

    # Each source as a current into G, into S or in the channel, with its density in A^2/Hz.
    # The network's loss is 4kT Re(Z) less the source's own share, in series with Z at G.
    z_ls = inductor(p, "ls", w)
    network_loss = z_source.real - RS * abs(emf) ** 2
    sources = [(4 * K * t * network_loss / abs(z_source) ** 2, {"drive": 1.0}),
               (4 * K * t / p["rbias"], {"drive": 1.0}),
               (4 * K * t * p["r_ls"] / abs(z_ls) ** 2, {"into_source": 1.0}),
               (p["sid"], {"channel": 1.0})]
    drain_noise = sum(density * abs(beta * stage(p, w, z_source, swing, **injection)[1] * z_drain) ** 2
                      for density, injection in sources)
    passive = passive_network(p, w, code_lo, code_hi, mode)[0]
    drain_noise += 4 * K * t * (1 / passive - p["y_load"]).real * abs(z_drain) ** 2
    output_noise = drain_noise * abs(gain) ** 2 + p["follower_noise"]
    source_noise = 4 * K * rf.T0 * RS * abs(to_drain * gain) ** 2
    z_in = input_impedance(p, w, gate_impedance(p, w, swing))
    return {"s21": 2 * to_drain * gain, "s11": (z_in - RS) / (z_in + RS), "zin": z_in,
            "nf_db": 10 * np.log10(1 + output_noise / source_noise), "drain_gain": to_drain, "transconductance": transfer}
