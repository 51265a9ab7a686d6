#!/usr/bin/env python3
"""sar_cal through the stock ORFS flow on sky130hd, with its slacks and DRC count."""

import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sar_cal"
PLATFORM = "sky130hd"
FLOW_TIMEOUT = 900
LOG_TAIL = 40


class FlowError(Exception):
    pass


# report readers

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: missing") from None
    except json.JSONDecodeError as problem:
        raise FlowError(f"{path}: not JSON ({problem})") from None


def metric(metrics, key, path):
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def read_slacks(path):
    """Worst setup and hold slack in ns over the flow's corners."""
    metrics = read_json(path)
    return (metric(metrics, "finish__timing__setup__ws", path),
            metric(metrics, "finish__timing__hold__ws", path))


def read_route_violations(path):
    """Violations and antenna-violating nets left by detailed routing."""
    metrics = read_json(path)
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(metrics, key, path)
        if count != int(count) or count < 0:
            raise FlowError(f"{path}: {key} is {count}, not a count")
        counts.append(int(count))
    return tuple(counts)


def read_drc_violations(path):
    """Markers in KLayout's report database from the kit's DRC deck."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing") from None
    except ElementTree.ParseError as problem:
        raise FlowError(f"{path}: not a report database ({problem})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no item list")
    count = 0
    for item in items:
        if item.tag != "item" or item.find("category") is None:
            raise FlowError(f"{path}: unreadable item <{item.tag}>")
        count += 1
    return count


# flow run

def run_make(step, command, environment, log, deadline):
    # make runs in a session of its own, so that a time-out ends OpenROAD and KLayout too
    with open(log, "a") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=max(deadline - time.monotonic(), 1))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{step} still running when the flow's {FLOW_TIMEOUT} s ran out, "
                            f"see {log}") from None
    if returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{step} failed with exit {returncode}, see {log}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow")

    # Old results would let make skip steps, so this design's folders start empty.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    log = work / "flow.log"
    log.write_text("")
    deadline = time.monotonic() + FLOW_TIMEOUT
    run_make("flow", command, environment, log, deadline)
    run_make("make drc", command + ["drc"], environment, log, deadline)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        run_flow(work)
        setup, hold = read_slacks(logs / "6_report.json")
        route, antenna = read_route_violations(logs / "5_2_route.json")
        drc = read_drc_violations(reports / "6_drc.lyrdb")
    except FlowError as problem:
        raise SystemExit(f"sar_flow: {problem}") from None

    print(f"detailed routing left {route} violations and {antenna} antenna nets (5_2_route.json), "
          f"the kit's DRC deck found {drc} (6_drc.lyrdb)", file=sys.stderr)
    # Slacks are printed unrounded, so that -4e-5 cannot pass as -0.0000.
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"drc_violations = {route + antenna + drc}")


if __name__ == "__main__":
    main()
