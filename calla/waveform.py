# ------------------------------------------------------------------
# waveform.py  reader for ngspice wrdata tables
# ------------------------------------------------------------------
"""Read the columns that ngspice's wrdata writes: time then value, per vector."""
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """The table is missing, empty or garbled."""


def read(path, vectors):
    """Return (time, [one array per vector]) from a wrdata file of that many vectors."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * vectors:
        raise WaveformError(f"{path}: expected {2 * vectors} columns and two rows or more, "
                            f"found {table.shape[1]} columns and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return time, [table[:, 2 * index + 1] for index in range(vectors)]
