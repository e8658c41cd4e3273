#!/usr/bin/env python3
"""Sequencer place and route with ORFS."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
FOLDERS = ("logs", "objects", "reports", "results")

COMPLAINT = re.compile(r"^(Warning|Error|\[WARNING|\[ERROR).*$", flags=re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", flags=re.M)
ROUTE_PASS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", flags=re.M)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def parse_worst_slacks(text, corner):
    """Worst setup (max) and hold (min) slack in ns from one corner's timing log."""
    # Refuse any warning, because a name that matches nothing or a port without
    # a delay leaves paths untimed and the slack larger, not smaller.
    complaints = [match.group(0) for match in COMPLAINT.finditer(text)]
    if complaints:
        raise FlowError(f"{corner}: the timing log complains: " + "; ".join(complaints[:5]))
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{corner}: worst {kind} slack reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: unreadable worst {kind} slack '{value}'") from None
        if not math.isfinite(number):
            raise FlowError(f"{corner}: worst {kind} slack is {value}, so nothing was timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{corner}: no worst {kind} slack in the timing log")
    return {"setup": found["max"], "hold": found["min"]}


def worst_over_corners(slacks):
    """Smallest setup and hold slack over the corners, with the corner that gave each."""
    if not slacks:
        raise FlowError("no corner was timed")
    worst = {}
    for check in ("setup", "hold"):
        corner = min(slacks, key=lambda name: slacks[name][check])
        worst[check] = (slacks[corner][check], corner)
    return worst


def parse_route_violations(text):
    """Violations left by the detailed router's last pass before it completed."""
    done = list(ROUTE_DONE.finditer(text))
    if not done:
        raise FlowError("the route log does not say that detailed routing completed")
    passes = [match for match in ROUTE_PASS.finditer(text) if match.start() < done[-1].start()]
    if not passes:
        raise FlowError("the route log gives no violation count")
    value = passes[-1].group(1)
    if not value.isdigit():
        raise FlowError(f"unreadable violation count '{value}'")
    return int(value)


def orfs(work, *arguments):
    return ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"], "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=2", *arguments]


def child_environment():
    # Drop the calling make's flags, so that no variable of the project's
    # Makefile leaks into the flow's own make.
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def flow_variables(work, names):
    result = subprocess.run(orfs(work, *(f"print-{name}" for name in names)), cwd=work,
                            env=child_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"ORFS cannot read the configuration:\n{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS gives no value for {name}")
    return values


def run_flow(work):
    log_path = work / "flow.log"
    with open(log_path, "w") as output:
        process = subprocess.Popen(orfs(work), cwd=work, env=child_environment(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                log(f"stage {stage.group(2)}")
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {log_path}")


def time_corner(work, corner, liberty, results):
    paths = {"TIMING_LIBERTY": liberty, "TIMING_ODB": results / "6_final.odb",
             "TIMING_SPEF": results / "6_final.spef", "TIMING_SDC": SDC}
    for name, path in paths.items():
        if not pathlib.Path(path).is_file():
            raise FlowError(f"{corner}: missing {path}")
    environment = child_environment()
    environment.update({name: str(path) for name, path in paths.items()})
    log_path = work / f"timing_{corner}.log"
    with open(log_path, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"{corner}: openroad stopped with status {status}, see {log_path}")
    return parse_worst_slacks(log_path.read_text(), corner)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")).resolve()
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    if work == flow_home or flow_home in work.parents:
        raise FlowError(f"the work folder {work} lies inside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)

    # start from an empty work folder, so that no figure comes from an older run
    for folder in FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log(f"work folder {work}")

    # run the stock flow from RTL to the final layout
    run_flow(work)
    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    results = pathlib.Path(variables["RESULTS_DIR"])

    # read the detailed router's count
    route_log = pathlib.Path(variables["LOG_DIR"]) / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    violations = parse_route_violations(route_log.read_text())
    log(f"route violations {violations}")

    # time each corner in a session of its own
    slacks = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, got {libraries}")
        slacks[corner] = time_corner(work, corner, libraries[0], results)
        log(f"{corner} ({pathlib.Path(libraries[0]).stem}): setup slack {slacks[corner]['setup']} ns, "
            f"hold slack {slacks[corner]['hold']} ns")
    worst = worst_over_corners(slacks)

    print(f"setup_slack_ns = {worst['setup'][0]}")
    print(f"hold_slack_ns = {worst['hold'][0]}")
    print(f"route_violations = {violations}")
    log(f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        log(f"FAILED: {error}")
        sys.exit(1)
