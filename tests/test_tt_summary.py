import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import tt_summary  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "tt")
CONFIG = os.path.join(CASES, "config.toml")


def test_pending_row_is_not_a_failure():
    pending = tt_summary.pending_rows(os.path.join(CASES, "pending"))
    text = open(os.path.join(CASES, "staircase.log")).read()
    lines, failures = tt_summary.summarise({"staircase": (1, text)}, pending)
    assert failures == 0
    assert any("model_agreement not measured yet" in line for line in lines)


def test_row_not_measured_outside_pending_fails():
    pending = tt_summary.pending_rows(os.path.join(CASES, "pending"))
    text = open(os.path.join(CASES, "settle.log")).read()
    lines, failures = tt_summary.summarise({"settle": (1, text)}, pending)
    assert failures == 1
    assert "FAILED" in lines[0]


def test_bench_without_rows_fails():
    lines, failures = tt_summary.summarise({"hold": (1, "Traceback\n")}, {})
    assert failures == 1
    assert "bench failed" in lines[0]


def test_missed_row_fails_unless_pending():
    text = "row latch_device_voltage, missed on the schematic: 0.17 V (at most 0.1) at tt\n"
    pending = tt_summary.pending_rows(os.path.join(CASES, "pending"))
    assert tt_summary.summarise({"comparator": (1, text)}, pending)[1] == 0
    assert tt_summary.summarise({"comparator": (1, text)}, {})[1] == 1


def test_whole_folder(capsys):
    assert tt_summary.main(CASES, os.path.join(CASES, "pending"), CONFIG) == 1
    assert "3 benches at tt, 2 failed" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    assert tt_summary.main(str(tmp_path), os.path.join(CASES, "pending"), CONFIG) == 1


def test_row_without_limit_is_printed():
    text = "row comparator_offset, measured on the schematic: 3.55 mV (no limit) at tt, sigma of 30 samples\n"
    lines, failures = tt_summary.summarise({"offset": (0, text)}, {})
    assert failures == 0
    assert lines == ["offset: comparator_offset measured on the schematic: 3.55 mV (no limit) at tt, sigma of 30 samples"]


def test_missed_stretch_row_is_not_a_failure():
    text = "row calibration_gain, missed on the schematic: 2.29 dB (at least 8) at tt, mean of 20 samples\n"
    stretch = tt_summary.stretch_rows(CONFIG)
    lines, failures = tt_summary.summarise({"sndr": (1, text)}, {}, stretch)
    assert failures == 0
    assert "stretch row" in lines[0]
    assert tt_summary.summarise({"sndr": (1, text)}, {}, set())[1] == 1


def test_stretch_rows_come_from_the_included_file_too():
    assert tt_summary.stretch_rows(CONFIG) == {"calibration_gain", "comparator_noise_stretch"}


def test_pending_list_takes_project_keys_without_colon():
    pending = tt_summary.pending_rows(os.path.join(CASES, "pending"))
    assert pending["calibration_gain"] == "stretch row, measured and unmet"
    assert "hogbit" not in pending
