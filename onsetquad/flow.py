"""The sequencer through the stock OpenROAD flow, and the figures of its routed layout."""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CHECKS = ROOT / "flow" / "checks.tcl"
DESIGN = "ihp-sg13g2/sequencer/base"
CORNERS = ("slow", "fast")
CORES = 2

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
ANTENNA = re.compile(r"Found (\d+) net violations")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that cannot give its figure."""


# timing reports

def parse_paths(text):
    """Paths of an OpenSTA report in full format: endpoint, corner, slack, and whether it borrows."""
    paths = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.M)
        corner = re.search(r"^Corner: (\S+)", block, re.M)
        slacks = SLACK.findall(block)
        if not endpoint or not corner or len(slacks) != 1:
            raise FlowError(f"unreadable path in timing report: {block.splitlines()[0]}")
        value, verdict = slacks[0]
        slack = float(value)
        if (verdict == "VIOLATED") != (slack < 0):
            raise FlowError(f"slack {value} marked {verdict} at {endpoint.group(1)}")
        paths.append({
            "endpoint": endpoint.group(1),
            "corner": corner.group(1),
            "slack": slack,
            "borrows": "time borrowed from endpoint" in block,
        })
    return paths


def worst_slack(text, corner):
    """Worst slack of one corner's report.

    A latch that borrows within its limit shows a slack of exactly zero at its D pin, and the borrowed
    time is checked again at the endpoints after the latch, so such a path is left out here. A
    borrow beyond the limit shows as negative slack and counts."""
    paths = parse_paths(text)
    if not paths:
        raise FlowError(f"no timed path in the {corner} report")
    for path in paths:
        if path["corner"] != corner:
            raise FlowError(f"path to {path['endpoint']} is timed at corner {path['corner']}, not {corner}")
    counted = [p["slack"] for p in paths if not (p["borrows"] and p["slack"] >= 0)]
    if not counted:
        raise FlowError(f"every path of the {corner} report borrows")
    return min(counted)


# layout checks

def count_drc(text):
    """Violations in a report of the detailed router's DRC check (an empty report is a clean layout)."""
    return len(re.findall(r"^violation type:", text, re.M))


def count_antennas(log):
    """Nets that break the antenna rules, from the log of check_antennas."""
    found = ANTENNA.findall(log)
    if len(found) != 1:
        raise FlowError("the check log has no single antenna count")
    return int(found[0])


def areas(metrics):
    """Die (area_um2), core and standard-cell areas in um2 from the flow's final metrics."""
    keys = {
        "area_um2": "finish__design__die__area",
        "core_area_um2": "finish__design__core__area",
        "cell_area_um2": "finish__design__instance__area__stdcell",
    }
    found = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise FlowError(f"the final metrics have no {key}")
        found[name] = float(value)
    return found


# running

def run(command, log, cwd, environment=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}:\n" + "\n".join(tail))


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"], work / "flow.log", work)

    environment = dict(os.environ, RESULTS_DIR=str(work / "results" / DESIGN), REPORTS_DIR=str(work / "reports" / DESIGN))
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(CHECKS)],
        work / "checks.log", work, environment)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    found = {}

    # An unannotated net would be timed without its wire, so any net that read_spef missed stops us.
    final_log = read(logs / "6_report.log")
    missed = re.findall(r"STA-16(?:48|50)", final_log)
    if missed:
        raise FlowError(f"read_spef missed {len(missed)} nets or pins of the final extraction")

    for check in ("setup", "hold"):
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = worst_slack(read(reports / f"final_{check}_{corner}.rpt"), corner)
        found[f"{check}_slack_ns"] = min(found[f"{check}_slack_{corner}_ns"] for corner in CORNERS)

    checks_log = read(work / "checks.log")
    if "final checks finished" not in checks_log:
        raise FlowError("the DRC and antenna checks did not finish")
    found["drc_violations"] = count_drc(read(reports / "final_drc.rpt"))
    found["antenna_violations"] = count_antennas(checks_log)
    found["violations"] = found["drc_violations"] + found["antenna_violations"]

    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable final metrics: {error}") from error
    found.update(areas(metrics))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="the flow's work folder (default $SIGNOFF_DIR/flow, else build/flow)")
    args = parser.parse_args(argv)
    if args.out:
        work = pathlib.Path(args.out)
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    start = time.monotonic()
    run_flow(work)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures(work).items():
        print(f"{name} = {value:.6g}")
    print(f"flow time: {wall:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU, on at most {CORES} cores")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.exit(f"flow: {error}")
