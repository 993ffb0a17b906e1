#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_search.py  fast-mode cancellation search through calla_ctrl
# ------------------------------------------------------------------
"""Usage: python3 tools/plot_search.py RUNDIR OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calla import rawfile  # noqa: E402

VDD = 1.8


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot = rawfile.read(Path(sys.argv[1]) / "search.raw")
    time = plot["time"].real * 1e6
    sel = sum(weight * (plot[f"v(sel{bit})"].real > VDD / 2)
              for bit, weight in ((2, 4), (1, 2), (0, 1)))

    figure, (analog, code, logic) = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1, 2]})
    analog.plot(time, plot["v(out)"].real, label="OUT")
    analog.axhline(0.8, color="grey", linestyle="--", linewidth=0.8, label="VCM")
    analog.set_ylabel("V")
    analog.legend(fontsize=8, ncol=2, loc="lower right")
    analog.grid(alpha=0.3)

    code.step(time, sel, where="post", label="SEL")
    code.set_ylabel("SEL")
    code.set_yticks(range(0, 8, 2))
    code.grid(alpha=0.3)

    # logic traces, one lane each
    lanes = ("busy", "half", "strobe", "cmp", "valid")
    for lane, name in enumerate(lanes):
        level = plot[f"v({name})"].real / VDD
        logic.plot(time, 1.5 * (len(lanes) - 1 - lane) + 0.8 * level, linewidth=1)
    logic.set_yticks([1.5 * (len(lanes) - 1 - lane) + 0.4 for lane in range(len(lanes))])
    logic.set_yticklabels([name.upper() for name in lanes], fontsize=8)
    logic.set_xlabel("time (us)")
    logic.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
