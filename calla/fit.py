# ------------------------------------------------------------------
# fit.py  residual transimpedance and offset of the main bench
# ------------------------------------------------------------------
"""Fit OUT = VCM + offset - gain * i_residual over whole periods.

Run as ``python3 -m calla.fit RUNDIR [--f0 HZ] [--ipk A] [--periods N]``:
reads RUNDIR/main_out.txt (time, v(out), time, v(vcm)) written by the main
bench, whose residual photocurrent is ipk * sin(2 pi f0 t).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from calla import waveform


class FitError(ValueError):
    """The record cannot be fitted."""


def fit(time, out, f0, ipk):
    """(gain in ohms, mean of out, rms misfit) for out = mean - gain * ipk * sin(w t) + quadrature."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    if len(time) != len(out) or len(time) < 8:
        raise FitError("need equal time and value arrays of eight points or more")
    if ipk == 0:
        raise FitError("zero stimulus amplitude")
    span = (time[-1] - time[0]) * f0
    if span < 0.999:
        raise FitError(f"record spans {span:.3f} periods, at least one is needed")
    omega = 2 * math.pi * f0
    basis = np.column_stack([np.ones_like(time), np.sin(omega * time), np.cos(omega * time)])
    (mean, in_phase, quadrature), *_ = np.linalg.lstsq(basis, out, rcond=None)
    misfit = math.sqrt(np.mean((basis @ [mean, in_phase, quadrature] - out) ** 2))
    gain = -math.copysign(math.hypot(in_phase, quadrature), in_phase) / ipk
    return gain, mean, misfit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calla.fit")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--f0", type=float, default=1e3)
    parser.add_argument("--ipk", type=float, default=2e-6)
    arguments = parser.parse_args(argv)
    try:
        time, (out, vcm) = waveform.read(arguments.rundir / "main_out.txt", 2)
        gain, mean, misfit = fit(time, out, arguments.f0, arguments.ipk)
    except (waveform.WaveformError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain_kohm = {gain / 1e3:.4f}")
    print(f"offset_mv = {(mean - float(np.mean(vcm))) * 1e3:.4f}")
    print(f"misfit_mv = {misfit * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
