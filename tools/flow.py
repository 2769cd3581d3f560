#!/usr/bin/env python3
"""Chop controller through the stock OpenROAD flow, and its routed DRC and slack figures."""

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
DESIGN = "chop_control"
KIT_PREFIX = "sky130_fd_sc_hd__"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 20
TIMING_MINUTES = 3

# Slacks beyond this are OpenSTA's stand-in for no constrained path.
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def drc_violations(report_text, route_log_text):
    """Violations left after detailed routing.

    The route DRC report holds one 'violation type:' entry for each violation and is empty
    when there are none, so its count must agree with the last count in the route log.
    """
    reported = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            reported += 1
        elif not re.match(r"\s+(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"unread line in the route DRC report: {line!r}")

    logged = re.findall(r"Number of violations = (\d+)\.", route_log_text)
    if not logged:
        raise FlowError("the route log gives no violation count")
    if int(logged[-1]) != reported:
        raise FlowError(f"the route DRC report lists {reported} violations, the log {logged[-1]}")
    return reported


def worst_slacks(text):
    """Setup and hold slacks (ns) from one corner's report_worst_slack -max and -min."""
    slacks = {}
    for line in text.splitlines():
        match = re.match(r"worst slack (max|min) (\S+)$", line.strip())
        if not match:
            continue
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slacks:
            raise FlowError(f"{kind} slack given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unread slack: {line.strip()!r}") from None
        if not abs(value) < UNCONSTRAINED_NS:
            raise FlowError(f"{kind} slack {match.group(2)}: no constrained path")
        slacks[kind] = value
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"no {kind} slack in the timing report")
    return slacks


def netlist_cells(text):
    """Cell types and counts of a flat gate-level Verilog netlist; only kit cells may appear."""
    keywords = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
    cells = collections.Counter()
    for line in text.splitlines():
        match = re.match(r"\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\($", line)
        if not match or match.group(1) in keywords:
            continue
        cell = match.group(1)
        if not cell.startswith(KIT_PREFIX):
            raise FlowError(f"{cell} is not a cell of sky130_fd_sc_hd")
        cells[cell[len(KIT_PREFIX):]] += 1
    if not cells:
        raise FlowError("no cells in the netlist")
    return cells


def run(command, log, minutes, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} min; see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work,
                        help="WORK_HOME of the flow (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    # the stock flow, from synthesis on every time
    # Make alone would keep results that a changed config.mk or SDC should have replaced.
    for folder in ("objects", "results", "reports", "logs"):
        shutil.rmtree(work / folder / "sky130hd" / DESIGN, ignore_errors=True)
    env = dict(os.environ, NUM_CORES=str(args.cores))
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={LOGIC / 'config.mk'}", f"WORK_HOME={work}"],
        work / "make.log", FLOW_MINUTES, env)

    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    try:
        violations = drc_violations((reports / "5_route_drc.rpt").read_text(),
                                    (logs / "5_2_route.log").read_text())
        cells = netlist_cells((results / "1_2_yosys.v").read_text())
    except OSError as error:
        raise FlowError(str(error)) from None

    # one corner a session
    slacks = {}
    for corner, library in CORNERS.items():
        corner_env = dict(env, FLOW_CORNER=corner, CHOP_SDC=str(LOGIC / "constraint.sdc"),
                          FLOW_ODB=str(results / "6_final.odb"),
                          FLOW_SPEF=str(results / "6_final.spef"),
                          FLOW_LIB=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{library}")
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(LOGIC / "corner_timing.tcl")],
            log, TIMING_MINUTES, corner_env)
        slacks[corner] = worst_slacks(log.read_text())

    listing = ", ".join(f"{count} {cell}" for cell, count in sorted(cells.items()))
    print(f"synthesised: {sum(cells.values())} cells ({listing})")
    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
