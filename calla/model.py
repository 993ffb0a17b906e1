# ------------------------------------------------------------------
# model.py  behavioural model of gain, unit errors and noise
# ------------------------------------------------------------------
"""Python model of the calla-sink front end at one corner.

Run as ``python3 -m calla.model bench`` from the model bench,
``python3 -m calla.model report RUNDIR OUTDIR [--plot PNG]`` to print and keep
one corner's parameters and figures, or ``python3 -m calla.model linearity
RATIODIR OUTFILE`` to tabulate the cancellation error of every code from the
mismatch samples of the ratio bench.
"""
import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from calla import noise, rawfile

CHARGE = 1.602176634e-19

RF_NOMINAL = 200e3
UNIT_NOMINAL = 1e-6
FULL_SCALE_PEAK = 2e-6
VCM = 0.8
BAND = noise.BAND

# units that each select bit steers to IN
BIT_UNITS = ((0,), (1, 2), (3, 4, 5, 6))

# record sampling: 64 s at 65536 Hz holds the band up to 20 kHz
RATE = 65536.0
LENGTH = 2 ** 22


class ModelError(ValueError):
    """A parameter, a run or a record cannot serve the model."""


# ---------------------------------------------------------------- parameters
@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's model. Each noise source is a white floor in A/rtHz (op-amp
    V/rtHz), the frequency at which its flicker noise equals that floor, and
    the flicker slope of its power density (1 for pure 1/f)."""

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

    def __post_init__(self):
        if len(self.unit_a) != 7:
            raise ModelError(f"unit_a holds {len(self.unit_a)} currents, not 7")
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            numbers = value if field.name == "unit_a" else () if field.name == "corner" else (value,)
            for number in numbers:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ModelError(f"parameter {field.name} is {number!r}, not a finite number")
        positive = ("transimpedance_ohm", "pole_hz", "reference_a", "input_capacitance_f")
        if any(getattr(self, name) <= 0 for name in positive):
            raise ModelError(f"{', '.join(positive)} must be positive")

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


def terms(parameters, code):
    """{term: [(coefficient, exponent)]}, input-referred power density sum(c * f**e) in A^2/Hz."""
    n = len(units_of(code))
    p = parameters
    conductance = 1 / p.transimpedance_ohm
    susceptance = 2 * math.pi * p.input_capacitance_f
    opamp = _white_flicker_terms(p.opamp_white, p.opamp_corner_hz, p.opamp_slope, 1)
    return {
        "units":     _white_flicker_terms(p.unit_white, p.unit_corner_hz, p.unit_slope, n),
        "reference": _white_flicker_terms(p.reference_white, p.reference_corner_hz, p.reference_slope, n * n),
        "rf":        _white_flicker_terms(p.rf_white, p.rf_corner_hz, p.rf_slope, 1),
        "opamp":     [(c * conductance ** 2, e) for c, e in opamp] + [(c * susceptance ** 2, e + 2) for c, e in opamp],
        "board":     _white_flicker_terms(p.board_white, p.board_corner_hz, p.board_slope, 1),
        "leakage":   [(2 * CHARGE * abs(p.leakage_a), 0.0)],
    }


def evaluate(components, frequency):
    frequency = np.asarray(frequency, dtype=float)
    return sum(coefficient * frequency ** exponent for coefficient, exponent in components)


def density(parameters, frequency, code):
    """Total input-referred noise in A/rtHz."""
    return np.sqrt(sum(evaluate(part, frequency) for part in terms(parameters, code).values()))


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


def in_rms(parameters, code, low=BAND[0], high=BAND[1]):
    """(total, {term: rms}) of the input-referred noise in A."""
    parts = {name: integrate(part, low, high) for name, part in terms(parameters, code).items()}
    return math.sqrt(sum(parts.values())), {name: math.sqrt(value) for name, value in parts.items()}


# ---------------------------------------------------------------- fits
# flicker slopes the fits may take
SLOPES = (0.5, 1.5)


def _band(frequency, power, band):
    frequency, power = np.real(np.asarray(frequency)), np.real(np.asarray(power))
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    frequency, power = frequency[inside], power[inside]
    if len(frequency) < 4:
        raise ModelError(f"only {len(frequency)} points inside {band[0]:g} to {band[1]:g} Hz")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ModelError("a density to fit is zero, negative or not finite")
    return frequency, power


def _white_flicker(frequency, power, slope):
    """(a, b, misfit) of a + b/f**slope against power, by least relative error."""
    basis = np.column_stack([1 / power, frequency ** -slope / power])
    (a, b), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if b < 0:
        a, b = np.sum(1 / power) / np.sum(1 / power ** 2), 0.0
    if a <= 0:
        raise ModelError("the density has no white floor to fit")
    misfit = float(np.sqrt(np.mean(((a + b * frequency ** -slope) / power - 1) ** 2)))
    return float(a), float(b), misfit


def _search(misfit, axes, rounds=3, points=21):
    """The point of least misfit on a grid over axes, narrowed about the best point each round."""
    axes = [np.linspace(low, high, points) for low, high in axes]
    for _ in range(rounds):
        grid = np.meshgrid(*axes, indexing="ij")
        errors = np.vectorize(misfit)(*grid)
        best = np.unravel_index(int(np.argmin(errors)), errors.shape)
        if not np.isfinite(errors[best]):
            raise ModelError("no point of the fit's search has a white floor")
        axes = [np.linspace(axis[max(i - 1, 0)], axis[min(i + 1, points - 1)], points) for axis, i in zip(axes, best)]
    return [float(axis[points // 2]) for axis in axes]


def _misfit_of(function):
    def misfit(*values):
        try:
            return function(*values)[2]
        except ModelError:
            return math.inf
    return misfit


def _corner(a, b, slope):
    # A corner below 1 mHz moves nothing in the band, so it is taken as no
    # flicker at all, whose slope is then moot and kept at 1.
    corner = (b / a) ** (1 / slope)
    return (0.0, 1.0) if corner < 1e-3 else (corner, slope)


def fit_white_corner(frequency, power, band=BAND):
    """(white in units/rtHz, corner in Hz, slope) of white**2 * (1 + (corner/f)**slope) fitted to power."""
    frequency, power = _band(frequency, power, band)
    fitted = lambda slope: _white_flicker(frequency, power, slope)
    slope, = _search(_misfit_of(fitted), [SLOPES])
    a, b, _ = fitted(slope)
    return (math.sqrt(a), *_corner(a, b, slope))


def fit_opamp(frequency, power, transimpedance_ohm, band=BAND):
    """(white in V/rtHz, corner in Hz, slope, input capacitance in F) of the op-amp's input
    noise en**2 * (1 + (corner/f)**slope) seen through 1/R and the input capacitance."""
    frequency, power = _band(frequency, power, band)

    def fitted(slope, log_capacitance):
        admittance = (1 / transimpedance_ohm) ** 2 + (2 * math.pi * frequency * 10 ** log_capacitance) ** 2
        return _white_flicker(frequency, power / admittance, slope)

    slope, log_capacitance = _search(_misfit_of(fitted), [SLOPES, (-14, -9)])
    a, b, _ = fitted(slope, log_capacitance)
    return (math.sqrt(a), *_corner(a, b, slope), 10 ** log_capacitance)


def fit_error_db(frequency, power, components, band=BAND):
    """How far the fitted term's integral lies from the simulated one, in dB."""
    frequency, power = _band(frequency, power, band)
    simulated = noise.integrate(frequency, np.sqrt(power), max(band[0], frequency[0]), min(band[1], frequency[-1]))
    return 10 * math.log10(integrate(components, max(band[0], frequency[0]), min(band[1], frequency[-1])) / simulated)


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


