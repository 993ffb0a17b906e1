# ------------------------------------------------------------------
# test_spec_table.py  characteristics table from signoff values
# ------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spec_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def lines(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows, drawn = spec_table.load(CASES / "spec_rows.toml")
    values = spec_table.read_values(CASES / "spec_values.csv")
    return {line[0]: line for line in spec_table.table(rows, values, drawn)}


def test_included_rows_come_first(monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [row["name"] for row in spec_table.rows_of(CASES / "spec_rows.toml")]
    assert names == ["noise", "margin", "window", "agreement", "unbuilt"]


def test_minimum_and_maximum_over_every_corner(lines):
    assert lines["noise"][1:4] == ("110", "130", "150")
    assert lines["window"][1] == "-40" and lines["window"][3] == "60"


def test_typical_is_the_tt_value_nearest_a_lone_min(lines):
    assert lines["margin"][2] == "72"


def test_typical_leaves_out_mismatch_samples(lines):
    assert lines["window"][2] == "-3"


def test_typical_of_a_mismatch_only_row_is_the_tt_median():
    entries = [("tt sample 1", 3.0, "x"), ("tt sample 2", 1.0, "x"), ("tt sample 3", 2.0, "x"),
               ("ss_cold sample 1", 9.0, "x")]
    assert spec_table.typical({"max": 10}, entries) == 2.0
    assert spec_table.typical({"max": 10}, [("ss_cold sample 1", 9.0, "x")]) is None


def test_typical_nearest_either_side_of_a_window():
    row = {"min": -100, "max": 100}
    assert spec_table.typical(row, [("tt a=1", -90.0, "layout"), ("tt a=2", 50.0, "layout")]) == -90.0
    assert spec_table.typical(row, [("tt a=1", 50.0, "layout"), ("tt a=2", -90.0, "layout")]) == -90.0
    assert spec_table.typical({"max": 1}, [("tt a=1", 0.2, "x"), ("tt a=2", 0.7, "x")]) == 0.7
    assert spec_table.typical({"max": 1}, [("tt a=1", 0.7, "x"), ("tt a=2", 0.2, "x")]) == 0.7


def test_source_names_drawn_cells(lines):
    assert lines["noise"][6] == "transistors, cancel_array extracted"
    assert lines["window"][6] == "transistors, cancel_array extracted"
    assert lines["agreement"][6].startswith("model")


def test_source_without_drawn_cells_is_schematic(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = spec_table.rows_of(CASES / "spec_rows.toml")
    values = spec_table.read_values(CASES / "spec_values.csv")
    lines = {line[0]: line for line in spec_table.table(rows, values)}
    assert lines["noise"][6] == "transistors, schematic"


def test_source_names_only_the_blocks_of_a_partial_bench():
    entries = [("tt", 1.0, "schematic")]
    drawn = ["cancel_array", "tia_feedback"]
    assert spec_table.source_text({"figure": "ratio.error_pct"}, entries, drawn) == \
        "transistors, cancel_array extracted"
    assert spec_table.source_text({"figure": "leak.in_pa"}, entries, drawn) == \
        "transistors, tia_feedback extracted"
    assert spec_table.source_text({"figure": "search_cmp.offset_mv"}, entries, drawn) == \
        "transistors, schematic"
    assert spec_table.source_text({"figure": "main.gain_kohm"}, entries, drawn) == \
        "transistors, cancel_array and tia_feedback extracted"
    drawn = ["cancel_array", "tia_feedback", "tia_opamp", "bias_mirror"]
    assert spec_table.source_text({"figure": "main.gain_kohm"}, entries, drawn) == \
        "transistors, cancel_array, tia_feedback, tia_opamp and bias_mirror extracted"
    assert spec_table.source_text({"figure": "leak.in_pa"}, entries, drawn) == \
        "transistors, tia_feedback extracted"


def test_unknown_netlist_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = spec_table.rows_of(CASES / "spec_rows.toml")
    with pytest.raises(spec_table.TableError):
        spec_table.table(rows, {"noise": [("tt", 1.0, "nokit")]})


def test_row_without_values_says_so(lines):
    assert lines["unbuilt"][6] == "not measured"
    assert lines["unbuilt"][1:4] == ("", "", "")


def test_limits_in_words(lines):
    assert lines["noise"][4] == "at most 250"
    assert lines["margin"][4] == "at least 55"
    assert lines["window"][4] == "-100 to 100"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    shutil.copy(CASES / "spec_values.csv", garbled)
    garbled.write_text(garbled.read_text().replace("130,pA", "1.3e,pA"))
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(garbled)


def test_wrong_columns_fail(tmp_path):
    wrong = tmp_path / "values.csv"
    wrong.write_text("name,value\nnoise,1\n")
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(wrong)


def test_main_writes_a_generated_table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    target = tmp_path / "table.rst"
    assert spec_table.main([str(CASES / "spec_values.csv"), str(CASES / "spec_rows.toml"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith(".. Generated by tools/spec_table.py")
    assert "   * - noise" in text
    assert spec_table.main([str(tmp_path / "none.csv"), str(CASES / "spec_rows.toml"), str(target)]) == 1
