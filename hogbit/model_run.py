"""Conversions on the real-number model through its Verilator runner."""

import math
import os
import subprocess

import numpy as np

from hogbit.measure import MeasureError

RUNNER = "build/model/hogbit_run"


def write_inputs(path, differences):
    values = np.asarray(differences, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("inputs must be finite numbers")
    with open(path, "w") as handle:
        handle.writelines(f"{value:.12g}\n" for value in values)


def read_codes(path, count):
    """Codes of a codes file, each data word over 4, and exactly count of them."""
    codes = []
    for number, line in enumerate(open(path), 1):
        text = line.strip()
        if not text:
            continue
        if not text.isdigit() or int(text) > 4095:
            raise MeasureError(f"{path}:{number}: '{text}' is not a 12-bit word")
        codes.append(int(text) / 4.0)
    if len(codes) != count:
        raise MeasureError(f"{path}: {len(codes)} codes for {count} inputs")
    return np.array(codes)


def convert(root, folder, params, differences, calibrate, seed, name, runner=RUNNER):
    """Run the model on differential inputs in volts; returns the codes.

    The runner's files are named after name in folder, and the weights that a
    calibration measured are written beside them.
    """
    runner = os.path.abspath(os.path.join(root, runner))
    folder, params = os.path.abspath(folder), os.path.abspath(params)
    if not os.access(runner, os.X_OK):
        raise MeasureError(f"{runner} is missing; run make model")
    inputs = os.path.join(folder, f"{name}_input.txt")
    codes = os.path.join(folder, f"{name}_codes.txt")
    weights = os.path.join(folder, f"{name}_weights.txt")
    residues = os.path.join(folder, f"{name}_residues.txt")
    log = os.path.join(folder, f"{name}.log")
    write_inputs(inputs, differences)
    for stale in (codes, residues):
        if os.path.exists(stale):
            os.remove(stale)
    command = [runner, f"+params={params}", f"+input={inputs}", f"+codes={codes}",
               f"+calibrate={int(bool(calibrate))}", f"+seed={int(seed)}", f"+weights={weights}",
               f"+residues={residues}"]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model exited {result.returncode}; see {log}")
    return read_codes(codes, len(differences))


def read_weights(path):
    weights = {}
    for line in open(path):
        words = line.split()
        if len(words) == 2:
            weights[words[0]] = float(words[1])
    return weights


def read_residues(path, count):
    """Top-plate difference at each conversion's last latch, in volts, and that latch's decision."""
    residues, decisions = [], []
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        try:
            residue = float(words[0])
        except ValueError:
            residue = math.nan
        if len(words) != 2 or words[1] not in ("0", "1") or not math.isfinite(residue):
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a residue and a decision")
        residues.append(residue)
        decisions.append(int(words[1]))
    if len(residues) != count:
        raise MeasureError(f"{path}: {len(residues)} residues for {count} conversions")
    return np.array(residues), np.array(decisions)
