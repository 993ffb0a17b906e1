# ------------------------------------------------------------------
# model.py  behavioural model of gain, units and noise
# ------------------------------------------------------------------
"""Python model of the calla-sink front end at one corner.

Equations only. The model bench and its reports run from calla.bench.
"""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from calla import noise

CHARGE = 1.602176634e-19

RF_NOMINAL = 200e3
UNIT_NOMINAL = 1e-6
FULL_SCALE_PEAK = 2e-6
VCM = 0.8
BAND = noise.BAND
PULSE_BAND = (0.5, 10.0)

# units that each select bit steers to IN
BIT_UNITS = ((0,), (1, 2), (3, 4, 5, 6))

# The host may put this much white noise on ISINK. It moves the gate line,
# so each enabled unit carries a seventh of it.
HOST_ISINK = 0.7e-12


class ModelError(ValueError):
    """A parameter, a run or a record cannot serve the model."""


# ---------------------------------------------------------------- parameters
@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's model. Each noise source is a white floor in A/rtHz (op-amp
    V/rtHz), the frequency at which its flicker noise equals that floor, and
    the flicker slope of its power density (1 for pure 1/f). The search adds
    the half unit's current, the TIA's output offset at CANCEL=0 and the
    magnitude of the comparator's offset, each sign of which is tried."""

    corner: str
    temp_c: float
    transimpedance_ohm: float
    pole_hz: float
    reference_a: float
    unit_a: tuple
    unit_white: float
    unit_corner_hz: float
    unit_slope: float
    reference_white: float
    reference_corner_hz: float
    reference_slope: float
    rf_white: float
    rf_corner_hz: float
    rf_slope: float
    opamp_white: float
    opamp_corner_hz: float
    opamp_slope: float
    input_capacitance_f: float
    board_white: float
    board_corner_hz: float
    board_slope: float
    leakage_a: float
    half_a: float
    tia_offset_v: float
    comparator_offset_v: float

    def __post_init__(self):
        if not isinstance(self.unit_a, tuple) or len(self.unit_a) != 7:
            raise ModelError(f"unit_a is {self.unit_a!r}, not seven currents")
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            numbers = value if field.name == "unit_a" else () if field.name == "corner" else (value,)
            for number in numbers:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ModelError(f"parameter {field.name} is {number!r}, not a finite number")
        positive = ("transimpedance_ohm", "pole_hz", "reference_a", "input_capacitance_f", "half_a")
        if any(getattr(self, name) <= 0 for name in positive) or min(self.unit_a) <= 0:
            raise ModelError(f"unit_a, {', '.join(positive)} must be positive")
        if self.comparator_offset_v < 0:
            raise ModelError("comparator_offset_v is a magnitude and must not be negative")

    @property
    def gain_error_pct(self):
        return 100 * (self.transimpedance_ohm / RF_NOMINAL - 1)

    @property
    def unit_error_pct(self):
        return tuple(100 * (current / self.reference_a - 1) for current in self.unit_a)


def save(parameters, path):
    Path(path).write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        values = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: not a table of parameters")
    names = {field.name for field in dataclasses.fields(Parameters)}
    if missing := names - values.keys():
        raise ModelError(f"{path}: missing {', '.join(sorted(missing))}")
    if unknown := values.keys() - names:
        raise ModelError(f"{path}: unknown {', '.join(sorted(unknown))}")
    if not isinstance(values["unit_a"], list):
        raise ModelError(f"{path}: unit_a is not a list")
    return Parameters(**(values | {"unit_a": tuple(values["unit_a"])}))


# ---------------------------------------------------------------- transimpedance and units
def transimpedance(parameters, frequency):
    """OUT per ampere into IN: -R/(1 + jf/fp)."""
    return -parameters.transimpedance_ohm / (1 + 1j * np.asarray(frequency, dtype=float) / parameters.pole_hz)


