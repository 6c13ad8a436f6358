#!/usr/bin/env python3
"""Requantizer through the stock OpenROAD flow: routing violations and slack at the slow and fast corners."""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "dq_requant"
WORK = ROOT / "build" / "logic_flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "dq_requant" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "dq_requant" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "dq_requant" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


def worst_slack(text):
    """Least slack of every path in an OpenSTA report_checks report."""
    found = SLACK.findall(text)
    if not found:
        raise ValueError("no slack in the timing report")
    if len(found) != text.count("slack ("):
        raise ValueError("a slack line of the timing report cannot be read")
    for value, verdict in found:
        if (float(value) < 0) != (verdict == "VIOLATED"):
            raise ValueError(f"slack {value} reported as {verdict}")
    return min(float(value) for value, _ in found)


def route_violations(drc_report, route_log):
    """Violations in the detailed router's last report, which must agree with its log."""
    counted = len(VIOLATION.findall(drc_report))
    logged = ROUTER_COUNT.findall(route_log)
    if not logged:
        raise ValueError("the router's log gives no violation count")
    if int(logged[-1]) != counted:
        raise ValueError(f"the router logged {logged[-1]} violations and its report lists {counted}")
    return counted


def run(command, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        print(Path(log).read_text()[-3000:])
        raise SystemExit(f"{command[0]} failed with exit {status}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=1", "route"],
        WORK / "flow.log")

    # ROUTING
    drc_report = REPORTS / "5_route_drc.rpt"
    route_log = LOGS / "5_2_route.log"
    if not drc_report.exists() or not route_log.exists():
        raise SystemExit("the router left no report or log")
    violations = route_violations(drc_report.read_text(), route_log.read_text())

    # TIMING, ONE CORNER A SESSION
    slack = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, ODB=str(RESULTS / "5_route.odb"), LIBERTY=str(platform / "lib" / liberty),
                   SDC=str(FLOW / "constraint.sdc"), RCX_RULES=str(platform / "rcx_patterns.rules"),
                   OUT=str(WORK), CORNER=corner)
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")], WORK / f"sta_{corner}.log", env)
        for check in ("setup", "hold"):
            report = WORK / f"{corner}_{check}.rpt"
            if not report.exists():
                raise SystemExit(f"no {check} report at the {corner} corner")
            try:
                slack[check, corner] = worst_slack(report.read_text())
            except ValueError as error:
                raise SystemExit(f"{report}: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {used.ru_utime + used.ru_stime:.0f} CPU seconds")
    print(f"route_violations = {violations}")
    for corner in LIBERTY:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slack[check, corner]:.3f}")


if __name__ == "__main__":
    sys.exit(main())
