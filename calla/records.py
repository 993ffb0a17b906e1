# ------------------------------------------------------------------
# records.py  long PPG records through the model
# ------------------------------------------------------------------
import dataclasses
import math

import numpy as np

from calla.model import (BAND, FULL_SCALE_PEAK, VCM, ModelError, cancelled, density, evaluate, terms,
                         transimpedance)
from calla.search import offsets, search, search_span, trial_out, worse

# record sampling: 64 s at 65536 Hz holds the band up to 20 kHz
RATE = 65536.0
LENGTH = 2 ** 22

# noise streams of one record's seed
SEARCH_STREAM = 1
HOST_STREAM = 2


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


# ---------------------------------------------------------------- light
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


# ---------------------------------------------------------------- noise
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


def through_tia(parameters, signal, rate):
    """OUT of a current into IN, through the model's transimpedance and pole."""
    frequency = np.fft.rfftfreq(len(signal), 1 / rate)
    return VCM + np.fft.irfft(np.fft.rfft(signal) * transimpedance(parameters, frequency), len(signal))


# ---------------------------------------------------------------- search on the record's light
def search_light(parameters, record, rate=RATE):
    """(time, photocurrent, OUT with nothing sunk) over a beat-mode search from time 0.

    The trial codes change under the search, so its noise is that of all
    seven units, the most it can meet."""
    length = 2 ** math.ceil(math.log2(search_span(beat=True) * rate + 2))
    time = np.arange(length) / rate
    current = photocurrent(record, time)
    noisy = current + synthesise(lambda f: density(parameters, f, 7), rate, length, [record.seed, SEARCH_STREAM])
    return time, current, through_tia(parameters, noisy, rate)


def record_search(parameters, record, rate=RATE, length=LENGTH):
    """(code, residual in A, median less mean of the light in A) of the beat-mode
    search that starts the record, at the worse comparator sign.

    The residual is the record's mean photocurrent less the code's
    cancelled current, and the median and mean are taken over the search."""
    time, current, out = search_light(parameters, record, rate)
    light = lambda times: np.interp(times, time, out)
    mean = float(np.mean(photocurrent(record, np.arange(length) / rate)))
    found = []
    for offset in offsets(parameters):
        code, _ = search(trial_out(parameters, light), offset, beat=True)
        found.append((code, mean - cancelled(parameters, code)))
    code, residual = worse(found)
    during = current[time <= search_span(beat=True)]
    return code, residual, float(np.median(during) - np.mean(during))


# ---------------------------------------------------------------- records
def make_record(parameters, record, code, rate=RATE, length=LENGTH, host=False):
    """(time, OUT, OUT without noise) of one record at code, with the host's ISINK allowance if host."""
    time = np.arange(length) / rate
    residual = photocurrent(record, time) - cancelled(parameters, code)
    noisy = residual + synthesise(lambda f: density(parameters, f, code), rate, length, record.seed)
    if host:
        allowance = terms(parameters, code, host=True)["host"]
        noisy += synthesise(lambda f: np.sqrt(evaluate(allowance, f)), rate, length, [record.seed, HOST_STREAM])
    return time, through_tia(parameters, noisy, rate), through_tia(parameters, residual, rate)


def record_figures(parameters, record, rate=RATE, length=LENGTH):
    """{figure: value} of one record: the search's code, residual and median error,
    then the input noise measured on the record and its dynamic range, without
    and with the host's ISINK allowance."""
    code, residual, median_error = record_search(parameters, record, rate, length)
    figures = {"code": code, "residual_ua": residual * 1e6, "median_error_ua": median_error * 1e6}
    for suffix, host in (("", False), ("_host", True)):
        _, out, clean = make_record(parameters, record, code, rate, length, host)
        measured = band_rms(out - clean, rate, transfer=lambda f: transimpedance(parameters, f))
        figures[f"in{suffix}_rms_pa"] = measured * 1e12
        figures[f"dr{suffix}_db"] = 20 * math.log10(FULL_SCALE_PEAK / math.sqrt(2) / measured)
    return figures
