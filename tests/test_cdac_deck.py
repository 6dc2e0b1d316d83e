import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "cdac_ideal.spice")
DECK = os.path.join(ROOT, "benches", "cdac.sp")

IDEAL = {"c5p": "576f", "c5n": "576f", "ground_p": "40f", "ground_n": "30f",
         "bridge_p": "36f", "bridge_n": "18f", "stray_n2": "0.07f"}


def run_deck(tmp_path, values, array=None):
    """Figures of benches/cdac.sp on the ideal array with the values given."""
    array = array if array is not None else open(CASE).read()
    for name, value in values.items():
        array = array.replace("{" + name + "}", value)
    body = open(DECK).read().split("\n", 1)[1]
    deck = tmp_path / "cdac.sp"
    deck.write_text("cdac deck on an ideal array\n.param vref=1.5 vcm_top=0.5\n" + array + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_ideal_array_figures(tmp_path):
    _, figures = run_deck(tmp_path, IDEAL)
    assert figures["lsb_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["top_ground_ff"] == pytest.approx(40, rel=1e-3)
    # 36 fF on lsb_p over the segment's mean unit of 36 fF
    assert figures["bridge_units"] == pytest.approx(1.0, rel=1e-3)
    assert figures["top_coupling_ff"] == pytest.approx(1.5, rel=1e-3)
    assert figures["lsb_top_coupling_ff"] == pytest.approx(0.07, rel=1e-3)
    assert figures["lift_mismatch_ff"] == pytest.approx(0.03, rel=1e-3)


def test_heavy_lsb_capacitor_on_either_side(tmp_path):
    # 17 units for 16: the segment gain takes 48/47, which leaves bit 5 at 17 * 47/48 - 16
    for side in "pn":
        values = dict(IDEAL, **{f"c5{side}": "612f"})
        _, figures = run_deck(tmp_path, values)
        assert figures["lsb_error_lsb"] == pytest.approx(17 * 47 / 48 - 16, rel=2e-3)


def test_worse_side_in_both_orders(tmp_path):
    for ground_p, ground_n in (("40f", "30f"), ("30f", "40f")):
        _, figures = run_deck(tmp_path, dict(IDEAL, ground_p=ground_p, ground_n=ground_n))
        assert figures["top_ground_ff"] == pytest.approx(40, rel=1e-3)
    _, figures = run_deck(tmp_path, dict(IDEAL, bridge_p="18f", bridge_n="36f"))
    assert figures["bridge_units"] == pytest.approx(1.0, rel=1e-3)


def test_missing_port_gives_no_figures(tmp_path):
    array = open(CASE).read().replace(" lift_p lift_n vss", " lift_p vss")
    result, figures = run_deck(tmp_path, IDEAL, array)
    assert "error" in (result.stdout + result.stderr).lower()
    assert not figures
