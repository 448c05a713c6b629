# ==============================================================================
# flow.py   stock OpenROAD flow of the phase logic
# ==============================================================================
"""A flow that fails or leaves a figure unread raises FlowError."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "logic/flow/config.mk"
WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "phase_logic"
CORNERS = ("slow", "fast")
MAX_CORES = 4
TIMEOUT_S = 3600

# Routing metrics
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"

# Per-corner query on the final layout, run inside the flow's environment.
# The 6_final.sdc written by the flow keeps the derate and the propagated clock.
CORNER_QUERY = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  foreach {check sense} {setup -max hold -min} {
    puts [format "corner_slack %s %s %.4f" $corner $check [worst_slack $sense -corner $corner]]
  }
}
"""

ERROR_LINE = re.compile(r"\[ERROR [A-Z]+-\d+\]|^Error|\*\*\*")
SLACK_LINE = re.compile(r"corner_slack (\S+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------
def parse_corner_slacks(log):
    """{(corner, check): slack_ns} from the corner query's output."""
    slacks = {}
    for line in log.splitlines():
        if not line.startswith("corner_slack"):
            continue
        found = SLACK_LINE.fullmatch(line.strip())
        if not found:
            raise FlowError(f"garbled slack line: {line.strip()!r}")
        corner, check, value = found[1], found[2], float(found[3])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack at the {corner} corner is {value:g}: no constrained path")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at the {corner} corner is printed twice")
        slacks[(corner, check)] = value
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """The least slack of one check over the corners, each of which must be there."""
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack for the {', '.join(missing)} corner")
    return min(slacks[(corner, check)] for corner in corners)


def route_violations(metrics):
    """Detailed-routing DRC errors plus nets that break the antenna rule."""
    total = 0
    for key in (DRC_METRIC, ANTENNA_METRIC):
        if key not in metrics:
            raise FlowError(f"routing metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"routing metric {key} is not a count: {value!r}")
        total += value
    return total


def read_metrics(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise FlowError(f"{path} was not written")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


# ------------------------------------------------------------------------------
# Running the flow
# ------------------------------------------------------------------------------
def flow_home():
    home = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (home / "Makefile").exists():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home}")
    return home


def make(home, targets, log_path, extra=()):
    cores = min(len(os.sched_getaffinity(0)), MAX_CORES)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"FLOW_HOME={home}", f"NUM_CORES={cores}", *extra, *targets]
    # Yosys's abc writes its scratch files under TMPDIR.
    environment = os.environ | {"TMPDIR": "/tmp", "FLOW_HOME": str(home)}
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise FlowError("make is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(targets)} ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
        detail = errors[0].strip() if errors else f"exit {done.returncode}"
        raise FlowError(f"make {' '.join(targets)} failed: {detail}; see {log_path}")
    return log


def run():
    home = flow_home()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"

    start = time.monotonic()
    make(home, ["finish"], WORK / "flow.log")
    elapsed = time.monotonic() - start

    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {name}")

    query = WORK / "corner_slack.tcl"
    query.write_text(CORNER_QUERY)
    log = make(home, ["run"], WORK / "corner_slack.log",
               extra=[f"RUN_SCRIPT={query}", "RUN_LOG_NAME_STEM=7_corner_slack"])
    slacks = parse_corner_slacks(log)

    figures = {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "route_violations": route_violations(read_metrics(logs / "5_2_route.json")),
    }
    return figures, slacks, elapsed


def main():
    try:
        figures, slacks, elapsed = run()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in sorted(slacks.items()):
        print(f"flow: {check} slack at the {corner} corner {value:.4f} ns", file=sys.stderr)
    print(f"flow: finished in {elapsed:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
