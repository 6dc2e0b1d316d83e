"""Logic bench: the self-checking Verilator bench around the model, then the Icarus reset test."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from hogbit import bench  # noqa: E402
from hogbit.measure import MeasureError  # noqa: E402

LOGIC_BENCH = "build/model/logic_tb"
RESET_SOURCES = ["benches/reset_tb.sv", "rtl/hogbit_sequencer.sv"]


def single_count(text, pattern, what):
    """The one whole number that a line of the given pattern carries."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{what}: expected one line, found {len(found)}")
    return int(found[0])


def bench_failures(text):
    """Failure count and failed checks from the Verilator bench's output.

    The count must agree with the failed lines, and some checks must have run.
    """
    checks = single_count(text, r"^checks run: (\d+)\s*$", "checks run")
    failures = single_count(text, r"^failures = (\d+)\s*$", "failures")
    failed = re.findall(r"^failed .*$", text, flags=re.MULTILINE)
    if checks == 0:
        raise MeasureError("the logic bench ran no checks")
    if failures != len(failed):
        raise MeasureError(f"the logic bench counts {failures} failures but lists {len(failed)}")
    return failures, failed


def reset_unknowns(text):
    return single_count(text, r"^unknown output bits after reset: (\d+)\s*$", "reset test")


def run(command, folder, log_name):
    """Run a tool in the bench folder; its output goes to a log as well."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{os.path.basename(command[0])} exited {result.returncode}; "
                           f"see {os.path.join(folder, log_name)}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("not run by signoff: SIGNOFF_DIR unset")
    root = os.getcwd()

    binary = os.path.join(root, LOGIC_BENCH)
    if not os.path.exists(binary):
        raise MeasureError(f"{binary} is missing; run make model")
    failures, failed = bench_failures(run([binary], folder, "logic_tb.log"))

    compiled = os.path.join(folder, "reset_tb.vvp")
    run(["iverilog", "-g2012", "-o", compiled] + [os.path.join(root, name) for name in RESET_SOURCES],
        folder, "iverilog.log")
    unknowns = reset_unknowns(run(["vvp", "-n", compiled], folder, "reset_tb.log"))

    for line in failed:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        bench.fail(str(error))
