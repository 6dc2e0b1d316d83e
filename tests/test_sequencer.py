"""Sequencer cases against an ideal charge-redistribution array (Verilator)."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "tests", "sequencer")
BINARY = os.path.join(BUILD, "sequencer_tb")
NOMINAL = [512, 256, 128, 64, 32, 32]


@pytest.fixture(scope="module")
def bench():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    os.makedirs(BUILD, exist_ok=True)
    subprocess.run(
        ["verilator", "--binary", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "sequencer_tb",
         "--Mdir", BUILD, "-o", "sequencer_tb",
         os.path.join(ROOT, "tests/sequencer/sequencer_tb.sv"),
         os.path.join(ROOT, "rtl/hogbit_sequencer.sv")],
        check=True, capture_output=True)
    return BINARY


def run(bench, *arguments):
    result = subprocess.run([bench, *arguments], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"case result worst_error (\S+) mid_code (\S+)", result.stdout)
    assert found, result.stdout
    counts = re.search(r"valid (\d+) frames (\d+)", result.stdout)
    assert counts, result.stdout
    figures = {"worst": float(found.group(1)), "mid": float(found.group(2)),
               "valid": int(counts.group(1)), "frames": int(counts.group(2))}
    weights = re.search(r"weights ((?:\S+ ){6})offset (\S+)", result.stdout)
    if weights:
        figures["weights"] = [float(value) for value in weights.group(1).split()]
        figures["offset"] = float(weights.group(2))
    return figures


def test_ideal_array_converts_within_half_a_step(bench):
    figures = run(bench)
    assert figures["worst"] <= 0.5 + 1e-9
    assert figures["mid"] == 512.0


def test_valid_pulses_once_per_conversion(bench):
    figures = run(bench)
    assert figures["valid"] == figures["frames"] > 100


@pytest.mark.parametrize("offset", ["2.5", "-2.5"])
def test_known_weights_recovered_exactly(bench, offset):
    # LSB steps of 32/33 make 1r exactly 33 LSB-segment units; with a
    # half-unit offset every search residue ends half a step from a decision
    figures = run(bench, "+gain=0.969697", f"+offset={offset}", "+calibrate")
    for measured, nominal in zip(figures["weights"], NOMINAL):
        assert abs(measured - nominal) <= 1 / 16
    # the offset joins the code as os/2, less the 23-unit LSB start code, rescaled by 1024/1056
    expected = (float(offset) / 2 - 23) * 1024 / 1056
    assert abs(figures["offset"] - expected) <= 1 / 16


@pytest.mark.parametrize("offset", ["5", "-5"])
def test_calibration_corrects_bridge_gain_mismatch_and_offset(bench, offset):
    # a bridge-node parasitic of three units: LSB steps of 64/67
    case = ["+gain=0.955", "+mismatch", f"+offset={offset}"]
    before = run(bench, *case)
    after = run(bench, *case, "+calibrate", "+noise=0.3")
    assert before["worst"] > 2.0
    assert after["worst"] <= 0.85
    # a calibrated mid-scale input reads 512 with either sign of offset
    assert abs(after["mid"] - 512) <= 0.5
