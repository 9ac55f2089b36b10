# sar_cal flow and timing

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, print_figures, progress, run  # noqa: E402

WORK = Path("build/flow")
RESULTS = WORK / "results/ihp-sg13g2/sar_cal/base"
ROUTE_METRICS = WORK / "logs/ihp-sg13g2/sar_cal/base/5_2_route.json"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise MeasureError(f"the route metrics hold no violation count (found {count!r})")
    return count


def worst_slacks(text):
    """Worst setup and hold slack in ns, from report_worst_slack."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise MeasureError(f"the worst {kind} slack is reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise MeasureError(f"the worst {kind} slack is not a number: {value}") from None
        # INF means that no path was timed
        if not math.isfinite(found[kind]):
            raise MeasureError(f"the worst {kind} slack is {value}")
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"the report has no worst {kind} slack")
    return found["max"], found["min"]


def tool(command, log, env=None):
    with open(log, "w") as file:
        status = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise MeasureError(f"{command[0]} stopped with exit {status}, log in {log}")


def run_flow(flow_home):
    # Start from an empty folder, so that no report of an earlier run is read
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    progress(f"flow: RTL to filled GDS with {THREADS} threads, log in {WORK}/flow.log")
    env = dict(os.environ, NUM_CORES=str(THREADS))
    tool(["make", "-C", flow_home,
          f"DESIGN_CONFIG={os.path.abspath('flow/config.mk')}",
          f"WORK_HOME={os.path.abspath(WORK)}"],
         WORK / "flow.log", env)

    for name in ("6_final.gds", "6_final.v", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise MeasureError(f"the flow wrote no {RESULTS / name}")


def corner_slacks(flow_home, corner):
    # Load one Liberty corner in each session
    progress(f"flow: timing at the {corner} corner, log in {WORK}/slack_{corner}.log")
    env = dict(os.environ,
               SLACK_LIBERTY=f"{flow_home}/platforms/ihp-sg13g2/lib/{LIBERTY[corner]}",
               SLACK_RESULTS=str(RESULTS),
               SLACK_SDC="flow/sar_cal.sdc")
    log = WORK / f"slack_{corner}.log"
    tool(["sta", "-no_init", "-no_splash", "-exit", "flow/slack.tcl"], log, env)
    return worst_slacks(log.read_text())


def main(argv):
    os.chdir(ROOT)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError("FLOW_HOME does not hold the OpenROAD flow")

    run_flow(flow_home)

    progress(f"flow: reading {ROUTE_METRICS}")
    try:
        violations = route_violations(ROUTE_METRICS.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {ROUTE_METRICS}: {error.strerror}") from None

    figures = {"route_violations": violations}
    for corner in ("slow", "fast"):
        setup, hold = corner_slacks(flow_home, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    print_figures(figures)


if __name__ == "__main__":
    run(main, sys.argv[1:])
