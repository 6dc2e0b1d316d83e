"""The logic bench's reading of the Verilator bench and the Icarus reset test."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
from hogbit.measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_passing_bench_reads_no_failures():
    assert logic.bench_failures(case("bench_pass.txt")) == (0, [])


def test_failed_checks_are_counted_and_listed():
    failures, failed = logic.bench_failures(case("bench_fail.txt"))
    assert failures == 2
    assert failed == ["failed known_weights_plus: weight6 32.5000 against 33.0000",
                      "failed offset_minus: mid-scale reads 509.75"]


@pytest.mark.parametrize("name", ["bench_miscounted.txt", "bench_truncated.txt",
                                  "bench_no_checks.txt", "bench_twice.txt"])
def test_garbled_bench_output_fails(name):
    with pytest.raises(MeasureError):
        logic.bench_failures(case(name))


def test_reset_counts():
    assert logic.reset_unknowns(case("reset_clean.txt")) == 0
    assert logic.reset_unknowns(case("reset_unknown.txt")) == 3


@pytest.mark.parametrize("name", ["reset_garbled.txt", "bench_pass.txt"])
def test_garbled_reset_output_fails(name):
    with pytest.raises(MeasureError):
        logic.reset_unknowns(case(name))
