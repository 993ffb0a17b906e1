#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_noise.py  input noise density and its source split
# ------------------------------------------------------------------
"""Usage: python3 tools/plot_noise.py RUNDIR_CANCEL0 RUNDIR_CANCEL7 OUT.png"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calla import model, noise, rawfile  # noqa: E402

COLOURS = {"units": "tab:blue", "reference": "tab:orange", "rf": "tab:green", "opamp": "tab:red",
           "switches": "tab:purple", "photodiode": "tab:brown", "isink_host": "tab:pink"}


def densities(rundir):
    plot = rawfile.read(Path(rundir) / "noise_density.raw")
    frequency, groups = model.source_power(plot)
    if "isink_host" not in groups:
        raise SystemExit(f"{rundir}: no host ISINK allowance in the noise plot")
    total = np.real(plot["inoise_spectrum"]) ** 2
    own = np.sqrt(np.maximum(total - groups["isink_host"], 0.0))
    return frequency, own, {label: np.sqrt(power) for label, power in groups.items()}


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    for axis, rundir, code in zip(axes, sys.argv[1:3], (0, 7)):
        frequency, own, groups = densities(rundir)
        band = (frequency >= noise.BAND[0]) & (frequency <= noise.BAND[1])
        rms = noise.rms(frequency, own) * 1e12
        axis.loglog(frequency[band], own[band] * 1e15, "k", linewidth=1.8, label=f"total ({rms:.0f} pA rms)")
        for label, colour in COLOURS.items():
            if label in groups and np.any(groups[label][band] > 1e-17):
                axis.loglog(frequency[band], groups[label][band] * 1e15, color=colour, linewidth=1.0, label=label)
        axis.set_title(f"CANCEL={code}", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(alpha=0.3, which="both")
        axis.set_ylim(1e-2, 3e4)
        axis.legend(fontsize=7, loc="lower left", ncol=2, framealpha=0.9)
    axes[0].set_ylabel("input noise (fA/rtHz)")
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
