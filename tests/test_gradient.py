# ------------------------------------------------------------------
# test_gradient.py  known answers for the gradient ratio error
# ------------------------------------------------------------------
import pytest

from calla import gradient
from calla.gradient import Gradient, Sensitivity

SENSITIVITY = Sensitivity(vt_pct_per_mv=-0.2, rss_pct_per_pct=-0.9)

# ---------------------------------------------------------------- hand-worked placement
# ref (1, 0), bit0 (1, 1), bit1 (3, 1.5) in pitches
SMALL = gradient.read_placement([
    ("ref0",   0, 0),
    ("ref1",   0, 2),
    ("unit0",  1, 1),
    ("unit1",  1, 3),
    ("unit2",  2, 3),
    ("dummy0", 2, 0),
])

# same table as a one-row common centroid of the full array
CENTROID = gradient.read_placement([
    ("dummy0", 0, 0), ("ref0", 0, 1), ("unit3", 0, 2), ("ref1", 0, 3), ("unit1", 0, 4),
    ("ref2", 0, 5), ("unit4", 0, 6), ("ref3", 0, 7), ("unit0", 0, 8), ("dummy1", 0, 9),
    ("unit5", 0, 10), ("ref4", 0, 11), ("unit2", 0, 12), ("ref5", 0, 13), ("unit6", 0, 14),
    ("ref6", 0, 15), ("dummy2", 0, 16),
])


def test_centroids_in_pitch_units():
    points = gradient.centroids(SMALL, pitch=(5.0, 8.0))
    assert points == {"ref": (5.0, 0.0), "bit1": (15.0, 12.0), "bit0": (5.0, 8.0)}


def test_centroid_offsets_from_the_reference():
    assert gradient.centroid_offsets(SMALL) == {"bit1": (2.0, 1.5), "bit0": (0.0, 1.0)}


def test_cell_shifts_follow_row_and_column():
    shift = gradient.shifts(SMALL, Gradient(0.1, 0.3), Gradient(0.2, -0.5))
    assert shift["unit2"] == pytest.approx((0.1 * 3 + 0.3 * 2, 0.2 * 3 - 0.5 * 2), abs=1e-12)
    assert shift["ref0"] == (0.0, 0.0)


def test_group_errors_of_the_small_placement():
    errors = gradient.group_errors(SMALL, Gradient(0.1, 0.3), Gradient(0.2, -0.5), SENSITIVITY)
    # bit0: -0.2 * 0.3 - 0.9 * -0.5
    assert errors["bit0"] == pytest.approx(0.39, abs=1e-12)
    # bit1: -0.2 * (0.2 + 0.45) - 0.9 * (0.4 - 0.75)
    assert errors["bit1"] == pytest.approx(0.185, abs=1e-12)
    assert "bit2" not in errors


def test_unit_error_is_against_the_reference_mean():
    errors = gradient.unit_errors(SMALL, Gradient(1.0, 0.0), Gradient(), SENSITIVITY)
    assert errors == pytest.approx({"unit0": 0.0, "unit1": -0.4, "unit2": -0.4}, abs=1e-12)


def test_no_gradient_gives_no_error():
    errors = gradient.group_errors(CENTROID, Gradient(), Gradient(), SENSITIVITY)
    assert errors == {"bit2": 0.0, "bit1": 0.0, "bit0": 0.0}


def test_gradients_across_a_single_row_do_nothing():
    errors = gradient.group_errors(CENTROID, Gradient(0.0, 5.0), Gradient(0.0, 5.0), SENSITIVITY)
    assert errors == {"bit2": 0.0, "bit1": 0.0, "bit0": 0.0}


# ---------------------------------------------------------------- centroid against plain order
def test_centroid_leaves_a_seventh_of_a_pitch():
    errors = gradient.group_errors(CENTROID, Gradient(0.1, 0.0), Gradient(0.1, 0.0), SENSITIVITY)
    expected = (-0.2 * 0.1 - 0.9 * 0.1) / 7
    assert errors == pytest.approx({"bit2": expected, "bit1": expected, "bit0": expected}, rel=1e-12)


def test_plain_order_of_the_same_cells():
    plain = gradient.plain_order(CENTROID)
    names = [cell.name for cell in sorted(plain, key=lambda cell: cell.column)]
    assert names[:2] == ["dummy0", "ref0"]
    assert names[-3:] == ["unit6", "dummy1", "dummy2"]
    assert gradient.centroid_offsets(plain) == {"bit2": (8.5, 0.0), "bit1": (5.5, 0.0), "bit0": (4.0, 0.0)}


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_sign_of_a_vt_gradient_in_both_orders(slope):
    vt_only = Sensitivity(vt_pct_per_mv=-0.2, rss_pct_per_pct=0.0)
    centroid = gradient.group_errors(CENTROID, Gradient(slope, 0.0), Gradient(), vt_only)
    plain = gradient.group_errors(gradient.plain_order(CENTROID), Gradient(slope, 0.0), Gradient(), vt_only)
    # units right of the reference see a higher VT for a rising gradient, so less current
    assert centroid["bit0"] == pytest.approx(-0.2 * slope / 7, rel=1e-12)
    assert plain == pytest.approx({"bit2": -0.2 * slope * 8.5, "bit1": -0.2 * slope * 5.5,
                                   "bit0": -0.2 * slope * 4.0}, rel=1e-12)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_sign_of_an_rss_gradient_in_both_orders(slope):
    rss_only = Sensitivity(vt_pct_per_mv=0.0, rss_pct_per_pct=-0.9)
    centroid = gradient.group_errors(CENTROID, Gradient(), Gradient(slope, 0.0), rss_only)
    plain = gradient.group_errors(gradient.plain_order(CENTROID), Gradient(), Gradient(slope, 0.0), rss_only)
    assert centroid["bit2"] == pytest.approx(-0.9 * slope / 7, rel=1e-12)
    assert plain["bit2"] == pytest.approx(-0.9 * slope * 8.5, rel=1e-12)