def fit_transimpedance(frequency, value):
    """(low-frequency transimpedance in ohms, -3 dB frequency in Hz) of a closed-loop response."""
    frequency, magnitude = np.real(np.asarray(frequency)), np.abs(np.asarray(value))
    if len(frequency) < 3 or not np.all(np.isfinite(magnitude)) or np.any(np.diff(frequency) <= 0):
        raise ModelError("transimpedance sweep is too short, not finite or not rising")
    resistance = float(magnitude[0])
    below = np.nonzero(magnitude < resistance / math.sqrt(2))[0]
    if resistance <= 0 or not len(below) or below[0] == 0:
        raise ModelError("transimpedance never falls 3 dB inside the sweep")
    k = below[0]
    level = 20 * np.log10(magnitude[k - 1:k + 1] / resistance)
    fraction = (-10 * math.log10(2) - level[0]) / (level[1] - level[0])
    pole = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    return resistance, float(pole)


# ---------------------------------------------------------------- PPG records
@dataclasses.dataclass(frozen=True)
class Record:
    name: str
    ambient_a: float
    led_a: float
    perfusion: float
    heart_hz: float
    breath_hz: float
    seed: int


# ambient and LED DC at the top, middle and foot of the cancellation range
RECORDS = (
    Record("full",   2.60e-6, 4.30e-6, 0.020, 1.20, 0.25, 1),
    Record("middle", 1.20e-6, 2.20e-6, 0.020, 0.95, 0.20, 2),
    Record("foot",   0.35e-6, 0.55e-6, 0.020, 1.60, 0.30, 3),
)

