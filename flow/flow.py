#!/usr/bin/env python3
"""flow: bg_cal through the kit's stock OpenROAD flow, then timed at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"

# Liberty corner, RC scale, check
CORNERS = {
    "slow": (PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib", "1.11", "max"),
    "fast": (PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib", "0.89", "min"),
}
TIMING_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
TOOL_ERROR = re.compile(r"(?m)^\[ERROR|^Error:")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = number' in a tool's log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = {NUMBER}\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} values in the log")
    return float(found[0])


def route_violations(report, log):
    """Violations left by the detailed router: its report, checked against its last count."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's report lists {listed} violations, its log {counts[-1]}")
    return listed


def klayout_violations(lyrdb):
    """KLayout DRC items as (counted, density): density rules judge a whole chip's area."""
    try:
        database = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("DRC report: no items")
    descriptions = {
        category.findtext("name"): category.findtext("description") or ""
        for category in database.iter("category")
    }
    counted = density = 0
    for item in items:
        name = (item.findtext("category") or "").strip("'")
        description = descriptions.get(name, "").lower()
        if "density" in description or "coverage ratio" in description:
            density += 1
        else:
            counted += 1
    return counted, density


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0 or TOOL_ERROR.search(text):
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed (exit {result.returncode}), see {log}")
    return text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=1"]

    # Synthesis to route, then the kit's DRC deck
    run(make, work / "make.log")
    run(make + ["drc"], work / "drc.log")

    reports = work / "reports" / "ihp-sg13g2" / "bg_cal" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "bg_cal" / "base"
    results = work / "results" / "ihp-sg13g2" / "bg_cal" / "base"
    for needed in (reports / "5_route_drc.rpt", logs / "5_2_route.log", reports / "6_drc.lyrdb",
                   results / "6_final.odb"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    routed = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    drc, density = klayout_violations((reports / "6_drc.lyrdb").read_text())

    # Sign-off timing, one corner a session
    slack = {}
    electrical = 0
    antenna = None
    for corner, (liberty, rc_scale, check) in CORNERS.items():
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIB=str(liberty),
                   FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"), FLOW_RC_SCALE=rc_scale,
                   FLOW_SPEF=str(work / f"{corner}.spef"), FLOW_CHECK=check,
                   RCX_RULES=str(PLATFORM / "rcx_patterns.rules"))
        text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "timing.tcl")],
                   work / f"timing_{corner}.log", env)
        slack[corner] = figure(text, "slack")
        electrical += sum(int(figure(text, name)) for name in TIMING_COUNTS)
        antenna = int(figure(text, "antenna_violations"))
        die = (figure(text, "die_width_um"), figure(text, "die_height_um"))

    violations = routed + drc + antenna + electrical
    print(f"# counted: router {routed}, KLayout DRC {drc} (and {density} density items of a whole chip, "
          f"not counted), antenna {antenna}, slew, capacitance and fanout {electrical}")
    print(f"setup_slack_ns = {slack['slow']:.3f}")
    print(f"hold_slack_ns = {slack['fast']:.3f}")
    print(f"violations = {violations}")
    print(f"die_width_um = {die[0]:.2f}")
    print(f"die_height_um = {die[1]:.2f}")
    print(f"die_area_um2 = {die[0] * die[1]:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
