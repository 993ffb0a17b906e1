#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_testmode.py  production test sequence through calla_ctrl
# ------------------------------------------------------------------
"""Usage: python3 tools/plot_testmode.py RUNDIR OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calla import rawfile  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot = rawfile.read(Path(sys.argv[1]) / "testmode_sequence.raw")
    time = plot["time"].real * 1e6
    figure, (analog, gates) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    analog.plot(time, plot["v(out)"].real, label="OUT")
    analog.plot(time, plot["v(tpad)"].real, label="TPAD")
    analog.plot(time, plot["v(vtest)"].real, "--", label="VTEST")
    analog.set_ylabel("V")
    analog.legend(fontsize=8, ncol=3, loc="center left")
    analog.grid(alpha=0.3)
    gates.plot(time, plot["v(tshunt)"].real, label="TSHUNT")
    gates.plot(time, plot["v(tser)"].real, label="TSER")
    gates.set_ylabel("V")
    gates.set_xlabel("time (us)")
    gates.legend(fontsize=8, ncol=2, loc="center right")
    gates.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
