# ------------------------------------------------------------------
# blocks.py  block runs and the model's fits to them
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from calla import noise
from calla.model import BAND, PULSE_BAND, ModelError, Parameters, integrate, source_power, terms

# flicker slopes the fits may take
SLOPES = (0.5, 1.5)

# The fits reach down to the pulse band's 0.5 Hz, so that the model's
# pulse-band noise rests on simulated points and not on extrapolation.
FIT_BAND = (PULSE_BAND[0], BAND[1])

# The comparator row holds search_cmp's offset sigma to 3 mV, so the model
# takes three sigma and tries both signs.
COMPARATOR_OFFSET = 3 * 3e-3

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|redefinition of \.subckt")

SUBCKT = re.compile(r"(?i)\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)\s*\.ends\b")
INCLUDE = re.compile(r"""(?i)\s*\.include\s+["']?([^"'\s]+)""")

# The benches read logic pins through the kit's standard cells, which a
# command bench's netlist does not carry, so the model takes them from
# the kit that the corner's header loads.
STANDARD_CELL = re.compile(r"(?i)\bsky130_fd_sc_hd__\w+")
STANDARD_LIBRARY = Path("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# ---------------------------------------------------------------- fits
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


def _grid_search(misfit, axes, rounds=3, points=21):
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


def fit_white_corner(frequency, power, band=FIT_BAND):
    """(white in units/rtHz, corner in Hz, slope) of white**2 * (1 + (corner/f)**slope) fitted to power."""
    frequency, power = _band(frequency, power, band)
    fitted = lambda slope: _white_flicker(frequency, power, slope)
    slope, = _grid_search(_misfit_of(fitted), [SLOPES])
    a, b, _ = fitted(slope)
    return (math.sqrt(a), *_corner(a, b, slope))


def fit_opamp(frequency, power, transimpedance_ohm, band=FIT_BAND):
    """(white in V/rtHz, corner in Hz, slope, input capacitance in F) of the op-amp's input
    noise en**2 * (1 + (corner/f)**slope) seen through 1/R and the input capacitance."""
    frequency, power = _band(frequency, power, band)

    def fitted(slope, log_capacitance):
        admittance = (1 / transimpedance_ohm) ** 2 + (2 * math.pi * frequency * 10 ** log_capacitance) ** 2
        return _white_flicker(frequency, power / admittance, slope)

    slope, log_capacitance = _grid_search(_misfit_of(fitted), [SLOPES, (-14, -9)])
    a, b, _ = fitted(slope, log_capacitance)
    return (math.sqrt(a), *_corner(a, b, slope), 10 ** log_capacitance)


def fit_error_db(frequency, power, components, band=BAND):
    """How far the fitted term's integral lies from the simulated one, in dB."""
    frequency, power = _band(frequency, power, band)
    simulated = noise.integrate(frequency, np.sqrt(power), max(band[0], frequency[0]), min(band[1], frequency[-1]))
    return 10 * math.log10(integrate(components, max(band[0], frequency[0]), min(band[1], frequency[-1])) / simulated)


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


def split_array(one, seven):
    """(unit, reference) power densities from one unit sensed, Su + Sr, and seven, 7 Su + 49 Sr."""
    reference = (np.asarray(seven) - 7 * np.asarray(one)) / 42
    return np.asarray(one) - reference, reference


# ---------------------------------------------------------------- deck assembly
def without_cells(text, defined):
    """The lines of a SPICE file less every .subckt ... .ends block whose name is in defined."""
    kept, depth, dropping = [], 0, False
    for line in text.splitlines():
        if match := SUBCKT.match(line):
            depth += 1
            if depth == 1:
                dropping = match[1].lower() in defined
        elif ENDS.match(line) and depth:
            depth -= 1
            if dropping:
                dropping = depth > 0
                continue
        if not dropping:
            kept.append(line)
    return kept


def cell_names(lines):
    return {match[1].lower() for line in lines if (match := SUBCKT.match(line))}


def kit_root(header):
    """The kit folder whose libs.tech the corner's header includes."""
    for line in Path(header).read_text().splitlines():
        if (match := INCLUDE.match(line)) and "/libs.tech/" in match[1]:
            return Path(match[1].split("/libs.tech/")[0])
    raise ModelError(f"{header}: includes nothing from a kit's libs.tech")


def standard_cells(names, library):
    """The .subckt blocks of names, as lines, from the kit's standard-cell SPICE."""
    library = Path(library)
    if not library.is_file():
        raise ModelError(f"{library}: no standard-cell library there")
    wanted = {name.lower() for name in names}
    kept, found, taking = [], set(), False
    for line in library.read_text().splitlines():
        if match := SUBCKT.match(line):
            taking = match[1].lower() in wanted
            if taking:
                found.add(match[1].lower())
        if taking:
            kept.append(line)
            taking = not ENDS.match(line)
    if missing := wanted - found:
        raise ModelError(f"{library}: no cell {', '.join(sorted(missing))}")
    return kept


def assemble(deck, header, netlist, params):
    """The deck with the corner's header and the project's cells, and params set after it.

    Every cell that the netlist defines is taken from it and dropped from
    the deck's own files, which keep their other cells. Standard cells
    that neither defines come from the kit."""
    defined = cell_names(Path(netlist).read_text().splitlines())

    def body(path):
        lines = []
        for line in without_cells(Path(path).read_text(), defined):
            if match := INCLUDE.match(line):
                other = (Path(path).parent / match[1]).resolve()
                if not other.is_file():
                    raise ModelError(f"{path}: includes {match[1]}, which is not there")
                lines += body(other)
                continue
            if line.strip().lower() != ".end":
                lines.append(line)
        return lines

    title, *rest = body(deck)
    used = {name.lower() for line in rest if not line.lstrip().startswith("*") for name in STANDARD_CELL.findall(line)}
    kit = []
    if needed := used - defined - cell_names(rest):
        kit = standard_cells(needed, kit_root(header) / STANDARD_LIBRARY)

    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *kit, *rest,
                      f".param {settings}", ".end", ""])


