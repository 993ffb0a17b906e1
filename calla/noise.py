# ------------------------------------------------------------------
# noise.py  input-referred noise integration and source split
# ------------------------------------------------------------------
"""Integrate the input-referred noise of the front end from 1 Hz to 20 kHz.

Run as ``python3 -m calla.noise RUNDIR``: reads RUNDIR/noise_density.raw,
written by the noise bench, and prints the figures as "name = value".
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from calla import rawfile

BAND = (1.0, 20e3)

# first match wins; the path is ngspice's flattened instance name
SOURCES = [
    ("units",      r"\.xarray\.xunit"),
    ("reference",  r"\.xarray\.xref"),
    ("array",      r"\.xarray\."),
    ("rf",         r"\.xfb\."),
    ("opamp",      r"\.x(amp|bias)\."),
    ("switches",   r"\.x(steer|mux)\."),
    ("photodiode", r"^rpd$"),
    ("isink_host", r"\.xisink_host\."),
    ("bench",      r"^[rv]\w*$"),
]


class NoiseError(ValueError):
    """The spectrum cannot be integrated as asked."""


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of density**2 over [low, high], density in units per root hertz.

    Each interval is taken as a power law between its end points, which is
    exact for white and 1/f noise and for any single slope in between.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(power)):
        raise NoiseError("spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if p1 <= 0 or p2 <= 0:
            slope = None
        else:
            slope = math.log(p2 / p1) / math.log(f2 / f1)
        total += _segment(f1, p1, p2, f2, slope, start, stop)
    return total


def _segment(f1, p1, p2, f2, slope, start, stop):
    if slope is None:
        # a zero end: straight line in linear scale
        gradient = (p2 - p1) / (f2 - f1)
        at = lambda f: p1 + gradient * (f - f1)
        return 0.5 * (at(start) + at(stop)) * (stop - start)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(stop / start)
    return p1 * f1 / (slope + 1) * ((stop / f1) ** (slope + 1) - (start / f1) ** (slope + 1))


def rms(frequency, density, low=BAND[0], high=BAND[1]):
    return math.sqrt(integrate(frequency, density, low, high))


def device_vectors(plot):
    """{device: (output density, its flicker part)} without the other sub-generators.

    ngspice names a device's vector onoise_NAME or onoise.NAME, and each of
    its generators NAME_GEN or NAME.GEN (1overf, thermal, id, rd and so on).
    """
    names = [name for name in plot if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if any(name.startswith(other + separator) for other in names if other != name for separator in "_."):
            continue
        flicker = plot.get(name + "_1overf", plot.get(name + ".1overf"))
        density = np.real(plot[name])
        devices[name[7:]] = (density, np.zeros_like(density) if flicker is None else np.real(flicker))
    return devices


def source_of(device):
    for label, pattern in SOURCES:
        if re.search(pattern, device, re.I):
            return label
    return "other"


def split(plot, low=BAND[0], high=BAND[1]):
    """Total and per-source input-referred rms current, in amperes.

    Each source also appears as SOURCE_flicker and SOURCE_thermal, where
    thermal holds every generator but 1/f (channel, resistor and shot noise).
    """
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in plot:
            raise NoiseError(f"noise plot has no vector {needed}")
    frequency = np.real(plot["frequency"])
    input_density = np.real(plot["inoise_spectrum"])
    output_density = np.real(plot["onoise_spectrum"])
    if np.any(input_density <= 0):
        raise NoiseError("input-referred density is zero or negative")
    gain = output_density / input_density

    devices = device_vectors(plot)
    if not devices:
        raise NoiseError("noise plot holds no device contributions (run .noise with a summary point)")
    groups, kinds = {}, {}
    for device, (density, flicker) in devices.items():
        label = source_of(device)
        whole = integrate(frequency, density / gain, low, high)
        one_over_f = integrate(frequency, flicker / gain, low, high)
        groups[label] = groups.get(label, 0.0) + whole
        kinds[label + "_flicker"] = kinds.get(label + "_flicker", 0.0) + one_over_f
        kinds[label + "_thermal"] = kinds.get(label + "_thermal", 0.0) + max(whole - one_over_f, 0.0)

    total = integrate(frequency, input_density, low, high)
    parts = sum(groups.values())
    if abs(parts - total) > 0.02 * total:
        raise NoiseError(f"device contributions add to {math.sqrt(parts):.4g} A rms, "
                         f"the total is {math.sqrt(total):.4g} A rms")
    groups |= kinds
    return math.sqrt(total), {label: math.sqrt(value) for label, value in groups.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m calla.noise RUNDIR", file=sys.stderr)
        return 2
    try:
        total, groups = split(rawfile.read(Path(argv[0]) / "noise_density.raw"))
    except (rawfile.RawError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if "isink_host" not in groups:
        print("error: the noise plot has no host ISINK source (xisink_host)", file=sys.stderr)
        return 1
    own = math.sqrt(max(total ** 2 - groups["isink_host"] ** 2, 0.0))
    print(f"in_rms_pa = {own * 1e12:.4f}")
    print(f"in_host_rms_pa = {total * 1e12:.4f}")
    for label in sorted(groups, key=groups.get, reverse=True):
        print(f"split_{label}_pa = {groups[label] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
