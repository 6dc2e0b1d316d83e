import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# Stand-ins for the reset switches and the comparator input: plain capacitors, with a
# coupling between the top plates that counts twice in the differential drive
STAND_INS = """
.subckt top_reset top_p top_n lsb_p lsb_n vcm_top sample_top vss
creset_p top_p vss 5f
creset_n top_n vss 5f
.ends
.subckt comparator top_p top_n latch_clk comp vdd vss
cinput_p top_p vss 10f
cinput_n top_n vss 12f
ccoupling top_p top_n 3f
.ends
"""


def deck_section(path, first, last):
    """Lines of a bench from the one starting with first up to the one starting with last."""
    lines = open(path).read().split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    stop = next(index for index in range(start, len(lines)) if lines[index].startswith(last))
    return "\n".join(lines[start:stop + 1])


def run_alpha(bench, array, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist = deck_section(bench, "* Attenuation from the MSB bottom plates", "ralpha_hold_n")
    control = deck_section(bench, "* Attenuation at this corner", 'echo "alpha = $alpha"')
    deck = (f"alpha test\n.include {array}\n{STAND_INS}\nvsupply vdd 0 1.8\nvcm cm 0 0.5\n"
            f"{netlist}\n.control\n{control}\n.endc\n.end\n")
    (tmp_path / "alpha.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "alpha.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^alpha = (\S+)$", result.stdout, re.M)
    return (float(found[0]) if found else None), result.stdout + result.stderr


def expected_alpha():
    """Differential attenuation of tests/cases/cdac_small.spice with the stand-ins, from the nodal equations."""
    msb = {"p": 160 + 80 + 40 + 20 + 10 + 10, "n": 170 + 80 + 40 + 20 + 10 + 10}
    lsb = {"p": 160 + 160 + 80 + 40 + 20 + 10 + 150 + 10, "n": 160 + 160 + 80 + 40 + 20 + 10 + 150}
    bridge = {side: 20 * lsb[side] / (20 + lsb[side]) for side in "pn"}
    coupling = 3
    top = {side: msb[side] + bridge[side] + 5 + coupling for side in "pn"}
    top["p"] += 10
    top["n"] += 12
    matrix = np.array([[top["p"], -coupling], [-coupling, top["n"]]])
    plates = np.linalg.solve(matrix, [msb["p"] * 0.5, msb["n"] * -0.5])
    return plates[0] - plates[1]


@pytest.mark.parametrize("bench", ["benches/noise.sp", "benches/offset.sp"])
def test_alpha_known_array(bench, tmp_path):
    alpha, log = run_alpha(os.path.join(ROOT, bench), os.path.join(CASES, "cdac_small.spice"), tmp_path)
    assert alpha is not None, log
    assert alpha == pytest.approx(expected_alpha(), rel=2e-3)
    assert 0.8 < alpha < 0.9


@pytest.mark.parametrize("bench", ["benches/noise.sp", "benches/offset.sp"])
def test_alpha_refuses_array_without_msb_drive(bench, tmp_path):
    alpha, log = run_alpha(os.path.join(ROOT, bench), os.path.join(CASES, "cdac_no_msb.spice"), tmp_path)
    assert alpha is None
    assert "error: attenuation" in log


def test_alpha_refuses_missing_array(tmp_path):
    alpha, _ = run_alpha(os.path.join(ROOT, "benches/offset.sp"), os.path.join(CASES, "no_such_array.spice"), tmp_path)
    assert alpha is None
