# ------------------------------------------------------------------
# test_blocks.py  known answers for block runs and fits
# ------------------------------------------------------------------
import functools
import math
import subprocess

import numpy as np
import pytest

from calla import blocks
from calla.model import ModelError

approx = functools.partial(pytest.approx, rel=1e-6, abs=0)


# ---------------------------------------------------------------- fits
def test_white_and_flicker_fit_finds_its_density():
    frequency = np.logspace(-0.3, 4.6, 197)
    power = 4e-26 * (1 + (300 / frequency) ** 0.85)
    white, corner, slope = blocks.fit_white_corner(frequency, power)
    assert (white, corner, slope) == approx((2e-13, 300, 0.85), rel=1e-3)


def test_white_fit_has_no_flicker():
    frequency = np.logspace(-0.3, 4.6, 197)
    assert blocks.fit_white_corner(frequency, np.full_like(frequency, 9e-26)) == approx((3e-13, 0.0, 1.0))


def test_opamp_fit_finds_its_capacitance():
    frequency = np.logspace(-0.3, 4.6, 197)
    voltage = 4e-16 * (1 + (2e4 / frequency) ** 0.85)
    power = voltage * ((1 / 2e5) ** 2 + (2 * math.pi * frequency * 40e-12) ** 2)
    white, corner, slope, capacitance = blocks.fit_opamp(frequency, power, 2e5)
    assert (white, corner, slope, capacitance) == approx((20e-9, 2e4, 0.85, 40e-12), rel=1e-2)


def test_transimpedance_fit_of_a_single_pole():
    frequency = np.logspace(0, 7, 141)
    value = -2e5 / (1 + 1j * frequency / 8e4)
    assert blocks.fit_transimpedance(frequency, value) == approx((2e5, 8e4), rel=2e-3)


def test_transimpedance_that_never_falls_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(ModelError):
        blocks.fit_transimpedance(frequency, np.full(31, 2e5))


def test_density_with_no_white_floor_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(ModelError):
        blocks.fit_white_corner(frequency, np.zeros_like(frequency))


def test_array_runs_split_into_units_and_reference():
    unit, reference = np.array([4e-26, 9e-26]), np.array([1e-26, 2e-26])
    found = blocks.split_array(unit + reference, 7 * unit + 49 * reference)
    assert found[0] == approx(unit, rel=1e-9)
    assert found[1] == approx(reference, rel=1e-9)


# ---------------------------------------------------------------- printed figures
def test_printed_takes_the_last_value():
    text = "unit0_a = 9.9e-07\nhalf_a = 5.1e-07\nhalf_a    =  5.02e-07\ntia_offset_v = -1.5e-03\n"
    assert blocks.printed(text, "half_a") == 5.02e-07
    assert blocks.printed(text, "tia_offset_v") == -1.5e-03


@pytest.mark.parametrize("text", ["unit0_a = 9.9e-07\n", "half_a = garbled\n", "half_a = nan\n", "xhalf_a = 5e-7\n"])
def test_missing_or_garbled_half_unit_current_fails(text):
    with pytest.raises(ModelError):
        blocks.printed(text, "half_a")


def test_comparator_offset_is_three_sigma_of_three_millivolts():
    assert blocks.COMPARATOR_OFFSET == approx(9e-3)


# ---------------------------------------------------------------- deck assembly
def test_deck_takes_cells_from_the_netlist(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "block.spice").write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    (tmp_path / "spice" / "top.spice").write_text(".include block.spice\n.subckt top a\nx1 a 0 block\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.param vdd=1.8\n.include spice/top.spice\nx0 n top\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt block a b\nr1 a b 2k\n.ends block\n")
    text = blocks.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {"vdd": 1.71})
    lines = text.splitlines()
    assert lines[:3] == ["title", '.include "header.spice"', f'.include "{tmp_path / "cells.spice"}"']
    assert "r1 a b 1k" not in text and ".subckt top a" in text
    assert lines.index(".param vdd=1.71") > lines.index(".param vdd=1.8")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_keeps_the_cells_the_netlist_lacks(tmp_path):
    (tmp_path / "cells.spice").write_text("* extracted\n.subckt a p q\nr0 p q 2k\n.ends a\n")
    (tmp_path / "both.spice").write_text(".subckt b p q\nrb p q 3k\n.ends b\n\n"
                                         ".SUBCKT A p q\nxb p q b\n.ENDS A\n")
    (tmp_path / "deck.sp").write_text("title\n.include both.spice\nx1 1 0 a\n.end\n")
    text = blocks.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {})
    whole = (tmp_path / "cells.spice").read_text() + text
    assert [line.split()[1].lower() for line in whole.splitlines() if line.lower().startswith(".subckt")] == ["a", "b"]
    assert "r0 p q 2k" in whole and "xb p q b" not in whole
    assert "rb p q 3k" in text and text.count(".ends b") == 1
    assert ".ENDS A" not in text and "x1 1 0 a" in text


def test_dropped_cell_takes_its_nested_cells_with_it():
    text = ".subckt a p\n.subckt inner q\nr1 q 0 1k\n.ends inner\nx1 p inner\n.ends a\n.subckt c p\n.ends c\nv1 1 0 1\n"
    assert blocks.without_cells(text, {"a"}) == [".subckt c p", ".ends c", "v1 1 0 1"]
    assert blocks.without_cells(text, set()) == text.splitlines()