# cardiac harmonics (relative amplitude, phase in rad) of a dicrotic pulse
PULSE = ((1.0, 0.0), (0.45, -1.1), (0.20, -2.3), (0.10, -3.2), (0.05, -4.0))


def _beat(heart_hz, time):
    return sum(amplitude * np.cos(2 * math.pi * k * heart_hz * time + phase)
               for k, (amplitude, phase) in enumerate(PULSE, start=1))


def photocurrent(record, time):
    """Ambient and LED DC with the cardiac pulse and respiratory modulation, in A."""
    time = np.asarray(time, dtype=float)
    peak = np.max(np.abs(_beat(record.heart_hz, np.linspace(0, 1 / record.heart_hz, 1000, endpoint=False))))
    breath = np.sin(2 * math.pi * record.breath_hz * time)
    pulse = record.perfusion * (1 + 0.2 * breath) * _beat(record.heart_hz, time) / peak
    return record.ambient_a + record.led_a * (1 + 0.01 * breath) * (1 + pulse)


def choose_code(current):
    """The code whose nominal units come nearest the record's mean photocurrent."""
    return int(np.clip(np.rint(np.mean(current) / UNIT_NOMINAL), 0, 7))


def synthesise(density_of, rate, length, seed):
    """Gaussian noise of one-sided density density_of(f) in units/rtHz, shaped in frequency."""
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(length, 1 / rate)
    scale = np.zeros_like(frequency)
    scale[1:] = np.sqrt(np.asarray(density_of(frequency[1:]), dtype=float) ** 2 * rate * length / 2)
    spectrum = scale * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency))) / math.sqrt(2)
    if length % 2 == 0:
        spectrum[-1] = scale[-1] * generator.standard_normal()
    return np.fft.irfft(spectrum, length)


