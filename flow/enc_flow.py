#!/usr/bin/env python3
"""Stock OpenROAD flow on alltap_enc (sky130hd), then its violations, slacks and power as figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
STAGE = "sky130hd/alltap_enc/base"


class ReportError(RuntimeError):
    pass


def find_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    try:
        return float(found[-1])
    except ValueError:
        raise ReportError(f"{what} is not a number: {found[-1]!r}") from None


def route_violations(log_text):
    """DRC violations left by the detailed router, from its last count in the route log."""
    return int(find_number(r"Number of violations = (\S+?)\.?$", log_text, "detailed-route violation count"))


def corner_slacks(report_text):
    """(setup, hold) worst slack in ns from one corner's session."""
    setup = find_number(r"^worst slack max (\S+)$", report_text, "setup slack")
    hold = find_number(r"^worst slack min (\S+)$", report_text, "hold slack")
    return setup, hold


def antenna_violations(report_text):
    nets = find_number(r"Found (\S+) net violations", report_text, "antenna net count")
    pins = find_number(r"Found (\S+) pin violations", report_text, "antenna pin count")
    return int(max(nets, pins))


def unrouted_nets(report_text):
    return int(find_number(r"^unrouted nets (\S+)$", report_text, "unrouted net count"))


def logic_cells(report_text):
    return int(find_number(r"^logic cells (\S+)$", report_text, "cell count"))


def total_power_uw(report_text):
    """Total power in uW from report_power's table."""
    return 1e6 * find_number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report_text, "total power")


def worst(values):
    if not values:
        raise ReportError("no corner reported a slack")
    return min(values)


def figures(route_log, corner_reports):
    """Figures of the rows from the route log and the reports of the slow, fast and typical sessions."""
    slacks = {corner: corner_slacks(corner_reports[corner]) for corner in ("slow", "fast")}
    typical = corner_reports["typical"]
    drc = route_violations(route_log)
    antenna = antenna_violations(typical)
    unrouted = unrouted_nets(typical)
    return {
        "violations": drc + antenna + unrouted,
        "setup_slack_ns": worst([setup for setup, _ in slacks.values()]),
        "hold_slack_ns": worst([hold for _, hold in slacks.values()]),
        "power_uw": total_power_uw(typical),
    }, {"drc": drc, "antenna": antenna, "unrouted": unrouted, "slacks": slacks,
        "cells": logic_cells(typical)}


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode:
        raise SystemExit(f"{command[0]} failed, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--keep", action="store_true", help="reuse the results of an earlier run")
    args = parser.parse_args()

    build = Path(args.build)
    if build.exists() and not args.keep:
        shutil.rmtree(build)
    build.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")

    start = time.monotonic()
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}"],
        build / "log", cwd=build, env=environment)
    flow_seconds = time.monotonic() - start
    results = build / "results" / STAGE

    # switching activity of the routed netlist, which is also checked against the count
    cells = LIB_DIR.parent / "verilog"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-o", "activity.vvp",
         "-s", "alltap_enc_activity_tb", str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
         str(results / "6_final.v"), str(FLOW / "activity_tb.sv")], build / "activity_build.log", cwd=build)
    run(["vvp", "-n", "activity.vvp"], build / "activity.log", cwd=build)
    mismatches = int(find_number(r"^gate-level mismatches (\S+)$", (build / "activity.log").read_text(),
                                 "gate-level check"))
    if mismatches:
        raise SystemExit(f"routed netlist gave {mismatches} wrong codes, see {build / 'activity.log'}")

    reports = {}
    for corner, liberty in LIBERTY.items():
        log = build / f"report_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], log, cwd=build,
            env=dict(environment, ENC_CORNER=corner, ENC_LIBERTY=str(LIB_DIR / liberty),
                     ENC_RESULTS=str(results), ENC_VCD="activity.vcd"))
        reports[corner] = log.read_text()

    route_log = (build / "logs" / STAGE / "5_2_route.log").read_text()
    values, parts = figures(route_log, reports)
    for corner, (setup, hold) in parts["slacks"].items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"violations: {parts['drc']} DRC, {parts['antenna']} antenna, {parts['unrouted']} unrouted nets")
    print(f"standard cells without fill and taps: {parts['cells']}; flow {flow_seconds:.0f} s")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        print(f"flow report unreadable: {error}", file=sys.stderr)
        sys.exit(1)
