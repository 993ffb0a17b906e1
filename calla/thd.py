# ------------------------------------------------------------------
# thd.py  total harmonic distortion by coherent FFT
# ------------------------------------------------------------------
"""THD of the output for a sine of known frequency.

Run as ``python3 -m calla.thd RUNDIR [--f0 HZ] [--periods N]``: reads
RUNDIR/thd_out.txt (time and v(out), uniformly sampled by the thd bench)
and prints thd_dbc and the fundamental's amplitude.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from calla import waveform

HARMONICS = 9


class ThdError(ValueError):
    """The record cannot give a coherent spectrum."""


def coherent_window(time, value, f0, periods):
    """The last whole number of periods of the record, on its uniform grid."""
    step = np.diff(time)
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise ThdError("samples are not uniformly spaced")
    per_period = 1.0 / (f0 * step[0])
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise ThdError(f"sample step {step[0]:g} s does not divide the period of {f0:g} Hz")
    count = int(round(per_period)) * periods
    if count > len(value):
        raise ThdError(f"record holds {len(value)} samples, {periods} periods need {count}")
    return np.asarray(value[-count:], dtype=float)


def thd(samples, periods, harmonics=HARMONICS):
    """(THD in dBc, fundamental amplitude) of samples holding exactly `periods` periods."""
    samples = np.asarray(samples, dtype=float)
    if periods < 1 or len(samples) < 2 * periods * (harmonics + 1):
        raise ThdError("too few samples for the harmonics asked")
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / len(samples)
    amplitude = lambda order: abs(spectrum[order * periods])
    fundamental = amplitude(1)
    if fundamental <= 0:
        raise ThdError("no fundamental")
    distortion = sum(amplitude(order) ** 2 for order in range(2, harmonics + 1))
    if distortion <= 0:
        return -math.inf, fundamental
    return 10 * math.log10(distortion / fundamental ** 2), fundamental


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calla.thd")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--f0", type=float, default=1e3)
    parser.add_argument("--periods", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        time, (out,) = waveform.read(arguments.rundir / "thd_out.txt", 1)
        samples = coherent_window(time, out, arguments.f0, arguments.periods)
        distortion, fundamental = thd(samples, arguments.periods)
    except (waveform.WaveformError, ThdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {max(distortion, -200.0):.3f}")
    print(f"fundamental_mv = {fundamental * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
