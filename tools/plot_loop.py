#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_loop.py  TIA loop gain and phase at CANCEL=0 and 7
# ------------------------------------------------------------------
"""Usage: python3 tools/plot_loop.py RUNDIR_CANCEL0 RUNDIR_CANCEL7 OUT.png"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def loop_gain(rundir):
    path = Path(rundir) / "loop_gain.txt"
    if not path.is_file():
        raise SystemExit(f"{path}: no loop gain written")
    columns = np.loadtxt(path)
    if columns.ndim != 2 or columns.shape[1] < 3:
        raise SystemExit(f"{path}: expected frequency, real and imaginary columns")
    return columns[:, 0], columns[:, 1] + 1j * columns[:, 2]


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for rundir, code in zip(sys.argv[1:3], (0, 7)):
        frequency, gain = loop_gain(rundir)
        gain_db = 20 * np.log10(np.abs(gain))
        phase_deg = np.degrees(np.unwrap(np.angle(gain)))
        crossing = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
        margin = ""
        if crossing.size:
            index = crossing[0]
            margin = f", {180 + phase_deg[index]:.1f} deg at {frequency[index] / 1e3:.0f} kHz"
        magnitude.semilogx(frequency, gain_db, label=f"CANCEL={code}{margin}")
        phase.semilogx(frequency, phase_deg)
    magnitude.axhline(0, color="k", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    magnitude.grid(alpha=0.3, which="both")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
