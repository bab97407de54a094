from pathlib import Path

import pytest

from model import datasheet

CASES = Path(__file__).parent / "cases"


def test_values_by_row_and_corner():
    rows = datasheet.read_values(CASES / "values_small.csv")
    assert [corner for corner, _, _, _ in rows["threshold_fall"]] == ["typical", "typical", "slow_cold"]
    assert rows["threshold_fall"][1][2] == pytest.approx(3.0036)


def test_cases_split_in_print_order():
    rows = datasheet.read_values(CASES / "values_small.csv")
    parts = datasheet.split_by_order(rows["release_delay"], ["slow", "medium", "fast"])
    assert [value for _, _, value, _ in parts["fast"]] == [7.30, 7.20]
    assert [value for _, _, value, _ in parts["slow"]] == [3.98, 3.62]


def test_a_missing_case_fails():
    rows = datasheet.read_values(CASES / "values_small.csv")
    with pytest.raises(SystemExit):
        datasheet.split_by_order(rows["release_delay"][:-1], ["slow", "medium", "fast"])


def test_characteristics_take_min_typical_and_max():
    rows = datasheet.read_values(CASES / "values_small.csv")
    table = datasheet.characteristics(rows, "a test record")
    line = next(line for line in table.splitlines() if line.startswith("| Falling threshold after trim |"))
    assert line.split(" | ")[1:4] == ["2.995", "3.004", "3.004"]


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.read_values(CASES / "values_garbled.csv")
    with pytest.raises(SystemExit):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where\n")
    with pytest.raises(SystemExit):
        datasheet.read_values(tmp_path / "values.csv")
