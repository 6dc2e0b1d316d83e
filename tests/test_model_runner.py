"""The model runner's interface: codes of an ideal array, and refused inputs."""

import os
import subprocess

import pytest

from hogbit import measure, model_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "build", "model", "hogbit_run")
UNIT = 34e-15
VREF = 1.5
MSB_UNITS = {11: 16, 10: 8, 9: 4, 8: 2, 7: 1, 6: 1}
LSB_UNITS = {5: 16, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}


def ideal_parameters():
    """Exact unit ratios, no noise, no settling error."""
    values = {"vref": VREF, "vcm_in": 0.75, "vcm_top": 0.5, "temp_k": 0.0,
              "offset_v": 0.0, "noise_v": 0.0, "tau_s": 0.3e-9, "track_s": 187e-9,
              "dac_residual": 0.0}
    for side in "pn":
        for bit in range(12):
            values[f"top_{side}_bp{bit}"] = MSB_UNITS.get(bit, 0) * UNIT
            values[f"bridge_{side}_bp{bit}"] = LSB_UNITS.get(bit, 0) * UNIT
        values[f"top_{side}_lift"] = 0.0
        values[f"top_{side}_ground"] = 5.5 * UNIT
        values[f"bridge_{side}_top"] = 2 * UNIT
        values[f"bridge_{side}_lift"] = 15 * UNIT
        values[f"bridge_{side}_ground"] = 0.0
    return values


def write_parameters(path, values, extra=""):
    lines = ["# ideal array"] + [f"{name} {value!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n" + extra)


def run(tmp_path, values, inputs, calibrate=0, seed=1, extra="", residues=None):
    if not os.path.exists(RUNNER):
        pytest.fail(f"{RUNNER} is missing; run make model")
    params = tmp_path / "model.params"
    write_parameters(params, values, extra)
    input_file = tmp_path / "input.txt"
    input_file.write_text("".join(f"{value}\n" for value in inputs))
    codes = tmp_path / "codes.txt"
    result = subprocess.run([RUNNER, f"+params={params}", f"+input={input_file}", f"+codes={codes}",
                             f"+calibrate={calibrate}", f"+seed={seed}"]
                            + ([f"+residues={residues}"] if residues else []),
                            capture_output=True, text=True, timeout=120)
    return result, codes


def differential(position):
    """Input at code position x, where code k covers x from k to k + 1."""
    return VREF * (2 * position / 1024 - 1)


def test_ideal_array_gives_the_floor_of_each_input(tmp_path):
    positions = [0.5, 100.5, 300.25, 511.5, 512.5, 700.75, 1000.5, 1023.5]
    result, codes = run(tmp_path, ideal_parameters(), [differential(x) for x in positions])
    assert result.returncode == 0, result.stderr
    words = [int(line) for line in codes.read_text().split()]
    assert words == [4 * int(x) for x in positions]


def test_ideal_array_effective_input_is_the_input(tmp_path):
    positions = [0.2, 100.5, 300.9, 511.7, 512.1, 700.6, 1000.4]
    residues = tmp_path / "residues.txt"
    result, codes = run(tmp_path, ideal_parameters(), [differential(x) for x in positions],
                        residues=residues)
    assert result.returncode == 0, result.stderr
    words = [int(line) for line in codes.read_text().split()]
    residue, dropped = model_run.read_residues(residues, len(positions))
    # The bridge through the driven LSB segment adds 2 x 62/64 units to the top plate
    alpha = 32 / (32 + 5.5 + 2 * 62 / 64)
    effective = measure.effective_inputs([word / 4 for word in words], residue, dropped, alpha, VREF)
    assert effective == pytest.approx(positions, abs=0.01)


def test_same_seed_same_codes_after_calibration(tmp_path):
    values = ideal_parameters()
    values.update(offset_v=3e-3, noise_v=0.36e-3, temp_k=300.0)
    inputs = [differential(x) for x in (10.3, 511.9, 900.1)]
    first, codes = run(tmp_path, values, inputs, calibrate=1, seed=5)
    assert first.returncode == 0, first.stderr
    words = codes.read_text()
    second, codes = run(tmp_path, values, inputs, calibrate=1, seed=5)
    assert second.returncode == 0, second.stderr
    assert codes.read_text() == words
    assert all(abs(int(word) / 4 - x) <= 1.5 for word, x in zip(words.split(), (10.3, 511.9, 900.1)))


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("vcm_top"), "parameter vcm_top is missing"),
    (lambda values: values.update(vref=float("nan")), "is not a finite number"),
    (lambda values: values.update(top_p_bp11=float("inf")), "is not a finite number"),
])
def test_bad_parameter_file_is_refused(tmp_path, change, message):
    values = ideal_parameters()
    change(values)
    result, _ = run(tmp_path, values, [0.0])
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("extra, message", [
    ("vcm_bottom 0.5\n", "unknown parameter vcm_bottom"),
    ("vref 1.5\n", "vref is given twice"),
    ("noise_v 1e-3 2e-3\n", "expected a name and a value"),
])
def test_bad_parameter_lines_are_refused(tmp_path, extra, message):
    result, _ = run(tmp_path, ideal_parameters(), [0.0], extra=extra)
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_input_is_refused(tmp_path):
    result, _ = run(tmp_path, ideal_parameters(), [0.0, "0.1 volts"])
    assert result.returncode != 0
    assert "expected one finite number" in result.stderr


def test_missing_file_is_refused(tmp_path):
    if not os.path.exists(RUNNER):
        pytest.fail(f"{RUNNER} is missing; run make model")
    result = subprocess.run([RUNNER, f"+params={tmp_path / 'none.params'}", f"+input={tmp_path / 'none.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}", "+calibrate=0", "+seed=1"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read parameter file" in result.stderr
