# ------------------------------------------------------------------
# search.py  calla_ctrl's cancellation search on the model
# ------------------------------------------------------------------
import numpy as np

from calla.model import VCM, ModelError, cancelled

CLOCK_HZ = 1e6
BITS = (4, 2, 1)
FIRST = 32
SPACING = 2 ** 15
STROBES = 64

# calla_ctrl samples CMP on the edge that ends the last strobe, and the
# same edge loads the next trial code or the found one.
TAIL = 1

# top of the light that the sink can cancel
RANGE_TOP = 7e-6


# ---------------------------------------------------------------- comparator and timing
def below(out, reference):
    return out < reference


def strobe_times(start, beat):
    """Strobe instants of a trial whose code is applied at start, in s."""
    count = STROBES if beat else 1
    return start + (FIRST + SPACING * np.arange(count)) / CLOCK_HZ


def search_span(beat):
    return len(BITS) * ((FIRST + SPACING * ((STROBES if beat else 1) - 1) + TAIL) / CLOCK_HZ)


# ---------------------------------------------------------------- search
def search(out_of, comparator_offset, beat=True, start=0.0, keep=below):
    """(found code, end time) of the search from bit 2 down.

    out_of(code, times) is OUT at those instants with trial code code. A
    trial keeps its bit when more than half of its decisions find OUT below
    VCM + comparator_offset."""
    code, time = 0, start
    for bit in BITS:
        trial = code | bit
        times = strobe_times(time, beat)
        out = np.asarray(out_of(trial, times), dtype=float)
        if out.shape != times.shape or not np.all(np.isfinite(out)):
            raise ModelError(f"OUT at trial code {trial} is missing or not finite")
        if 2 * np.count_nonzero(keep(out, VCM + comparator_offset)) > len(times):
            code = trial
        time = times[-1] + TAIL / CLOCK_HZ
    return code, time


def trial_out(parameters, light):
    """out_of for search(), from light(times), OUT with nothing sunk (VCM - R * Iph).

    A trial code c sinks the units of c - 1 and the half unit, and the TIA
    adds its offset."""
    def out_of(code, times):
        sunk = cancelled(parameters, code - 1) + parameters.half_a
        return np.asarray(light(times), dtype=float) + parameters.tia_offset_v + parameters.transimpedance_ohm * sunk
    return out_of


def steady(parameters, current):
    """light() of a steady photocurrent, in A."""
    return lambda times: np.full(np.shape(times), VCM - parameters.transimpedance_ohm * current)


# ---------------------------------------------------------------- thresholds and residual
def offsets(parameters):
    return (parameters.comparator_offset_v, -parameters.comparator_offset_v)


def threshold(parameters, code, comparator_offset):
    """Photocurrent above which trial code code keeps its bit, in A."""
    return (cancelled(parameters, code - 1) + parameters.half_a
            + (parameters.tia_offset_v - comparator_offset) / parameters.transimpedance_ohm)


def worse(results):
    """The (code, residual) of larger residual magnitude, the first of equals."""
    return max(results, key=lambda result: abs(result[1]))


def steady_residual(parameters, top=RANGE_TOP, step=1e-12):
    """Worst |photocurrent - cancelled current| after a fast search of a steady
    light from 0 to top, in A, over both comparator signs.

    The worst lies at an end of the range or beside a threshold, so the
    search is run there alone."""
    edges = [threshold(parameters, code, offset) for code in range(1, 8) for offset in offsets(parameters)]
    lights = [0.0, top] + [edge + side * step for edge in edges for side in (-1, 1)]
    worst = 0.0
    for current in (light for light in lights if 0 <= light <= top):
        for offset in offsets(parameters):
            code, _ = search(trial_out(parameters, steady(parameters, current)), offset, beat=False)
            worst = max(worst, abs(current - cancelled(parameters, code)))
    return worst
