#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WORK = os.path.join(ROOT, "build", "flow")
ORFS = os.path.join(WORK, "orfs")
STAGE = "ihp-sg13g2/ctrl/base"
RESULTS = os.path.join(ORFS, "results", STAGE)
LOGS = os.path.join(ORFS, "logs", STAGE)
REPORTS = os.path.join(ORFS, "reports", STAGE)
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"{os.path.basename(command[0])} exited with {status}, see {os.path.relpath(log, ROOT)}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} reads '{text}'")
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{what} reads '{text}', so nothing was timed")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        fail(f"{what} reads '{text}'")
    return int(text)


def figures(path):
    if not os.path.isfile(path):
        fail(f"{os.path.relpath(path, ROOT)} is missing")
    found = {}
    with open(path) as lines:
        for line in lines:
            key, _, value = line.strip().partition(" ")
            found[key] = value.strip()
    return found


def route_drc():
    metrics = os.path.join(LOGS, "5_2_route.json")
    report = os.path.join(REPORTS, "5_route_drc.rpt")
    for path in (metrics, report):
        if not os.path.isfile(path):
            fail(f"{os.path.relpath(path, ROOT)} is missing")
    with open(metrics) as source:
        errors = json.load(source).get("detailedroute__route__drc_errors")
    if not isinstance(errors, int):
        fail("the detailed route metrics have no drc_errors")
    with open(report) as source:
        listed = sum(1 for line in source if line.startswith("violation type"))
    if listed != errors:
        fail(f"the route's DRC report lists {listed} violations and its metrics {errors}")
    return errors


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")

    # yosys-abc hangs with a long TMPDIR where TERM is unset or dumb
    env = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp")

    # the top make's flags stay out of the flow's make
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)

    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    config = os.path.join(ROOT, "flow", "config.mk")
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={config}"],
        os.path.join(WORK, "flow.log"), env)

    # routed timing, one corner at a time
    timing = {}
    for corner, liberty in CORNERS.items():
        result = os.path.join(WORK, f"sta_{corner}.txt")
        corner_env = dict(env,
                          FLOW_RESULTS=RESULTS,
                          FLOW_LIBERTY=os.path.join(LIBERTY, liberty),
                          FLOW_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                          FLOW_FIGURES=result,
                          FLOW_ANTENNAS="1" if corner == "slow" else "0")
        run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
             os.path.join(ROOT, "flow", "sta.tcl")],
            os.path.join(WORK, f"sta_{corner}.log"), corner_env)
        timing[corner] = figures(result)

    setup = min(number(timing[c].get("setup", ""), f"{c} setup slack") for c in CORNERS)
    hold = min(number(timing[c].get("hold", ""), f"{c} hold slack") for c in CORNERS)
    electrical = sum(count(timing[c].get(kind, ""), f"{c} {kind} violations")
                     for c in CORNERS for kind in ("max_slew", "max_cap", "max_fanout"))
    antennas = count(timing["slow"].get("antenna", ""), "antenna violations")

    # routing DRC after detailed route, antenna nets, and slew, cap and fanout at both corners
    violations = route_drc() + antennas + electrical

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
