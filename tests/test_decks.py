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


# Stand-ins for the comparator's two cells: every node a source, held at 0.9 V except the
# two that the case drives, against a 1.8 V supply
DEVICE_NODES = {
    "preamp": ["tail", "pbias", "nbias"],
    "strongarm": ["src", "fn", "fp", "clock_inverted", "clock_delayed"],
}


def device_stand_ins(peaks, missing=None):
    cells = []
    for cell, ports in (("preamp", "inp inn outp outn vdd vss"),
                        ("strongarm", "inp inn outp outn latch_clk vdd vss")):
        lines = [f".subckt {cell} {ports}"]
        for node in DEVICE_NODES[cell]:
            if node == missing:
                continue
            if node in peaks:
                lines.append(f"v{node} {node} vss pwl(0 0.9 {peaks[node][0]}n 0.9 "
                             f"{peaks[node][0] + 1}n {peaks[node][1]} {peaks[node][0] + 2}n 0.9)")
            else:
                lines.append(f"v{node} {node} vss 0.9")
        cells.append("\n".join(lines + [".ends"]))
    comparator = """.subckt comparator top_p top_n latch_clk comp vdd vss
xpre top_p top_n pre_p pre_n vdd vss preamp
xarm pre_p pre_n arm_p arm_n latch_clk vdd vss strongarm
vpre_p pre_p vss 0.9
vpre_n pre_n vss 0.9
varm_p arm_p vss 0.9
varm_n arm_n vss 0.9
.ends"""
    return "\n".join(cells) + "\n" + comparator


def run_device_voltages(peaks, tmp_path, missing=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    control = deck_section(os.path.join(ROOT, "benches/comparator.sp"),
                           "* Device voltages of every preamp", "let stress_margin_v")
    deck = (f"device voltage test\n{device_stand_ins(peaks, missing)}\n"
            "vsupply vdd 0 1.8\nvground vss 0 0\nvtop_p top_p 0 0.9\nvtop_n top_n 0 0.9\n"
            "vclock latch_clk 0 0.9\nxcomp top_p top_n latch_clk comp vdd vss comparator\n"
            f".control\nset num_threads=1\ntran 0.1n 20n\n{control}\n"
            'echo "stress_margin_v = $&stress_margin_v"\n'
            'echo "# stress_margin_v is set by $device_worst at $&device_worst_v V"\n.endc\n.end\n')
    (tmp_path / "devices.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    margin = re.findall(r"^stress_margin_v = (\S+)$", result.stdout, re.M)
    device = re.findall(r"^# stress_margin_v is set by (.+) at \S+ V$", result.stdout, re.M)
    return (float(margin[0]) if margin else None), (device[0] if device else None), result.stdout + result.stderr


def test_device_voltage_known_peak(tmp_path):
    # clock_delayed at -0.5 V puts 2.3 V from gate to source on the drain-node reset PMOS
    margin, device, log = run_device_voltages({"clock_delayed": (5, -0.5)}, tmp_path)
    assert margin == pytest.approx(1.8 + 0.1 - 2.3, abs=1e-3), log
    assert device == "xarm.m9 gate to source"


@pytest.mark.parametrize("tail, expected_margin, expected_device", [
    (3.5, 1.9 - 2.6, "xpre.m1 gate to source"),
    (2.9, 1.9 - 2.3, "xarm.m9 gate to source"),
])
def test_device_voltage_picks_worst_in_both_orders(tail, expected_margin, expected_device, tmp_path):
    # The preamp tail is listed before the StrongARM clock, and either one may set the figure
    margin, device, log = run_device_voltages({"tail": (3, tail), "clock_delayed": (9, -0.5)}, tmp_path)
    assert margin == pytest.approx(expected_margin, abs=1e-3), log
    assert device == expected_device


def test_device_voltage_refuses_missing_node(tmp_path):
    margin, device, log = run_device_voltages({"clock_delayed": (5, -0.5)}, tmp_path, missing="fp")
    assert margin is None
    assert device is None
    assert "error: device voltages missing" in log


def test_dac_deck_reads_at_the_converter_decks_latch_instant():
    # The plain deck cannot import the delay, so it is typed in and held equal here
    from hogbit import bench
    text = open(os.path.join(ROOT, "benches", "dac.sp")).read()
    found = re.findall(r"^let read_at = 51e-9 - (\S+) \+ (\S+)$", text, flags=re.MULTILINE)
    assert len(found) == 1
    delay, half_period = (float(value) for value in found[0])
    assert delay == pytest.approx(bench.CLOCK_TO_OUTPUT, rel=1e-9)
    assert half_period == pytest.approx(bench.CLOCK_PERIOD / 2, rel=1e-9)


# Threshold searches on a stand-in comparator with a known flip point

SEARCH_STEP_MV = 40 / 2048


def expected_flip_mv(flip_mv):
    """Centre of the search's 20 uV cell holding the flip; an input exactly at the flip leaves comp low."""
    index = np.floor((flip_mv + 20) / SEARCH_STEP_MV + 1e-9)
    return -20 + (index + 0.5) * SEARCH_STEP_MV


def run_search(circuit, control, flip_mv, tmp_path, figure):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (f"search test\n.param vdd=1.8 vcm_top=0.5 flip={flip_mv * 1e-3:g}\n"
            f".include {os.path.join(CASES, 'search_stand_ins.spice')}\n{circuit}\n{control}\n.end\n")
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(rf"^{figure} = (\S+)$", result.stdout, re.M)
    return (float(found[0]) if found else None), result.stdout + result.stderr


def offset_search(flip_mv, tmp_path):
    return run_search(f".include {ROOT}/benches/offset_search.inc", "", flip_mv, tmp_path, "comparator_offset_mv")


def comparator_search(flip_mv, tmp_path):
    bench = os.path.join(ROOT, "benches/comparator.sp")
    circuit = deck_section(bench, ".param period", "xcomp_load")
    control = deck_section(bench, ".control", "let threshold_mv")
    return run_search(circuit, control + '\necho "threshold_mv = $&threshold_mv"\n.endc', flip_mv, tmp_path,
                      "threshold_mv")


@pytest.mark.parametrize("search", [offset_search, comparator_search])
@pytest.mark.parametrize("flip_mv", [2.5, -7.3, -19.995, 19.99])
def test_search_finds_a_known_flip(search, flip_mv, tmp_path):
    # 2.5 mV is a trial point itself, and the last two leave the search on an end of its range
    found, log = search(flip_mv, tmp_path)
    assert found == pytest.approx(expected_flip_mv(flip_mv), abs=1e-4), log
    assert abs(found - flip_mv) < SEARCH_STEP_MV
    # Every decided trial stops early
    assert "condition met: stop  when v(xcomp.arm_" in log


@pytest.mark.parametrize("search", [offset_search, comparator_search])
@pytest.mark.parametrize("flip_mv", [25.0, -25.0])
def test_search_refuses_a_flip_outside_its_range(search, flip_mv, tmp_path):
    found, log = search(flip_mv, tmp_path)
    assert found is None
    assert "outside plus or minus 20 mV" in log
