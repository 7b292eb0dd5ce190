#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow for sky130hd, routed, then its violations, its worst
setup and hold slack over the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LIBS = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

REPORTED = ["route_drc", "unrouted_nets", "antenna_nets",
            "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


class FlowError(Exception):
    pass


def read_report(text):
    """Every figure of the report script, each exactly once and a number."""
    figures = {}
    for name in REPORTED:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one '{name} = X' line in the report, found {len(found)}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"'{name} = {found[0]}' is not a number") from None
    for name in REPORTED[:3]:
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise FlowError(f"'{name}' is not a count")
    return figures


def summarise(figures):
    """Violations summed; the worst slack over both corners."""
    return {
        "violations": int(figures["route_drc"] + figures["unrouted_nets"] + figures["antenna_nets"]),
        "setup_slack_ns": min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"]),
        "hold_slack_ns": min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"]),
    }


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))
    return Path(log).read_text()


def main():
    root = Path.cwd()
    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    libs = Path(os.environ["PDK_ROOT"]) / LIBS
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME, the OpenROAD flow scripts' folder, is not set")

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={root}/flow/config.mk", f"SKAVO_ROOT={root}",
         f"WORK_HOME={work}"], work / "make.log")

    results = work / "results/sky130hd/skavo_seq/base"
    env = dict(os.environ, FLOW_RESULTS=str(results),
               FLOW_REPORTS=str(work / "reports/sky130hd/skavo_seq/base"),
               SLOW_LIB=str(libs / SLOW_LIB), FAST_LIB=str(libs / FAST_LIB))
    report = run(["openroad", "-no_init", "-exit", str(root / "flow/report.tcl")], work / "report.log", env)
    figures = read_report(report)
    for name in REPORTED:
        print(f"{name}: {figures[name]:g}")

    for name, value in summarise(figures).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
