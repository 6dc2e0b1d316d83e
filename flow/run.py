"""Sequencer through the stock OpenROAD flow, then its slack, violations and power."""

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from hogbit import flow  # noqa: E402
from hogbit.bench import CLOCK_PERIOD, fail  # noqa: E402
from hogbit.measure import MeasureError  # noqa: E402

ROOT = os.getcwd()
CONFIG = os.path.join(ROOT, "flow/config.mk")
SDC = os.path.join(ROOT, "flow/constraint.sdc")
STA = os.path.join(ROOT, "flow/sta.tcl")
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TOOLS = ["make", "yosys", "openroad"]
LOGIC_BENCH = "build/model/logic_tb"

# Other work shares the machine
MAX_CORES = 2


def environment(extra=None):
    env = dict(os.environ, TMPDIR="/tmp", HOGBIT_ROOT=ROOT)
    env.update(extra or {})
    return env


def run(command, log, cwd=None, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env or environment(), stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{os.path.basename(command[0])} exited {result.returncode}; see {log}")
    return open(log).read()


class Flow:
    def __init__(self, folder):
        self.folder = folder
        self.make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                     f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]
        tail = "sky130hd/hogbit_sequencer/base"
        self.results = os.path.join(folder, "results", tail)
        self.logs = os.path.join(folder, "logs", tail)

    def variable(self, name):
        """A variable as the flow's own Makefile sets it."""
        text = run(self.make + [f"print-{name}"], os.path.join(self.folder, f"print-{name}.log"))
        for line in text.splitlines():
            if line.startswith(f"{name}: "):
                value = line[len(name) + 2:].split()
                if value:
                    return value
        raise MeasureError(f"the flow does not set {name}")

    def build(self, cores):
        run(self.make + [f"NUM_CORES={cores}"], os.path.join(self.folder, "flow.log"))

    def result(self, name):
        path = os.path.join(self.results, name)
        if not os.path.isfile(path):
            raise MeasureError(f"the flow left no {path}")
        return path

    def log(self, name):
        path = os.path.join(self.logs, name)
        if not os.path.isfile(path):
            raise MeasureError(f"the flow left no {path}")
        return open(path).read()


def sta(flow_run, mode, liberty, name, extra=None):
    settings = {"HOGBIT_ODB": flow_run.result("6_final.odb"), "HOGBIT_SPEF": flow_run.result("6_final.spef"),
                "HOGBIT_SDC": SDC, "HOGBIT_STA_MODE": mode, "HOGBIT_LIBERTY": " ".join(liberty)}
    settings.update(extra or {})
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", STA]
    return run(command, os.path.join(flow_run.folder, name + ".log"), env=environment(settings))


def corner_timing(flow_run, corner):
    """Worst slack and clock-to-output times with one corner's Liberty alone."""
    liberty = flow_run.variable(f"{corner.upper()}_LIB_FILES")
    setup, hold, outputs = flow.timing_figures(sta(flow_run, "timing", liberty, f"sta_{corner}"))
    return flow.worst_slack(setup, hold), setup, hold, outputs


def logic_activity(folder):
    """The logic bench's activity run: reset, one calibration, then a full-scale sine."""
    binary = os.path.join(ROOT, LOGIC_BENCH)
    if not os.path.isfile(binary):
        raise MeasureError(f"{binary} is missing; run make model")
    vcd = os.path.join(folder, "sequencer.vcd")
    text = run([binary, f"+vcd={vcd}"], os.path.join(folder, "activity.log"), cwd=folder)
    if "activity written to" not in text or not os.path.isfile(vcd):
        raise MeasureError(f"the activity run stopped early; see {folder}/activity.log")
    return vcd, "logic_tb/model/sequencer"


def activity_settings(flow_run, vcd, scope):
    """annotate calls for flow/sta.tcl: every register of the routed netlist at its activity in the VCD."""
    bits, duration = flow.vcd_bit_activity(open(vcd).read(), scope)
    drivers = flow.netlist_drivers(open(flow_run.result("6_final.v")).read())
    rows = flow.register_activity(drivers, bits, duration, CLOCK_PERIOD)
    script = os.path.join(os.path.dirname(vcd), "register_activity.tcl")
    with open(script, "w") as handle:
        handle.write(flow.activity_script(rows))
    return script


def typical_power(flow_run, vcd, scope):
    """Total power at the typical Liberty corner with activity from a VCD of the sequencer."""
    liberty = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib", TYPICAL_LIB)
    if not os.path.isfile(liberty):
        raise MeasureError(f"{liberty} is missing")
    report = sta(flow_run, "power", [liberty], "sta_power", {
        "HOGBIT_VCD": vcd, "HOGBIT_VCD_SCOPE": scope,
        "HOGBIT_REGISTER_ACTIVITY": activity_settings(flow_run, vcd, scope)})
    return flow.total_power_mw(report), flow.annotated_pins(report)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasureError("not installed: " + " ".join(missing))

    # Outside the sources: signoff's run folder, else build/flow
    folder = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    cores = min(os.cpu_count() or 1, MAX_CORES)

    flow_run = Flow(folder)
    flow_run.build(cores)

    route_log = flow_run.log("5_2_route.log")
    drc = flow.route_violations(route_log)
    antenna = flow.antenna_violations(route_log)
    cells, area = flow.design_size(flow_run.log("6_report.json"))

    slow, slow_setup, slow_hold, outputs = corner_timing(flow_run, "slow")
    fast, fast_setup, fast_hold, _ = corner_timing(flow_run, "fast")
    port, clock_to_output = flow.worst_output(outputs)

    activity = os.path.join(folder, "activity")
    os.makedirs(activity)
    vcd, scope = logic_activity(activity)
    power, (annotated, pins) = typical_power(flow_run, vcd, scope)

    print(f"# {cells} cells on {area:.0f} um2 of core, {cores} cores")
    print(f"# slow setup {slow_setup:.3f} hold {slow_hold:.3f} ns, fast setup {fast_setup:.3f} hold {fast_hold:.3f} ns")
    print(f"# routing {drc} and antenna {antenna} violations")
    print(f"# longest clock to output: {port}")
    print(f"# the VCD set {annotated} of {pins} ports and pins, the registers' outputs among them; "
          "OpenSTA propagated the rest")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"violations = {drc + antenna}")
    print(f"clock_to_output_ns = {clock_to_output:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
