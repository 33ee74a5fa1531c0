# Results table tests

from pathlib import Path

import pytest

from gyrator import results

CASE = Path(__file__).parent / "cases" / "results"


def row_of(table, name):
    return next(line for line in table.splitlines() if line.startswith(f"| {name} |"))


def test_rows_met_missed_and_without_figure():
    table, spread = results.tables(CASE, ["tt", "ss_cold", "ff_hot"])
    assert row_of(table, "q_500k").endswith("| 4.73 | 3.2 | - | missed |")
    assert row_of(table, "f0_low").endswith("| 191.7 | - | - | met |")
    assert "no figure" in row_of(table, "wakeup")
    assert row_of(spread, "q_500k_mismatch").startswith("| q_500k_mismatch | 3.5 to 6.5 | 4.2 | 5.5 | met")


def test_row_condition_follows_its_name():
    table, _ = results.tables(CASE, ["tt"])
    assert row_of(table, "idd_enabled, no input").startswith("| idd_enabled, no input | at most 700 uA |")
    assert row_of(table, "q_500k").startswith("| q_500k | 3.5 to 6.5 |")


def test_typical_corner_alone():
    table, _ = results.tables(CASE, ["tt"])
    assert row_of(table, "q_500k").endswith("| 4.73 | met |")


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.tables(tmp_path, ["tt"])
