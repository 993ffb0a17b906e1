#!/usr/bin/env python3
# ------------------------------------------------------------------
# mim_overlap.py  loop figures without the MIM overlap wiring
# ------------------------------------------------------------------
"""Rerun signed-off loop runs with the MIM overlap capacitors taken out.

Magic's sky130A extraction counts the metal4-over-metal3 overlap of a MIM
capacitor as wiring beside the device, which silicon does not have. This
copies each run folder under RUNS, removes that capacitor from the copy's
extracted netlist (tia_feedback between in and out, tia_opamp between
first and zero), reruns ngspice there and prints both figures.

    python3 tools/mim_overlap.py build/mim/loop/spec/loop build/mim/overlap
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

OVERLAPS = [("tia_feedback", ("in", "out")), ("tia_opamp", ("first", "zero"))]
FIGURES = ("pm_deg", "bw_khz")


class OverlapError(ValueError):
    """The netlist or log does not hold what the rerun needs."""


def strip(netlist, cell, pair):
    """The netlist without cell's capacitors between the two nets, and their total in farads"""
    lines = netlist.splitlines(keepends=True)
    inside, kept, removed = False, [], 0.0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0][0] in "cC" and len(words) >= 4 and set(words[1:3]) == set(pair):
            removed += float(words[3])
            continue
        kept.append(line)
    if removed == 0.0:
        raise OverlapError(f"no capacitor between {pair[0]} and {pair[1]} in {cell}")
    return "".join(kept), removed


def figures(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not match:
            raise OverlapError(f"the log prints no {name}")
        found[name] = float(match.group(1))
    return found


def rerun(run, target):
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(run, target)
    netlist = (target / "cells.spice").read_text()
    taken = {}
    for cell, pair in OVERLAPS:
        netlist, taken[cell] = strip(netlist, cell, pair)
    (target / "cells.spice").write_text(netlist)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise OverlapError(f"ngspice failed in {target}")
    (target / "run.log").write_text(result.stdout + result.stderr)
    return taken, figures(result.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs, out = Path(argv[0]), Path(argv[1])
    folders = sorted(folder for folder in runs.iterdir() if (folder / "cells.spice").exists())
    if not folders:
        print(f"error: no run folders under {runs}", file=sys.stderr)
        return 1
    for folder in folders:
        try:
            signed = figures((folder / "run.log").read_text())
            taken, bare = rerun(folder, out / folder.name)
        except (OSError, OverlapError) as error:
            print(f"error: {folder.name}: {error}", file=sys.stderr)
            return 1
        removed = ", ".join(f"{cell} {value * 1e15:.1f} fF" for cell, value in taken.items())
        print(f"{folder.name}: pm_deg {signed['pm_deg']:.2f} -> {bare['pm_deg']:.2f}, "
              f"bw_khz {signed['bw_khz']:.1f} -> {bare['bw_khz']:.1f} ({removed} removed)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