def band_rms(samples, rate, low=BAND[0], high=BAND[1], transfer=None):
    """rms of a record inside the band, from its spectrum, each bin divided by transfer(f) if given."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 4 or not np.all(np.isfinite(samples)):
        raise ModelError("record is too short or not finite")
    if high > rate / 2 or low * len(samples) / rate < 1:
        raise ModelError(f"a record of {len(samples)} samples at {rate:g} Hz does not hold {low:g} to {high:g} Hz")
    frequency = np.fft.rfftfreq(len(samples), 1 / rate)
    spectrum = np.fft.rfft(samples)
    if transfer is not None:
        spectrum[1:] = spectrum[1:] / transfer(frequency[1:])
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2) / len(samples) ** 2)


def make_record(parameters, record, rate=RATE, length=LENGTH):
    """(time, OUT, OUT without noise, code) of one record through the model's transimpedance and pole."""
    time = np.arange(length) / rate
    current = photocurrent(record, time)
    code = choose_code(current)
    residual = current - cancelled(parameters, code)
    noisy = residual + synthesise(lambda f: density(parameters, f, code), rate, length, record.seed)
    frequency = np.fft.rfftfreq(length, 1 / rate)
    response = transimpedance(parameters, frequency)

    def out(signal):
        return VCM + np.fft.irfft(np.fft.rfft(signal) * response, length)

    return time, out(noisy), out(residual), code


def record_figures(parameters, record, rate=RATE, length=LENGTH):
    """(code, input noise in A rms measured on the record, dynamic range in dB)."""
    _, out, clean, code = make_record(parameters, record, rate, length)
    measured = band_rms(out - clean, rate, transfer=lambda f: transimpedance(parameters, f))
    return code, measured, 20 * math.log10(FULL_SCALE_PEAK / math.sqrt(2) / measured)


# ---------------------------------------------------------------- block runs
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters")


def assemble(deck, header, netlist, params):
    """The deck with the corner's header and the project's cells, and params set after it."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))

    def body(path):
        lines = []
        for line in Path(path).read_text().splitlines():
            match = re.match(r"""(?i)\s*\.include\s+["']?([^"'\s]+)""", line)
            if match:
                other = (Path(path).parent / match[1]).resolve()
                if not other.is_file():
                    raise ModelError(f"{path}: includes {match[1]}, which is not there")
                cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", other.read_text()))
                if not cells or not cells <= defined:
                    lines += body(other)
                continue
            if line.strip().lower() != ".end":
                lines.append(line)
        return lines

    title, *rest = body(deck)
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *rest,
                      f".param {settings}", ".end", ""])


