# ------------------------------------------------------------------
# test_feedback_gradient.py  known answers for the Rf/Rinj ratio error
# ------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from calla import feedback_gradient
from calla.feedback_gradient import Cell, Gradient

LAYOUT = Path(__file__).parent.parent / "layout" / "tia_feedback.py"

# ---------------------------------------------------------------- hand-worked placement
# One Rf and five Rinj units, so the nominal ratio is still 0.2. At a pitch
# of 2 x 10 um, Rf sits at (2, 0) um and the Rinj units sum to (22, 30) um.
SMALL_ENTRIES = [
    ("dummy0", 0, 0), ("rf1",   0, 1), ("rinj1", 0, 2), ("rinj2", 0, 3),
    ("dummy1", 1, 0), ("rinj3", 1, 1), ("rinj4", 1, 2), ("rinj5", 1, 3),
]
SMALL = feedback_gradient.read_placement(SMALL_ENTRIES)
SMALL_PITCH = (2.0, 10.0)

DRAWN, DRAWN_PITCH = feedback_gradient.load_layout(LAYOUT)


def test_gradient_at_a_cell_in_um():
    shift = Gradient(0.5, 0.1).at(Cell("rinj5", 1, 3), SMALL_PITCH)
    assert shift == pytest.approx(0.5 * 6.0 + 0.1 * 10.0, abs=1e-12)


def test_centroids_in_um():
    points = feedback_gradient.centroids(SMALL, SMALL_PITCH)
    assert points["rf"] == pytest.approx((2.0, 0.0), abs=1e-12)
    assert points["rinj"] == pytest.approx((4.4, 6.0), abs=1e-12)


def test_centroid_offset_is_rf_minus_rinj_in_pitches():
    assert feedback_gradient.centroid_offset(SMALL) == pytest.approx((-1.2, -0.6), abs=1e-12)


@pytest.mark.parametrize("gx, gy, rf, rinj", [
    # Rf 1 + 0.5 * 2 / 100, Rinj 5 + (0.5 * 22 + 0.1 * 30) / 100
    (0.5, 0.1, 1.01, 5.14),
    # Rf 1 + 0.1 * 2 / 100, Rinj 5 + (0.1 * 22 + 0.5 * 30) / 100
    (0.1, 0.5, 1.002, 5.172),
    (-0.5, -0.1, 0.99, 4.86),
    (0.5, 0.0, 1.01, 5.11),
    (0.0, 0.5, 1.0, 5.15),
])
def test_ratio_of_the_small_placement(gx, gy, rf, rinj):
    assert feedback_gradient.resistance(SMALL, "rf", Gradient(gx, gy), SMALL_PITCH) == pytest.approx(rf, rel=1e-12)
    assert feedback_gradient.resistance(SMALL, "rinj", Gradient(gx, gy), SMALL_PITCH) == pytest.approx(rinj, rel=1e-12)
    assert feedback_gradient.ratio(SMALL, Gradient(gx, gy), SMALL_PITCH) == pytest.approx(rf / rinj, rel=1e-12)


@pytest.mark.parametrize("gx, gy, expected", [
    (0.5, 0.1, -1.7509727626),
    (0.1, 0.5, -3.1322505800),
    (-0.5, -0.1, 1.8518518519),
    (0.5, 0.0, -1.1741682975),
    (0.0, 0.5, -2.9126213592),
])
def test_ratio_error_of_the_small_placement(gx, gy, expected):
    # the first row is -1.8 % to first order, so the exact form is told apart
    error = feedback_gradient.ratio_error(SMALL, Gradient(gx, gy), SMALL_PITCH)
    assert error == pytest.approx(expected, abs=1e-9)


def test_no_gradient_gives_no_error():
    for cells, pitch in ((SMALL, SMALL_PITCH), (DRAWN, DRAWN_PITCH),
                         (feedback_gradient.plain_order(DRAWN), DRAWN_PITCH)):
        assert feedback_gradient.ratio_error(cells, Gradient(), pitch) == 0.0


# ---------------------------------------------------------------- drawn row against plain order
@pytest.mark.parametrize("slope", [0.01, -0.01, 0.5, -3.7, 20.0])
def test_drawn_row_cancels_an_x_gradient(slope):
    assert feedback_gradient.ratio_error(DRAWN, Gradient(slope, 0.0), DRAWN_PITCH) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("slope", [0.01, -0.01, 0.5, -3.7, 20.0])
def test_drawn_row_cancels_a_y_gradient(slope):
    assert feedback_gradient.ratio_error(DRAWN, Gradient(0.0, slope), DRAWN_PITCH) == pytest.approx(0.0, abs=1e-12)


