#!/usr/bin/env python3
"""Calibration controller through the stock OpenROAD flow"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "calibration" / "config.mk"
CONSTRAINTS = FLOW / "calibration" / "constraint.sdc"
TIMING = FLOW / "calibration" / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "calibration"
THREADS = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


# Reports

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations that the last pass of the detailed router left, from its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    if not found:
        raise ReportError("the detailed router printed no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise ReportError("the detailed router did not complete")
    return int(found[-1])


def _one(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines give the {what}, where one must")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"the {what} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"the {what} is {found[0]}, so no path is constrained")
    return value


def corner_figures(text):
    """Worst slacks (ns), electrical violations, cells and areas (um2) from one corner's timing report."""
    if _one(text, r"^unannotated_nets (\S+)\s*$", "count of nets without parasitics"):
        raise ReportError("some driven nets have no parasitics from the SPEF")
    return {
        "setup_slack_ns": _one(text, r"^worst slack max (\S+)\s*$", "worst setup slack"),
        "hold_slack_ns": _one(text, r"^worst slack min (\S+)\s*$", "worst hold slack"),
        "electrical_violations": int(_one(text, r"^electrical_violations (\S+)\s*$", "count of electrical violations")),
        "cells": int(_one(text, r"^cells (\S+)\s*$", "cell count")),
        "cell_area_um2": _one(text, r"^cell_area_um2 (\S+)\s*$", "cell area"),
        "die_area_um2": _one(text, r"^die_area_um2 (\S+)\s*$", "die area"),
    }


def worst(corners):
    """The figures of every corner and the worst slack over them, from {corner: corner_figures}."""
    if not corners:
        raise ReportError("no corner was timed")
    found = {}
    for corner, figures in corners.items():
        found[f"setup_slack_{corner}_ns"] = figures["setup_slack_ns"]
        found[f"hold_slack_{corner}_ns"] = figures["hold_slack_ns"]
    found["setup_slack_ns"] = min(figures["setup_slack_ns"] for figures in corners.values())
    found["hold_slack_ns"] = min(figures["hold_slack_ns"] for figures in corners.values())
    found["electrical_violations"] = max(figures["electrical_violations"] for figures in corners.values())
    first = next(iter(corners.values()))
    for name in ("cells", "cell_area_um2", "die_area_um2"):
        if any(figures[name] != first[name] for figures in corners.values()):
            raise ReportError(f"the corners disagree on {name}, so they did not read one layout")
        found[name] = first[name]
    return found


# Flow steps

def run_flow(flow_home, run, log):
    """Synthesis to the final report in the run folder's own WORK_HOME."""
    work = run / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=run, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return done.returncode, work


def time_corner(flow_home, work, corner, report):
    """One openroad session on the final layout with one corner's Liberty."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = os.environ | {
        "CALIBRATION_CORNER": corner,
        "CALIBRATION_LIBERTY": str(Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        "CALIBRATION_ODB": str(results / "6_final.odb"),
        "CALIBRATION_SPEF": str(results / "6_final.spef"),
        "CALIBRATION_SDC": str(CONSTRAINTS),
    }
    for name in ("CALIBRATION_ODB", "CALIBRATION_SPEF"):
        if not Path(environment[name]).is_file():
            raise ReportError(f"{environment[name]}: the flow wrote no such file")
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(TIMING)]
    with open(report, "w") as output:
        done = subprocess.run(command, cwd=report.parent, env=environment, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        raise ReportError(f"openroad stopped with exit code {done.returncode}; see {report}")
    return corner_figures(read_report(report))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.run or os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder:
        parser.error("give a run folder, or run under signoff with SIGNOFF_DIR set")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("FLOW_HOME must name the OpenROAD flow's folder", file=sys.stderr)
        return 2
    run = Path(folder).resolve()
    run.mkdir(parents=True, exist_ok=True)

    # Harden the block
    log = run / "flow.log"
    print(f"flow: {DESIGN} on {PLATFORM} with {THREADS} threads, log in {log}", flush=True)
    started = time.monotonic()
    code, work = run_flow(flow_home, run, log)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: took {(time.monotonic() - started) / 60:.1f} min, {(used.ru_utime + used.ru_stime) / 60:.1f} min of CPU",
          flush=True)
    if code:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: make stopped with exit code {code}; see {log}", file=sys.stderr)
        return 1

    # Read the router's count and time each corner alone
    try:
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read_report(logs / "5_2_route.log"))
        corners = {}
        for corner in LIBERTY:
            report = run / f"timing_{corner}.rpt"
            print(f"timing: {corner} corner, report in {report}", flush=True)
            corners[corner] = time_corner(flow_home, work, corner, report)
        figures = worst(corners) | {"route_violations": violations}
    except ReportError as error:
        print(f"calibration_flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
