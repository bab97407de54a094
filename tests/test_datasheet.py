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


def test_values_from_the_runs_logs_skip_a_stopped_run(tmp_path):
    good = tmp_path / "trip" / "typical_sample_11"
    stopped = tmp_path / "trip" / "slow_cold_sample_16"
    nominal = tmp_path / "trip" / "typical"
    for folder in (good, stopped, nominal):
        folder.mkdir(parents=True)
    (good / "run.log").write_text("vfall_v             =  2.997692e+00\nresidual_lsb = -6.3e-01\n")
    (stopped / "run.log").write_text("tran simulation(s) aborted\nvfall_v             =  2.999135e+00\n")
    (nominal / "run.log").write_text("vfall_v             =  3.1e+00\n")
    fast = tmp_path / "release_fast" / "slow_cold_sample_2"
    fast_stopped = tmp_path / "release_fast" / "slow_cold_sample_7"
    for folder in (fast, fast_stopped):
        folder.mkdir(parents=True)
    (fast / "run.log").write_text("t_release_fast_us = 7.5025100000e+00\n")
    (fast_stopped / "run.log").write_text("tran simulation(s) aborted\n")
    rows = {name: [] for name, _, _, _ in datasheet.FROM_LOGS}
    missing = datasheet.read_logs(rows, tmp_path)
    assert rows["threshold_fall"] == [("typical", "typical sample 11", 2.997692, "V")]
    assert ("threshold_fall", "slow_cold sample 16") in missing
    assert rows["release_fast_ramp"] == [("slow_cold", "slow_cold sample 2", 7.50251, "us")]
    assert ("release_fast_ramp", "slow_cold sample 7") in missing


def test_a_garbled_log_value_fails(tmp_path):
    folder = tmp_path / "trip" / "typical_sample_11"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vfall_v = nan-ish\n")
    rows = {name: [] for name, _, _, _ in datasheet.FROM_LOGS}
    with pytest.raises(SystemExit):
        datasheet.read_logs(rows, tmp_path)
