import os

import numpy as np
import pytest

from hogbit import model_params, model_run, spectrum
from hogbit.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_params_ideal.txt")


@pytest.fixture(scope="module")
def runner():
    path = os.path.join(ROOT, model_run.RUNNER)
    if not os.access(path, os.X_OK):
        pytest.fail(f"{path} is missing; run make model")
    return ROOT


def test_codes_file_is_read_as_quarter_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n2048\n4095\n")
    assert list(model_run.read_codes(path, 3)) == [0.0, 512.0, 1023.75]


def test_codes_file_with_a_wrong_count_or_word_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n2048\n")
    with pytest.raises(MeasureError):
        model_run.read_codes(path, 3)
    path.write_text("0\n-4\n4096\n")
    with pytest.raises(MeasureError):
        model_run.read_codes(path, 3)
    path.write_text("0\n1.5e3\n7\n")
    with pytest.raises(MeasureError):
        model_run.read_codes(path, 3)


def test_inputs_must_be_finite(tmp_path):
    with pytest.raises(MeasureError):
        model_run.write_inputs(tmp_path / "input.txt", [0.1, np.nan])
    with pytest.raises(MeasureError):
        model_run.write_inputs(tmp_path / "input.txt", [])


def test_ideal_array_converts_dc_levels(runner, tmp_path):
    levels = [51.2, 512.3, 972.8]
    differences = [1.5 * (2 * level / 1024 - 1) for level in levels]
    codes = model_run.convert(runner, tmp_path, IDEAL, differences, False, 1, "levels")
    # One unit of bridge parasitic makes each LSB-segment step 64/65 LSB, up to a code high near full scale
    assert np.all(np.abs(codes - np.floor(levels)) <= 2)
    assert np.all(np.diff(codes) > 0)


def test_ideal_array_sine_near_ideal_and_calibration_measures_weights(runner, tmp_path):
    inputs = spectrum.sine_record(1.5)
    reset = model_run.convert(runner, tmp_path, IDEAL, inputs, False, 3, "reset")
    calibrated = model_run.convert(runner, tmp_path, IDEAL, inputs, True, 3, "calibrated")
    assert spectrum.sndr_db(reset) == pytest.approx(61.1, abs=0.5)
    assert spectrum.sndr_db(calibrated) == pytest.approx(61.1, abs=0.5)
    weights = model_run.read_weights(tmp_path / "calibrated_weights.txt")
    # The 16-unit weight in LSB-segment steps, each 64/65 LSB. Without comparator
    # noise to dither the searches, each weight up the chain reads a little high.
    assert weights["weight11"] == pytest.approx(512 * 65 / 64, abs=5.0)
    assert weights["offset"] == pytest.approx(0.0, abs=0.25)


def test_model_failure_is_reported(runner, tmp_path):
    params = model_params.read_parameter_file(IDEAL)
    del params["offset_v"]
    broken = tmp_path / "broken.txt"
    broken.write_text("".join(f"{name} {value}\n" for name, value in params.items()))
    with pytest.raises(MeasureError):
        model_run.convert(runner, tmp_path, broken, [0.0], False, 1, "broken")


def test_missing_runner_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_run.convert(str(tmp_path), tmp_path, IDEAL, [0.0], False, 1, "none")


def test_residues_file_is_read_with_decisions(tmp_path):
    path = tmp_path / "residues.txt"
    path.write_text("-1.5e-03 0\n2.0e-04 1\n")
    residues, decisions = model_run.read_residues(path, 2)
    assert residues.tolist() == [-1.5e-3, 2e-4]
    assert decisions.tolist() == [0, 1]


@pytest.mark.parametrize("text", ["1e-3 0\n", "1e-3 0\nnan 1\n", "1e-3 0\n2e-4 2\n", "1e-3 0\n2e-4\n",
                                  "1e-3 0\nabc 1\n"])
def test_residues_file_with_a_wrong_count_or_line_fails(tmp_path, text):
    path = tmp_path / "residues.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_run.read_residues(path, 2)
