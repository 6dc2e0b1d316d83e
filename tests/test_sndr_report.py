import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sndr_report  # noqa: E402
from hogbit.measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "sndr")


def test_corner_is_read_in_seed_order():
    samples = sndr_report.read_corner(CASES, "tt", 3)
    assert [sample["calibrated"] for sample in samples] == [61.0, 60.2, 61.3]
    assert samples[1]["reset"] == 57.5
    assert samples[2]["gain"] == pytest.approx(1.2)


def test_table_takes_the_median_and_the_worst():
    results = {"tt": sndr_report.read_corner(CASES, "tt", 3)}
    row = sndr_report.table(results).splitlines()[3].split()
    assert row == ["tt", "59.00", "57.50", "61.00", "60.20", "2.00", "0.8400", "12.0"]
    # The worst is the lowest whichever sample holds it
    results["tt"] = results["tt"][::-1]
    assert sndr_report.table(results).splitlines()[3].split() == row


def test_missing_or_garbled_sample_fails():
    with pytest.raises(MeasureError):
        sndr_report.read_corner(CASES, "tt", 4)
    with pytest.raises(MeasureError):
        sndr_report.read_corner(CASES, "ff_hot", 2)
    with pytest.raises(MeasureError):
        sndr_report.read_corner(CASES, "ss_cold", 1)


def test_report_exits_non_zero_on_a_failed_sample():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools/sndr_report.py"), CASES, "ff_hot",
                             "--samples", "2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ff_hot" in result.stderr