def units_of(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 7:
        raise ModelError(f"code {code!r} is not a whole number from 0 to 7")
    return [unit for bit, units in enumerate(BIT_UNITS) if code >> bit & 1 for unit in units]


def cancelled(parameters, code):
    return sum(parameters.unit_a[unit] for unit in units_of(code))


def code_error(unit_error, code):
    """Cancellation error of a code, in units of the unit current, from each unit's error."""
    return sum(unit_error[unit] for unit in units_of(code))


# ---------------------------------------------------------------- noise density
def _white_flicker_terms(white, corner, slope, scale):
    power = scale * white ** 2
    return [(power, 0.0), (power * corner ** slope, -slope)]


def terms(parameters, code, host=False):
    """{term: [(coefficient, exponent)]}, input-referred power density sum(c * f**e) in A^2/Hz.

    With host, the host's ISINK allowance is a term of its own."""
    n = len(units_of(code))
    p = parameters
    conductance = 1 / p.transimpedance_ohm
    susceptance = 2 * math.pi * p.input_capacitance_f
    opamp = _white_flicker_terms(p.opamp_white, p.opamp_corner_hz, p.opamp_slope, 1)
    parts = {
        "units":     _white_flicker_terms(p.unit_white, p.unit_corner_hz, p.unit_slope, n),
        "reference": _white_flicker_terms(p.reference_white, p.reference_corner_hz, p.reference_slope, n * n),
        "rf":        _white_flicker_terms(p.rf_white, p.rf_corner_hz, p.rf_slope, 1),
        "opamp":     [(c * conductance ** 2, e) for c, e in opamp] + [(c * susceptance ** 2, e + 2) for c, e in opamp],
        "board":     _white_flicker_terms(p.board_white, p.board_corner_hz, p.board_slope, 1),
        "leakage":   [(2 * CHARGE * abs(p.leakage_a), 0.0)],
    }
    if host:
        parts["host"] = [((n / 7 * HOST_ISINK) ** 2, 0.0)]
    return parts


def evaluate(components, frequency):
    frequency = np.asarray(frequency, dtype=float)
    return sum(coefficient * frequency ** exponent for coefficient, exponent in components)


def density(parameters, frequency, code, host=False):
    """Total input-referred noise in A/rtHz."""
    return np.sqrt(sum(evaluate(part, frequency) for part in terms(parameters, code, host).values()))


def integrate(components, low=BAND[0], high=BAND[1]):
    """Exact integral of sum(c * f**e) from low to high."""
    if not 0 < low < high:
        raise ModelError(f"band {low:g} to {high:g} Hz is empty or not positive")
    total = 0.0
    for coefficient, exponent in components:
        if abs(exponent + 1) < 1e-12:
            total += coefficient * math.log(high / low)
        else:
            total += coefficient * (high ** (exponent + 1) - low ** (exponent + 1)) / (exponent + 1)
    return total


def in_rms(parameters, code, low=BAND[0], high=BAND[1], host=False):
    """(total, {term: rms}) of the input-referred noise in A."""
    parts = {name: integrate(part, low, high) for name, part in terms(parameters, code, host).items()}
    return math.sqrt(sum(parts.values())), {name: math.sqrt(value) for name, value in parts.items()}


# ---------------------------------------------------------------- transistor noise by term
def source_power(plot):
    """(frequency, {source: input-referred power density}) of a noise plot, grouped as calla.noise groups."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in plot:
            raise ModelError(f"noise plot has no vector {needed}")
    frequency = np.real(plot["frequency"])
    gain = np.real(plot["onoise_spectrum"]) / np.real(plot["inoise_spectrum"])
    groups = {}
    for device, (output, _) in noise.device_vectors(plot).items():
        label = noise.source_of(device)
        groups[label] = groups.get(label, 0.0) + (output / gain) ** 2
    if not groups:
        raise ModelError("noise plot holds no device contributions")
    return frequency, groups

