"""The trim's tank law, C(k) = C0 + k Cu + (other - 4) C_other of each band, and its committed file."""

import json
import math
from pathlib import Path

import numpy as np

from lna.equations import CODES, MID_CODE, ParameterError, peaks

LAW_FILE = Path(__file__).resolve().parent / "tank_law.json"
LAW_GENERATOR = "python3 -m lna.model law (make law), the model's tank law from the extracted blocks at tt"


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