def simulate(deck, folder, params):
    """Run one block deck in its own folder at the corner of the bench; returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    params = {"vdd": os.environ["SIGNOFF_VDD"]} | params
    (folder / "run.sp").write_text(assemble(deck, header, netlist, params))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or (found := ERRORS.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found[0].strip()
        raise ModelError(f"{deck.name} failed at {os.environ.get('SIGNOFF_CORNER')}: {reason}; see {folder}/run.log")
    return text


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise ModelError(f"run printed no value of {name}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def split_array(one, seven):
    """(unit, reference) power densities from one unit sensed, Su + Sr, and seven, 7 Su + 49 Sr."""
    reference = (np.asarray(seven) - 7 * np.asarray(one)) / 42
    return np.asarray(one) - reference, reference


def fit_parameters(corner, temp_c, array_text, array_one, array_all, tia_ac, tia_noise, leak_text):
    """Parameters from the block runs, and the fit error of each noise term in dB."""
    units = tuple(printed(array_text, f"unit{k}_a") for k in range(7))

    frequency = np.real(array_one["frequency"])
    if len(frequency) != len(array_all["frequency"]) or np.any(np.real(array_all["frequency"]) != frequency):
        raise ModelError("the two array noise sweeps differ in frequency")
    unit_power, reference_power = split_array(np.real(array_one["onoise_spectrum"]) ** 2,
                                              np.real(array_all["onoise_spectrum"]) ** 2)

    resistance, pole = fit_transimpedance(tia_ac["frequency"], tia_ac["transimpedance"])
    tia_frequency, groups = source_power(tia_noise)
    for needed in ("rf", "opamp", "photodiode"):
        if needed not in groups:
            raise ModelError(f"TIA noise run has no {needed} contribution")
    board_power = groups["photodiode"] + groups.get("bench", 0.0)
    leakage = printed(leak_text, "in_pa") * 1e-12

    unit = fit_white_corner(frequency, unit_power)
    reference = fit_white_corner(frequency, reference_power)
    rf = fit_white_corner(tia_frequency, groups["rf"])
    opamp = fit_opamp(tia_frequency, groups["opamp"], resistance)
    board = fit_white_corner(tia_frequency, board_power)
    parameters = Parameters(corner, temp_c, resistance, pole, 1e-6, units, *unit, *reference, *rf, *opamp,
                            *board, leakage)

    fitted = terms(parameters, 1)
    errors = {"units": fit_error_db(frequency, unit_power, fitted["units"]),
              "reference": fit_error_db(frequency, reference_power, fitted["reference"]),
              "rf": fit_error_db(tia_frequency, groups["rf"], fitted["rf"]),
              "opamp": fit_error_db(tia_frequency, groups["opamp"], fitted["opamp"]),
              "board": fit_error_db(tia_frequency, board_power, fitted["board"])}
    return parameters, errors


def circuit_in_rms(plot):
    """Whole-circuit input noise without the host's ISINK allowance, as row noise takes it."""
    total, groups = noise.split(plot)
    if "isink_host" not in groups:
        raise ModelError("the whole-circuit noise plot has no host ISINK allowance (rhost)")
    return math.sqrt(max(total ** 2 - groups["isink_host"] ** 2, 0.0))


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set: run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    benches = Path.cwd() / "benches"
    corner, temp_c = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])

    # block runs
    array_text = simulate(benches / "model_array.sp", folder / "array", {})
    tia_text = simulate(benches / "model_tia.sp", folder / "tia", {"cancel": 0})
    leak_text = simulate(benches / "leak.sp", folder / "leak", {})
    parameters, fit_errors = fit_parameters(
        corner, temp_c, array_text,
        rawfile.read(folder / "array" / "model_array_one.raw"), rawfile.read(folder / "array" / "model_array_all.raw"),
        rawfile.read(folder / "tia" / "model_tia_ac.raw"), rawfile.read(folder / "tia" / "model_tia_noise.raw"),
        leak_text)
    save(parameters, folder / "model_params.json")

    # whole circuit, as the noise bench
    simulate(benches / "noise.sp", folder / "noise", {"cancel": 7})
    circuit = circuit_in_rms(rawfile.read(folder / "noise" / "noise_density.raw"))

    model, parts = in_rms(parameters, 7)
    figures = {
        "noise_err_db": abs(20 * math.log10(model / circuit)),
        "model_in_rms_pa": model * 1e12,
        "circuit_in_rms_pa": circuit * 1e12,
        "gain_error_pct": parameters.gain_error_pct,
        "transimpedance_kohm": parameters.transimpedance_ohm / 1e3,
        "pole_khz": parameters.pole_hz / 1e3,
        "unit_error_pct": max(parameters.unit_error_pct, key=abs),
    }
    figures |= {f"model_{name}_pa": value * 1e12 for name, value in parts.items()}
    figures |= {f"fit_{name}_db": value for name, value in fit_errors.items()}
    ranges = []
    for record in RECORDS:
        code, measured, dynamic_range = record_figures(parameters, record)
        figures |= {f"record_{record.name}_code": code, f"record_{record.name}_in_rms_pa": measured * 1e12,
                    f"record_{record.name}_dr_db": dynamic_range}
        ranges.append(dynamic_range)
    figures["dr_db"] = min(ranges)
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- report and plot
def report(rundir, outdir, plot=None):
    parameters = load(rundir / "model_params.json")
    try:
        figures = json.loads((rundir / "model_figures.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{rundir}: no readable model_figures.json ({error})") from None
    outdir.mkdir(parents=True, exist_ok=True)
    save(parameters, outdir / f"params_{parameters.corner}.json")
    (outdir / f"figures_{parameters.corner}.json").write_text(json.dumps(figures, indent=1) + "\n")

    print(f"model of calla-sink at {parameters.corner}, {parameters.temp_c:g} C, array extracted")
    for name, value in dataclasses.asdict(parameters).items():
        shown = " ".join(f"{number:.5g}" for number in value) if name == "unit_a" else \
            value if isinstance(value, str) else f"{value:.5g}"
        print(f"  {name:24s} {shown}")
    for name, value in figures.items():
        print(f"  {name:24s} {value:.5g}")
    if plot:
        draw(parameters, RECORDS[0], plot)


def draw(parameters, record, target, seconds=4.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, out, _, code = make_record(parameters, record)
    shown = time < seconds
    segment = 2 ** 16
    count = len(out) // segment
    residual = (out[:count * segment] - VCM).reshape(count, segment) / -parameters.transimpedance_ohm
    frequency = np.fft.rfftfreq(segment, 1 / RATE)
    window = np.hanning(segment)
    power = np.mean(np.abs(np.fft.rfft(residual * window, axis=1)) ** 2, axis=0) * 2 / (RATE * np.sum(window ** 2))
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    upper.plot(time[shown][::8], out[shown][::8], linewidth=0.6)
    upper.set_xlabel("time (s)")
    upper.set_ylabel("OUT (V)")
    upper.set_title(f"PPG record '{record.name}', {(record.ambient_a + record.led_a) * 1e6:.1f} uA DC, "
                    f"code {code}, model at {parameters.corner}", fontsize=9)
    upper.grid(alpha=0.3)
    lower.loglog(frequency[inside], np.sqrt(power[inside]) * 1e12, linewidth=0.6, label="record, (OUT - VCM) / -R")
    lower.loglog(frequency[inside], density(parameters, frequency[inside], code) * 1e12, "--",
                 linewidth=1.0, label="model density")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("pA/rtHz")
    lower.grid(alpha=0.3, which="both")
    lower.legend(fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


# ---------------------------------------------------------------- linearity
def unit_errors(rundir):
    """{run folder name: seven unit errors as fractions} from the ratio bench's logs."""
    found = {}
    for log in sorted(Path(rundir).glob("*/run.log")):
        text = log.read_text(errors="replace")
        found[log.parent.name] = tuple(printed(text, f"unit{k}_error_pct") / 100 for k in range(7))
    if not found:
        raise ModelError(f"{rundir}: no ratio runs")
    return found


def linearity(errors):
    """[(code, worst error in A, in % of the code's current, run)] over every run, worst by magnitude."""
    rows = []
    for code in range(8):
        worst, where = 0.0, ""
        for run, unit_error in errors.items():
            error = code_error(unit_error, code)
            if not where or abs(error) > abs(worst):
                worst, where = error, run
        rows.append((code, worst * UNIT_NOMINAL, 100 * worst / code if code else 0.0, where))
    return rows


def linearity_table(rows, runs):
    lines = [f"Cancellation error of every code over {runs} runs of the ratio bench, from the model, array extracted.",
             "", "| code | worst error (uA) | of the code's current (%) | run |", "|---|---|---|---|"]
    for code, error, percent, where in rows:
        lines.append(f"| {code} | {error * 1e6:+.5f} | {percent:+.3f} | {where} |" if code else
                     f"| {code} | {error * 1e6:+.5f} | - | - |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="calla.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    show = commands.add_parser("report")
    show.add_argument("rundir", type=Path)
    show.add_argument("outdir", type=Path)
    show.add_argument("--plot", type=Path)
    table = commands.add_parser("linearity")
    table.add_argument("rundir", type=Path)
    table.add_argument("outfile", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            bench()
        elif arguments.command == "report":
            report(arguments.rundir, arguments.outdir, arguments.plot)
        else:
            errors = unit_errors(arguments.rundir)
            text = linearity_table(linearity(errors), len(errors))
            arguments.outfile.parent.mkdir(parents=True, exist_ok=True)
            arguments.outfile.write_text(text)
            print(text, end="")
    except (ModelError, rawfile.RawError, noise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
