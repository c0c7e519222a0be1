#!/usr/bin/env python3
"""logic: self-checking bench and reset test of the calibration logic (rtl/bg_cal.sv).

Run by signoff as a command bench with no corner. In $SIGNOFF_DIR it builds the bench
tests/logic/bg_cal_tb.sv in Verilator and in Icarus and runs both, then the reset test
tests/logic/bg_cal_reset_tb.sv in Icarus, which clocks one search from reset to done and
then a wake. Prints failures (both simulators added), failures_verilator, failures_icarus
and unknown_outputs. Exits non-zero when a simulator is missing, a build or a run fails, a
figure is missing from a simulator's output, or the reset test's search or wake never
finished.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "bg_cal.sv"
BENCH = ROOT / "tests" / "logic" / "bg_cal_tb.sv"
RESET_TEST = ROOT / "tests" / "logic" / "bg_cal_reset_tb.sv"
TOOLS = ("verilator", "iverilog", "vvp")


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N' on a line of its own."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines in the simulator's output, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name}: '{found[0]}' is not a count")
    return int(found[0])


def run(command, work, log_name):
    """Run a build or a simulation in work; its output goes to log_name there."""
    result = subprocess.run([str(part) for part in command], cwd=work, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (work / log_name).write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log_name})")
    return result.stdout


def report_misses(text, simulator):
    misses = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in misses[:20]:
        print(f"{simulator}: {line}", file=sys.stderr)
    if len(misses) > 20:
        print(f"{simulator}: {len(misses) - 20} more in its log", file=sys.stderr)


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing simulator: " + ", ".join(missing))


def verilator_bench(rtl, work):
    # warnings stay fatal; only the bench's variable delays are allowed
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps", "-Wno-ZERODLY",
         "--top-module", "bg_cal_tb", "-Mdir", build, rtl, BENCH], work, "verilator_build.log")
    output = run([build / "Vbg_cal_tb"], work, "verilator_run.log")
    report_misses(output, "verilator")
    return figure(output, "failures")


def icarus_bench(rtl, work):
    image = work / "bg_cal_tb.vvp"
    run(["iverilog", "-g2012", "-s", "bg_cal_tb", "-o", image, rtl, BENCH], work, "icarus_build.log")
    output = run(["vvp", "-n", image], work, "icarus_run.log")
    report_misses(output, "icarus")
    return figure(output, "failures")


def reset_test(rtl, work):
    image = work / "bg_cal_reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "bg_cal_reset_tb", "-o", image, rtl, RESET_TEST], work, "reset_build.log")
    output = run(["vvp", "-n", image], work, "reset_run.log")
    unknown = figure(output, "unknown_outputs")
    # a clean count from a search or a wake that never finished has not seen every state
    if unknown == 0 and figure(output, "search_done") != 1:
        raise BenchError("reset test: the search did not reach done (see reset_run.log)")
    if unknown == 0 and figure(output, "wake_done") != 1:
        raise BenchError("reset test: the wake did not reach done (see reset_run.log)")
    return unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        check_tools()
        in_verilator = verilator_bench(RTL, work)
        in_icarus = icarus_bench(RTL, work)
        unknown = reset_test(RTL, work)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures_verilator = {in_verilator}")
    print(f"failures_icarus = {in_icarus}")
    print(f"failures = {in_verilator + in_icarus}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