# ---------------------------------------------------------------- block runs
def check_log(text, name, returncode=0):
    """Raise if a run exited badly or its log shows an error or a cell defined twice."""
    if returncode != 0:
        raise ModelError(f"{name} failed at {os.environ.get('SIGNOFF_CORNER')}: exit code {returncode}")
    if found := ERRORS.search(text):
        raise ModelError(f"{name} failed at {os.environ.get('SIGNOFF_CORNER')}: {found[0].strip()}")


def simulate(deck, folder, params):
    """Run one block deck in its own folder at the corner of the bench; returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    params = {"vdd": os.environ["SIGNOFF_VDD"]} | params
    (folder / "run.sp").write_text(assemble(deck, header, netlist, params))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    try:
        check_log(text, deck.name, done.returncode)
    except ModelError as error:
        raise ModelError(f"{error}; see {folder}/run.log") from None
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


# ---------------------------------------------------------------- parameters from the runs
def fit_parameters(corner, temp_c, array_text, array_one, array_all, tia_text, tia_ac, tia_noise, leak_text):
    """Parameters from the block runs, and the fit error of each noise term in dB."""
    units = tuple(printed(array_text, f"unit{k}_a") for k in range(7))
    half = printed(array_text, "half_a")
    tia_offset = printed(tia_text, "tia_offset_v")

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
                            *board, leakage, half, tia_offset, COMPARATOR_OFFSET)

    fitted = terms(parameters, 1)
    errors = {"units": fit_error_db(frequency, unit_power, fitted["units"]),
              "reference": fit_error_db(frequency, reference_power, fitted["reference"]),
              "rf": fit_error_db(tia_frequency, groups["rf"], fitted["rf"]),
              "opamp": fit_error_db(tia_frequency, groups["opamp"], fitted["opamp"]),
              "board": fit_error_db(tia_frequency, board_power, fitted["board"])}
    return parameters, errors


def circuit_in_rms(plot, low=BAND[0], high=BAND[1]):
    """Whole-circuit input noise without the host's ISINK source, as row noise takes it."""
    total, groups = noise.split(plot, low, high)
    if "isink_host" not in groups:
        raise ModelError("the whole-circuit noise plot has no host ISINK source (xisink_host)")
    own = total ** 2 - groups["isink_host"] ** 2
    if own <= 0:
        raise ModelError("the whole-circuit noise is all host ISINK source")
    return math.sqrt(own)
