# ------------------------------------------------------------------
# rawfile.py  reader for ngspice ASCII raw files
# ------------------------------------------------------------------
"""Read the plots of an ngspice raw file written with filetype=ascii."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is missing, truncated or not an ASCII raw file."""


def read(path):
    """Return {vector name: numpy array} of the last plot in the file.

    Complex vectors come back as complex arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        plot, index = _plot(lines, index, path)
        if plot is not None:
            plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots[-1]


def _plot(lines, index, path):
    header = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index >= len(lines):
        return None, index
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: bad header ({error})") from None
    is_complex = "complex" in header.get("flags", "")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(words[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise RawError(f"{path}: no Values section")
    index += 1

    # values: one number a line, the first of each point behind its index
    numbers = []
    while index < len(lines) and len(numbers) < count * points:
        words = lines[index].split()
        index += 1
        if not words:
            continue
        if len(numbers) % count == 0:
            words = words[1:]
        for word in words:
            numbers.append(_number(word, is_complex, path))
    if len(numbers) != count * points:
        raise RawError(f"{path}: expected {count * points} values, found {len(numbers)}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}, index


def _number(word, is_complex, path):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: unreadable value {word!r}") from None
