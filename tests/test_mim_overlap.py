# ------------------------------------------------------------------
# test_mim_overlap.py  overlap capacitor removal for the review run
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import mim_overlap  # noqa: E402

NETLIST = """\
.subckt tia_opamp inp inn out pbias vdd vss
Cw8 first zero 1.3083e-13
Cw9 zero vss 2.88e-14
.ends
.subckt tia_feedback in out vtest inject vss
Cw3 out in 4.2707e-13
Cw4 in vss 8.9e-15
.ends
.subckt other in out
Cw1 in out 1e-12
.ends
"""


def test_strip_takes_only_the_named_cell_and_pair():
    text, removed = mim_overlap.strip(NETLIST, "tia_feedback", ("in", "out"))
    assert removed == pytest.approx(4.2707e-13)
    assert "Cw3" not in text and "Cw4 in vss" in text
    assert "Cw1 in out 1e-12" in text


def test_strip_reads_the_pair_in_either_order():
    _, forward = mim_overlap.strip(NETLIST, "tia_opamp", ("first", "zero"))
    _, reverse = mim_overlap.strip(NETLIST, "tia_opamp", ("zero", "first"))
    assert forward == reverse == pytest.approx(1.3083e-13)


def test_strip_fails_when_the_capacitor_is_missing():
    with pytest.raises(mim_overlap.OverlapError):
        mim_overlap.strip(NETLIST, "tia_opamp", ("in", "out"))
    with pytest.raises(mim_overlap.OverlapError):
        mim_overlap.strip(NETLIST, "nocell", ("in", "out"))


def test_figures_fail_on_a_missing_figure():
    assert mim_overlap.figures("pm_deg = 71.5\nbw_khz = 63.8\n") == {"pm_deg": 71.5, "bw_khz": 63.8}
    with pytest.raises(mim_overlap.OverlapError):
        mim_overlap.figures("pm_deg = 71.5\n")