def test_drawn_centroids():
    points = feedback_gradient.centroids(DRAWN, DRAWN_PITCH)
    assert points["rf"] == pytest.approx((12.5 * 1.17, 0.0), abs=1e-12)
    assert points["rinj"] == pytest.approx((12.5 * 1.17, 0.0), abs=1e-12)
    assert feedback_gradient.centroid_offset(DRAWN) == (0.0, 0.0)


def test_plain_order_of_the_drawn_cells():
    plain = feedback_gradient.plain_order(DRAWN)
    names = [cell.name for cell in sorted(plain, key=lambda cell: cell.column)]
    assert names == (["dummy0"] + [f"rf{index}" for index in range(1, 5)]
                     + [f"rinj{index}" for index in range(1, 21)] + ["dummy1"])
    assert {cell.row for cell in plain} == {0}
    assert [cell.column for cell in sorted(plain, key=lambda cell: cell.column)] == list(range(26))
    assert feedback_gradient.centroid_offset(plain) == (-12.0, 0.0)


def test_plain_order_under_an_x_gradient():
    # Rf centres on column 2.5 and Rinj on 14.5, and Rf lies on the low side
    # of a rising gradient, so the ratio falls
    per_column = 0.01 * 1.17 / 100
    expected = 100 * ((1 + 2.5 * per_column) / (1 + 14.5 * per_column) - 1)
    error = feedback_gradient.ratio_error(feedback_gradient.plain_order(DRAWN), Gradient(0.01, 0.0), DRAWN_PITCH)
    assert error == pytest.approx(expected, rel=1e-12)
    assert error == pytest.approx(-0.1401622, abs=1e-7)


def test_plain_order_sign_follows_the_gradient():
    plain = feedback_gradient.plain_order(DRAWN)
    rising = feedback_gradient.ratio_error(plain, Gradient(0.01, 0.0), DRAWN_PITCH)
    falling = feedback_gradient.ratio_error(plain, Gradient(-0.01, 0.0), DRAWN_PITCH)
    assert rising < 0 < falling
    assert falling == pytest.approx(0.1406386, abs=1e-7)


def test_plain_order_of_the_small_placement():
    plain = feedback_gradient.plain_order(SMALL)
    names = [cell.name for cell in sorted(plain, key=lambda cell: cell.column)]
    assert names == ["dummy0", "rf1", "rinj1", "rinj2", "rinj3", "rinj4", "rinj5", "dummy1"]
    assert feedback_gradient.centroid_offset(plain) == pytest.approx((-3.0, 0.0), abs=1e-12)


# ---------------------------------------------------------------- garbled input
@pytest.mark.parametrize("entries", [
    [],
    "rf1 0 0",
    None,
    [("rf1", 0)],
    [("rf1", 0, 0, 1)],
    [("rf1", 0, 0), ("rinj1", 0, 1), ("rf1", 0, 2)],
    [("rf1", 0, 0), ("rinj1", 0, 0)],
    [("rf1", 0, 0), ("rinj1", 0, 1), ("rf5", 0, 2)],
    [("rf0", 0, 0), ("rinj1", 0, 1)],
    [("rf1", 0, 0), ("rinj21", 0, 1)],
    [("rf1", 0, 0), ("rinj1", 0, 1), ("dummy2", 0, 2)],
    [("rf01", 0, 0), ("rinj1", 0, 1)],
    [("rf1", 0, 0), ("resistor", 0, 1)],
    [("rf1", 0, -1), ("rinj1", 0, 1)],
    [("rf1", 0, 1.0), ("rinj1", 0, 2)],
    [("rf1", True, 1), ("rinj1", 0, 2)],
    [("rf1", 0, 0), ("dummy0", 0, 1)],
    [("rinj1", 0, 0), ("dummy0", 0, 1)],
])
def test_garbled_placements_fail(entries):
    with pytest.raises(feedback_gradient.PlacementError):
        feedback_gradient.read_placement(entries)


@pytest.mark.parametrize("pitch", [None, (1.17,), (1.17, 110.61, 1.0), (1.17, 0.0), (-1.17, 110.61),
                                   (1.17, math.nan), (1.17, math.inf), ("1.17", 110.61), (True, 1.0)])
def test_garbled_pitches_fail(pitch):
    with pytest.raises(feedback_gradient.PlacementError):
        feedback_gradient.read_pitch(pitch)


def write_script(folder, placement=SMALL_ENTRIES, pitch=SMALL_PITCH):
    script = folder / "layout.py"
    lines = []
    if placement is not None:
        lines.append(f"PLACEMENT = {placement!r}")
    if pitch is not None:
        lines.append(f"PITCH = {pitch!r}")
    script.write_text("\n".join(lines) + "\n")
    return script


