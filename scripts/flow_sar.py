#!/usr/bin/env python3
"""lux_sar through the stock OpenROAD flow on sky130hd, timed at its slow, fast and cold fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "flow"
DESIGN = "lux_sar"
PLATFORM = "sky130hd"
THREADS = 2
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# A slack this large means that no path was timed.
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name} is {value!r}, not a count")
    return value


def route_violations(text):
    """Detailed routing's DRC errors and nets that break the antenna rule, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError("the route metrics are not a table")
    missing = [name for name in ROUTE_METRICS if name not in metrics]
    if missing:
        raise FlowError(f"the route metrics lack {', '.join(missing)}")
    return {name: count(metrics[name], name) for name in ROUTE_METRICS}


def session_checked(text, what):
    """Fails on a warning or error of the timing session, or on a time unit other than ns."""
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(\[?(warning|error)\b)", line, re.IGNORECASE)]
    if problems:
        raise FlowError(f"the {what} session complained: {problems[0].strip()}")
    if not re.search(r"^\s*time 1ns$", text, re.MULTILINE):
        raise FlowError(f"the {what} log does not give its time unit as 1ns")


def one_time(text, pattern, what, name):
    """The one time in ns that pattern finds in the log, which must time a path."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the {what} log has {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"cannot read {name} {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"{name} {found[0]} times no path")
    return value


def timing_figures(text):
    """Worst setup and hold slack in ns and the electrical violations, from one corner's timing log."""
    session_checked(text, "timing")

    checks = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if checks is None:
        raise FlowError("the timing log has no check_setup section")
    if checks.group(1).strip():
        raise FlowError(f"check_setup found: {checks.group(1).strip().splitlines()[0]}")

    figures = {
        "setup": one_time(text, r"^worst slack max (\S+)$", "timing", "the worst setup slack"),
        "hold": one_time(text, r"^worst slack min (\S+)$", "timing", "the worst hold slack"),
    }
    for key in ("max_slew_violations", "max_capacitance_violations"):
        found = re.findall(rf"^{key} (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing log has {len(found)} counts of {key}, not one")
        figures[key] = int(found[0])
    return figures


def start_window(text):
    """START's setup and hold at the pin in ns, from one corner's start-window log."""
    session_checked(text, "start-window")
    return {key: one_time(text, rf"^{key} (\S+)$", "start-window", key) for key in ("start_setup", "start_hold")}


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def figures(violations, timing):
    """The printed figures, worst over the corners last."""
    lines = [
        ("drc_errors", violations["detailedroute__route__drc_errors"]),
        ("antenna_nets", violations["detailedroute__antenna__violating__nets"]),
        ("violations", sum(violations.values())),
    ]
    per_corner = (("setup_slack", "setup"), ("hold_slack", "hold"), ("start_setup", "start_setup"),
                  ("start_hold", "start_hold"))
    for name, key in per_corner:
        for corner, corner_figures in timing.items():
            lines.append((f"{name}_{corner}_ns", f"{corner_figures[key]:.4f}"))
    electrical = sum(f["max_slew_violations"] + f["max_capacitance_violations"] for f in timing.values())
    lines.append(("electrical_violations", electrical))
    lines.append(("setup_slack_ns", f"{worst(f['setup'] for f in timing.values()):.4f}"))
    lines.append(("hold_slack_ns", f"{worst(f['hold'] for f in timing.values()):.4f}"))
    # START's window at the pin is the widest over the corners
    lines.append(("start_setup_ns", f"{max(f['start_setup'] for f in timing.values()):.4f}"))
    lines.append(("start_hold_ns", f"{max(f['start_hold'] for f in timing.values()):.4f}"))
    return lines


def required_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} does not name a folder")
    return Path(value)


def run(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from None


def route(run_dir, flow_home):
    """Runs the stock flow from a fresh work folder, which make would otherwise reuse."""
    for name in ("config.mk", "lux_sar.sdc", "timing.tcl", "start_window.tcl"):
        shutil.copy(INPUTS / name, run_dir / name)
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={run_dir / 'config.mk'}", f"WORK_HOME={work}",
               f"LUX_ROOT={ROOT}", f"NUM_CORES={THREADS}", "finish"]
    run(command, run_dir / "flow.log", os.environ.copy(), ROOT)
    return work / "results" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base"


def time_corner(run_dir, results, liberty, corner):
    env = os.environ.copy()
    env.update(LUX_LIBERTY=str(liberty), LUX_RESULTS=str(results), LUX_SDC=str(run_dir / "lux_sar.sdc"))
    figures = {}
    for script, read_figures in (("timing", timing_figures), ("start_window", start_window)):
        log = run_dir / f"{script}_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(run_dir / f"{script}.tcl")],
            log, env, run_dir)
        figures.update(read_figures(read(log)))
    return figures


def main():
    flow_home = required_path("FLOW_HOME")
    library = required_path("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    run_dir.mkdir(parents=True, exist_ok=True)

    results, logs = route(run_dir, flow_home)
    violations = route_violations(read(logs / "5_2_route.json"))
    timing = {corner: time_corner(run_dir, results, library / name, corner) for corner, name in LIBERTY.items()}

    for name, value in figures(violations, timing):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow_sar: {error}", file=sys.stderr)
        sys.exit(1)
