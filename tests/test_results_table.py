import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


def test_margin_sign_for_min_and_max():
    assert results_table.margin({"min": 3}, 3.2) == pytest.approx(0.2)
    assert results_table.margin({"min": 3}, 2.5) == pytest.approx(-0.5)
    assert results_table.margin({"max": 0.25}, 0.1) == pytest.approx(0.15)


def test_worst_in_both_orders():
    assert results_table.worst({"max": 1}, [0.2, 0.7]) == 0.7
    assert results_table.worst({"max": 1}, [0.7, 0.2]) == 0.7
    assert results_table.worst({"min": 0}, [0.3, 0.1]) == 0.1
    assert results_table.worst({"min": 0}, [0.1, 0.3]) == 0.1


def test_table_takes_worst_sample_and_least_margin():
    text = results_table.table(os.path.join(CASES, "rows.toml"), os.path.join(CASES, "values.csv"))
    cells = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
             for line in text.splitlines()[2:]}
    # bench, limit, tt, ss_cold, ss_hot, ff_hot, least margin, samples
    assert cells["gain"] == ["amp", "at least 3", "4", "", "", "3.2", "0.2", ""]
    assert cells["noise"] == ["amp", "at most 0.25 LSB", "0.2", "", "", "0.15", "0.05", "2"]


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        results_table.read_values(os.path.join(CASES, "garbled.csv"))


def test_missing_file_fails():
    with pytest.raises(OSError):
        results_table.read_values(os.path.join(CASES, "absent.csv"))