def test_load_layout_from_a_script(tmp_path):
    cells, pitch = feedback_gradient.load_layout(write_script(tmp_path))
    assert cells == SMALL
    assert pitch == SMALL_PITCH


@pytest.mark.parametrize("placement, pitch", [
    (None, SMALL_PITCH),
    (SMALL_ENTRIES, None),
    (SMALL_ENTRIES[:-1] + [("rinj5", 1)], SMALL_PITCH),
    (SMALL_ENTRIES[:-1] + [("rinj3", 1, 3)], SMALL_PITCH),
    (SMALL_ENTRIES, (2.0,)),
])
def test_load_layout_fails_on_a_bad_script(tmp_path, placement, pitch):
    with pytest.raises(feedback_gradient.PlacementError):
        feedback_gradient.load_layout(write_script(tmp_path, placement, pitch))


def test_load_layout_fails_on_a_missing_file(tmp_path):
    with pytest.raises(feedback_gradient.PlacementError):
        feedback_gradient.load_layout(tmp_path / "missing.py")


# ---------------------------------------------------------------- command line
def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_prints_both_orders(tmp_path, capsys):
    assert feedback_gradient.main([str(write_script(tmp_path)), "--rs", "0.5", "0.1"]) == 0
    printed = printed_figures(capsys)
    keys = ["centroid_rf_x_um", "centroid_rf_y_um", "centroid_rinj_x_um", "centroid_rinj_y_um",
            "offset_x_pitch", "offset_y_pitch", "ratio_error_pct"]
    assert set(printed) == ({"rs_gradient_x_pct_per_um", "rs_gradient_y_pct_per_um", "pitch_x_um", "pitch_y_um"}
                            | set(keys) | {f"plain_{key}" for key in keys})
    assert float(printed["rs_gradient_x_pct_per_um"]) == 0.5
    assert float(printed["rs_gradient_y_pct_per_um"]) == 0.1
    assert float(printed["centroid_rinj_x_um"]) == pytest.approx(4.4, abs=1e-3)
    assert float(printed["centroid_rinj_y_um"]) == pytest.approx(6.0, abs=1e-3)
    assert float(printed["offset_x_pitch"]) == pytest.approx(-1.2, abs=1e-4)
    assert float(printed["offset_y_pitch"]) == pytest.approx(-0.6, abs=1e-4)
    assert float(printed["ratio_error_pct"]) == pytest.approx(-1.75097, abs=1e-5)

    # plain order: Rf at column 1 and Rinj at columns 2 to 6, all in row 0,
    # so Rf 1 + 0.5 * 2 / 100 and Rinj 5 + 0.5 * 40 / 100
    assert float(printed["plain_centroid_rinj_x_um"]) == pytest.approx(8.0, abs=1e-3)
    assert float(printed["plain_centroid_rinj_y_um"]) == 0.0
    assert float(printed["plain_offset_x_pitch"]) == pytest.approx(-3.0, abs=1e-4)
    assert float(printed["plain_ratio_error_pct"]) == pytest.approx(100 * (5.05 / 5.2 - 1), abs=1e-5)


def test_main_on_the_drawn_row(capsys):
    assert feedback_gradient.main([str(LAYOUT), "--rs", "0.01", "0.01"]) == 0
    printed = printed_figures(capsys)
    assert printed["ratio_error_pct"] == "0.00000"
    assert printed["offset_x_pitch"] == "0.0000"
    assert printed["centroid_rf_x_um"] == "14.625"
    assert printed["plain_offset_x_pitch"] == "-12.0000"
    assert printed["plain_ratio_error_pct"] == "-0.14016"


@pytest.mark.parametrize("placement, pitch", [
    (None, SMALL_PITCH),
    (SMALL_ENTRIES, None),
    (SMALL_ENTRIES[:-1] + [("rinj25", 1, 3)], SMALL_PITCH),
])
def test_main_fails_on_a_bad_script(tmp_path, capsys, placement, pitch):
    assert feedback_gradient.main([str(write_script(tmp_path, placement, pitch)), "--rs", "0.01", "0"]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert feedback_gradient.main([str(tmp_path / "missing.py"), "--rs", "0.01", "0"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_fails_on_a_gradient_that_is_not_finite(tmp_path, capsys):
    assert feedback_gradient.main([str(write_script(tmp_path)), "--rs", "nan", "0"]) == 1
    assert capsys.readouterr().err.startswith("error: ")
