#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_main.py  main-bench waveform plot for the README
# ------------------------------------------------------------------
"""Plot OUT of a main-bench run against the ideal -200 kOhm response.

Usage: python3 tools/plot_main.py RUNDIR OUT.png
"""
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calla import fit, waveform  # noqa: E402

F0 = 1e3
IPK = 2e-6


def main():
    rundir, target = Path(sys.argv[1]), Path(sys.argv[2])
    time, (out, vcm) = waveform.read(rundir / "main_out.txt", 2)
    gain, mean, _ = fit.fit(time, out, F0, IPK)
    residual = IPK * np.sin(2 * math.pi * F0 * time)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((time - time[0]) * 1e3, out, label="OUT, transistors", linewidth=1.6)
    axis.plot((time - time[0]) * 1e3, vcm - 200e3 * residual, "--", label="VCM - 200 kOhm x residual", linewidth=1.0)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_title(f"7 uA cancelled, 2 uA residual: {gain / 1e3:.1f} kOhm, offset {(mean - vcm.mean()) * 1e3:.1f} mV",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=2, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