def test_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include absent.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(ModelError):
        blocks.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {})


# ---------------------------------------------------------------- run logs
@pytest.mark.parametrize("line", ["Warning: redefinition of .subckt cancel_array, ignored",
                                  "WARNING: REDEFINITION OF .SUBCKT HALF_UNIT, IGNORED",
                                  "Error: unknown subckt: half_unit", "doAnalyses: TRAN:  Timestep too small"])
def test_run_log_with_a_fault_fails(line):
    with pytest.raises(ModelError, match="model_array.sp failed"):
        blocks.check_log(f"Circuit: calla-sink model array bench\n{line}\nunit0_a = 9.9e-07\n", "model_array.sp")


def test_clean_run_log_passes_and_a_bad_exit_fails():
    text = "Circuit: calla-sink model array bench\nNote: no compatibility mode selected!\nunit0_a = 9.9e-07\n"
    blocks.check_log(text, "model_array.sp")
    with pytest.raises(ModelError, match="exit code 1"):
        blocks.check_log(text, "model_array.sp", 1)


# ---------------------------------------------------------------- a cell defined twice
DUPLICATE = "\n".join(["duplicate cell", ".include cells.spice", ".include own.spice", "v1 1 0 1", "x1 1 0 dup",
                       ".control", "op", "print -i(v1)", ".endc", ".end", ""])


def run_ngspice(folder, text):
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr, done.returncode


@pytest.fixture
def duplicate(tmp_path):
    # the netlist's cell draws 0.5 mA from 1 V, the deck's own 1 mA
    (tmp_path / "cells.spice").write_text(".subckt dup a b\nr1 a b 2k\n.ends dup\n")
    (tmp_path / "own.spice").write_text(".subckt dup a b\nr1 a b 1k\n.ends dup\n")
    (tmp_path / "header.spice").write_text("* no kit\n")
    (tmp_path / "deck.sp").write_text(DUPLICATE.replace(".include cells.spice\n", ""))
    return tmp_path


def test_cell_defined_twice_fails_the_run(duplicate):
    log, returncode = run_ngspice(duplicate, DUPLICATE)
    assert "redefinition of .subckt dup" in log
    with pytest.raises(ModelError, match="redefinition"):
        blocks.check_log(log, "deck.sp", returncode)


def test_assembled_deck_runs_the_netlist_cell_alone(duplicate):
    text = blocks.assemble(duplicate / "deck.sp", duplicate / "header.spice", duplicate / "cells.spice", {})
    log, returncode = run_ngspice(duplicate, text)
    blocks.check_log(log, "deck.sp", returncode)
    assert blocks.printed(log, r"-i\(v1\)") == pytest.approx(0.5e-3, rel=1e-6)


# ---------------------------------------------------------------- standard cells from the kit
LIBRARY = """* sky130_fd_sc_hd__buf_1
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_12 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


@pytest.fixture
def kit(tmp_path):
    library = tmp_path / "kit" / blocks.STANDARD_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(LIBRARY)
    (tmp_path / "header.spice").write_text(f"* tt\n.include {tmp_path}/kit/libs.tech/combined/models_fet.spice\n")
    (tmp_path / "cells.spice").write_text(".subckt a p q\nr0 p q 2k\n.ends a\n")
    return tmp_path


def buffered_deck(folder, cell="sky130_fd_sc_hd__buf_1"):
    (folder / "deck.sp").write_text(f"title\n* a comment naming sky130_fd_sc_hd__buf_2\nx1 in 0 0 v v out {cell}\n.end\n")
    return folder / "deck.sp"


def test_standard_cell_comes_from_the_header_kit(kit):
    text = blocks.assemble(buffered_deck(kit), kit / "header.spice", kit / "cells.spice", {})
    assert text.count(".subckt sky130_fd_sc_hd__buf_1 ") == 1
    assert "buf_12 " not in text and ".subckt sky130_fd_sc_hd__buf_2" not in text
    lines = text.splitlines()
    assert lines.index(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X") < lines.index(
        "x1 in 0 0 v v out sky130_fd_sc_hd__buf_1")
    assert lines[lines.index(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X") + 2] == ".ends"


def test_standard_cell_in_the_netlist_is_not_added(kit):
    (kit / "cells.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    text = blocks.assemble(buffered_deck(kit), kit / "header.spice", kit / "cells.spice", {})
    assert ".subckt sky130_fd_sc_hd__buf_1" not in text


def test_standard_cell_missing_from_the_kit_fails(kit):
    with pytest.raises(ModelError, match="no cell sky130_fd_sc_hd__inv_1"):
        blocks.assemble(buffered_deck(kit, "sky130_fd_sc_hd__inv_1"), kit / "header.spice", kit / "cells.spice", {})


def test_header_of_another_kit_fails(kit):
    (kit / "header.spice").write_text("* tt\n.include /nokit/libs.tech/combined/models_fet.spice\n")
    with pytest.raises(ModelError, match="no standard-cell library"):
        blocks.assemble(buffered_deck(kit), kit / "header.spice", kit / "cells.spice", {})


def test_header_with_no_kit_fails(kit):
    (kit / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(ModelError, match="libs.tech"):
        blocks.assemble(buffered_deck(kit), kit / "header.spice", kit / "cells.spice", {})