@pytest.mark.parametrize("errors, expected", [
    ({"bit2": 0.3, "bit1": 0.1, "bit0": -0.2}, 0.3),
    ({"bit2": 0.1, "bit1": 0.2, "bit0": -0.3}, 0.3),
    ({"bit2": -0.5, "bit1": 0.4, "bit0": 0.1}, 0.5),
])
def test_worst_is_the_largest_magnitude(errors, expected):
    assert gradient.worst(errors) == expected


# ---------------------------------------------------------------- placement checks
def test_checks_on_the_centroid_table():
    assert gradient.group_counts(CENTROID) == {"ref": 7, "bit2": 4, "bit1": 2, "bit0": 1}
    assert gradient.centroid_spread(CENTROID) == pytest.approx((1 / 7, 0.0), abs=1e-12)
    assert gradient.unflanked(CENTROID) == []
    assert gradient.active_row_ends(CENTROID) == []


def test_unflanked_finds_row_ends_and_gaps():
    cells = gradient.read_placement([("ref0", 0, 0), ("unit0", 0, 1), ("dummy0", 0, 2),
                                     ("dummy1", 1, 0), ("ref1", 1, 1), ("dummy2", 1, 3)])
    assert sorted(gradient.unflanked(cells)) == ["ref0", "ref1"]
    assert gradient.active_row_ends(cells) == ["ref0"]


@pytest.mark.parametrize("entries", [
    [],
    "ref0 0 0",
    None,
    [("ref0", 0)],
    [("ref0", 0, 0, 1)],
    [("ref0", 0, 0), ("ref0", 0, 1)],
    [("ref0", 0, 0), ("unit0", 0, 0)],
    [("ref0", 0, 0), ("unit7", 0, 1)],
    [("ref0", 0, 0), ("resistor", 0, 1)],
    [("ref0", 0, -1)],
    [("ref0", 0, 1.0)],
    [("ref0", True, 1)],
    [("unit0", 0, 0), ("dummy0", 0, 1)],
])
def test_garbled_placements_fail(entries):
    with pytest.raises(gradient.PlacementError):
        gradient.read_placement(entries)


def test_load_placement_from_a_script(tmp_path):
    script = tmp_path / "layout.py"
    script.write_text('PLACEMENT = [("dummy0", 0, 0), ("ref0", 0, 1), ("unit0", 0, 2), ("dummy1", 0, 3)]\n')
    cells = gradient.load_placement(script)
    assert [cell.name for cell in cells] == ["dummy0", "ref0", "unit0", "dummy1"]


def test_load_placement_fails_without_a_table(tmp_path):
    script = tmp_path / "layout.py"
    script.write_text("CELLS = []\n")
    with pytest.raises(gradient.PlacementError):
        gradient.load_placement(script)
    with pytest.raises(gradient.PlacementError):
        gradient.load_placement(tmp_path / "missing.py")


# ---------------------------------------------------------------- bench log
LOG = """\
Using SPARSE 1.3 as Direct Linear Solver
vt_sensitivity_pct_per_mv = -0.188708
rss_sensitivity_pct_per_pct = -0.910386
rss_step_pct = 0.98947
probe_offset_pct = -5.55956E-09
Note: Simulation executed from .control section
"""


def test_read_sensitivity(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    sensitivity = gradient.read_sensitivity(tmp_path / "run.log")
    assert sensitivity == Sensitivity(-0.188708, -0.910386)


@pytest.mark.parametrize("old, new", [
    ("vt_sensitivity_pct_per_mv = -0.188708\n", ""),
    ("-0.910386", "nan"),
    ("-0.910386", "garbled"),
    ("-5.55956E-09", "0.5"),
    ("probe_offset_pct", "other_offset_pct"),
])
def test_bad_logs_fail(tmp_path, old, new):
    (tmp_path / "run.log").write_text(LOG.replace(old, new))
    with pytest.raises(gradient.SensitivityError):
        gradient.read_sensitivity(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(gradient.SensitivityError):
        gradient.read_sensitivity(tmp_path / "run.log")


# ---------------------------------------------------------------- command line
def test_main_prints_both_orders(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    script = tmp_path / "layout.py"
    script.write_text("PLACEMENT = " + repr([(cell.name, cell.row, cell.column) for cell in CENTROID]) + "\n")
    assert gradient.main([str(tmp_path), str(script), "--vt", "0.1", "0", "--rss", "0.1", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    per_pitch = -0.188708 * 0.1 - 0.910386 * 0.1
    assert float(printed["offset_bit0_x_pitch"]) == pytest.approx(1 / 7, abs=1e-4)
    assert float(printed["group_error_bit2_pct"]) == pytest.approx(per_pitch / 7, abs=1e-5)
    assert float(printed["worst_group_error_pct"]) == pytest.approx(-per_pitch / 7, abs=1e-5)
    assert float(printed["plain_group_error_bit0_pct"]) == pytest.approx(per_pitch * 4, abs=1e-5)
    assert float(printed["plain_worst_group_error_pct"]) == pytest.approx(-per_pitch * 8.5, abs=1e-5)


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    script = tmp_path / "layout.py"
    script.write_text('PLACEMENT = [("ref0", 0, 0)]\n')
    assert gradient.main([str(tmp_path), str(script), "--vt", "0.1", "0", "--rss", "0.1", "0"]) == 1
    assert "error:" in capsys.readouterr().err
