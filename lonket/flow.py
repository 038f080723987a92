"""Sequencer flow figures"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "lonket_sequencer"
VARIANT = "base"
TARGET = "finish"

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
CORNER_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA gives a slack of about 1e30 where no path is timed, so anything
# beyond this is read as an unconstrained corner, never as a pass.
NO_PATH_NS = 1e6

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
STAGE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")
SYNTHESIS = re.compile(r"scripts/synth\.sh \S*/(\S+)\.tcl")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not a finite number")
    return value


def read_corner_slack(path):
    """Return {(corner, figure): slack in ns} from the flow's corner report, every pair present."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    slacks = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{count}"
        match = LINE.match(line)
        if not match:
            raise FlowError(f"{where}: unparsed line '{line}'")
        name, text = match.groups()
        corner, _, figure = name.partition(".")
        if corner not in CORNERS or figure not in SLACKS:
            raise FlowError(f"{where}: unknown figure '{name}'")
        if (corner, figure) in slacks:
            raise FlowError(f"{where}: '{name}' given twice")
        value = number(text, where)
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"{where}: {name} is {text}, so no path is timed at {corner}")
        slacks[corner, figure] = value

    # every corner must be there
    missing = [f"{corner}.{figure}" for corner in CORNERS for figure in SLACKS
               if (corner, figure) not in slacks]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return slacks


def worst_slack(slacks):
    """Return {figure: worst slack over the corners}."""
    return {figure: min(slacks[corner, figure] for corner in CORNERS) for figure in SLACKS}


def read_route_violations(path):
    """Return the detailed router's final violation count from its metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {ROUTE_METRIC} is {value!r}, not a count")
    return value


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


def figures(work):
    """Return the three flow figures from a finished run under work."""
    reports, logs = folders(work)
    slacks = read_corner_slack(reports / CORNER_REPORT)
    for corner in CORNERS:
        for figure in SLACKS:
            print(f"flow: {corner} {figure} = {slacks[corner, figure]:.4f}", file=sys.stderr)
    return {**worst_slack(slacks), "route_violations": read_route_violations(logs / ROUTE_METRICS)}


def run_flow(work):
    """Run the stock flow from scratch under work, reporting each stage on stderr."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile}: missing")

    # start clean, so that no report of an earlier run is read
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    runtime = work / "runtime"
    runtime.mkdir(parents=True)
    runtime.chmod(0o700)

    # Qt writes its runtime files under XDG_RUNTIME_DIR when the final report
    # saves its pictures, so that is kept inside the work folder too.
    environment = dict(os.environ, XDG_RUNTIME_DIR=str(runtime))
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", TARGET]
    log_path = work / "flow.log"
    print(f"flow: {' '.join(command)}", file=sys.stderr)
    print(f"flow: log in {log_path}", file=sys.stderr)

    # run make in the work folder, which takes any stray file
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise FlowError(f"make did not start ({error})") from None
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            synthesis = SYNTHESIS.search(line)
            if stage:
                name = f"{stage.group(2)} ({stage.group(1)})"
            elif synthesis:
                name = f"synthesis ({synthesis.group(1)})"
            else:
                continue
            print(f"flow: {time.monotonic() - start:5.0f} s  {name}", file=sys.stderr, flush=True)
        status = process.wait()
    print(f"flow: make ended with {status} after {time.monotonic() - start:.0f} s", file=sys.stderr)

    if status != 0:
        tail = log_path.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make {TARGET} failed with exit status {status}, see {log_path}")


def main(work=WORK):
    try:
        run_flow(work)
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
