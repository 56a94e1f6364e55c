"""Data files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from lna.kit import BenchError


def read_columns(path, columns):
    """A wrdata file with wr_singlescale and wr_vecnames, as an array of its columns; garbled or short data raises."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path.name} does not hold {columns} columns of data")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return data.T


def read_complex(path, names):
    """Frequency and each named complex column of a file written as real and imaginary pairs."""
    frequency, *parts = read_columns(path, 1 + 2 * len(names))
    return frequency, {name: parts[2 * k] + 1j * parts[2 * k + 1] for k, name in enumerate(names)}
