"""Tests for the figures of scripts/flow_sar.py on recorded and hand-written flow reports."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_sar"
SCRIPT = ROOT / "scripts" / "flow_sar.py"

spec = importlib.util.spec_from_file_location("flow_sar", SCRIPT)
flow_sar = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_sar)

CLEAN = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def case(name):
    return (CASES / name).read_text()


def corner(setup, hold, start_setup=0.2, start_hold=-0.1):
    return {"setup": setup, "hold": hold, "max_slew_violations": 0, "max_capacitance_violations": 0,
            "start_setup": start_setup, "start_hold": start_hold}


def printed(lines):
    return {name: float(value) for name, value in lines}


# known answers
def test_recorded_slow_corner():
    figures = flow_sar.timing_figures(case("timing_slow.log"))
    assert figures == {"setup": 4.1195, "hold": 0.6588,
                       "max_slew_violations": 0, "max_capacitance_violations": 0}


def test_recorded_cold_fast_corner():
    figures = flow_sar.timing_figures(case("timing_fast_cold.log"))
    assert figures == {"setup": 4.6117, "hold": 0.1565,
                       "max_slew_violations": 0, "max_capacitance_violations": 0}


def test_short_log_with_negative_hold():
    figures = flow_sar.timing_figures(case("timing_short.log"))
    assert figures["setup"] == 12.5
    assert figures["hold"] == -0.03
    assert figures["max_capacitance_violations"] == 2


def test_clean_route():
    assert flow_sar.route_violations(case("route_clean.json")) == CLEAN


def test_dirty_route_adds_antenna_nets():
    violations = flow_sar.route_violations(case("route_dirty.json"))
    assert printed(flow_sar.figures(violations, {"slow": corner(1.0, 1.0)}))["violations"] == 4


# worst over the corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    corners = {"slow": corner(4.1, 0.66), "fast": corner(4.7, -0.02)}
    timing = {name: corners[name] for name in order}
    figures = printed(flow_sar.figures(CLEAN, timing))
    assert figures["setup_slack_ns"] == 4.1
    assert figures["hold_slack_ns"] == -0.02
    assert figures["setup_slack_fast_ns"] == 4.7
    assert figures["hold_slack_slow_ns"] == 0.66


def test_three_corners_print_the_cold_hold_slack():
    timing = {"slow": corner(3.83, 0.64), "fast": corner(4.58, 0.17), "fast_cold": corner(4.61, 0.16)}
    figures = printed(flow_sar.figures(CLEAN, timing))
    assert figures["hold_slack_fast_cold_ns"] == 0.16
    assert figures["setup_slack_fast_cold_ns"] == 4.61
    assert figures["hold_slack_ns"] == 0.16
    assert figures["setup_slack_ns"] == 3.83


def test_start_window_is_the_widest_over_the_corners():
    timing = {"slow": corner(3.83, 0.64, 0.41, -0.12), "fast": corner(4.58, 0.17, 0.12, 0.02),
              "fast_cold": corner(4.61, 0.16, 0.15, 0.01)}
    figures = printed(flow_sar.figures(CLEAN, timing))
    assert figures["start_setup_ns"] == 0.41
    assert figures["start_hold_ns"] == 0.02
    assert figures["start_setup_fast_ns"] == 0.12
    assert figures["start_hold_slow_ns"] == -0.12


def test_corner_without_start_window_fails():
    timing = {"slow": {"setup": 1.0, "hold": 1.0, "max_slew_violations": 0, "max_capacitance_violations": 0}}
    with pytest.raises(KeyError):
        flow_sar.figures(CLEAN, timing)


@pytest.mark.parametrize("values", [(2.5, -1.0), (-1.0, 2.5)])
def test_worst_of_unequal_values(values):
    assert flow_sar.worst(values) == -1.0


def test_worst_of_nothing_fails():
    with pytest.raises(flow_sar.FlowError):
        flow_sar.worst([])


# reports that cannot be read
@pytest.mark.parametrize("name", [
    "timing_no_hold.log",
    "timing_unconstrained.log",
    "timing_garbled.log",
    "timing_warning.log",
    "timing_check_setup.log",
    "timing_picoseconds.log",
    "timing_output_delay.log",
])
def test_bad_timing_log(name):
    with pytest.raises(flow_sar.FlowError):
        flow_sar.timing_figures(case(name))


# START's window
def test_recorded_start_window():
    assert flow_sar.start_window(case("start_window_slow.log")) == {"start_setup": -0.3828, "start_hold": 0.8255}


def test_hand_written_start_window():
    text = "time 1ns\nstart_setup 0.2150\nstart_hold -0.0830\n"
    assert flow_sar.start_window(text) == {"start_setup": 0.215, "start_hold": -0.083}


@pytest.mark.parametrize("text", [
    "",
    "start_setup 0.2\nstart_hold 0.1\n",
    "time 1ns\nstart_setup 0.2\n",
    "time 1ns\nstart_setup 0.2\nstart_setup 0.3\nstart_hold 0.1\n",
    "time 1ns\nstart_setup nan\nstart_hold 0.1\n",
    "time 1ns\nstart_setup 0.2\nstart_hold 1e+30\n",
    "time 1ns\nstart_setup 0.2ns\nstart_hold 0.1\n",
    "time 1ns\nWarning: no paths\nstart_setup 0.2\nstart_hold 0.1\n",
    "time 1ns\nerror: 0 max paths from start, not one\n",
])
def test_bad_start_window(text):
    with pytest.raises(flow_sar.FlowError):
        flow_sar.start_window(text)


def test_empty_timing_log():
    with pytest.raises(flow_sar.FlowError):
        flow_sar.timing_figures("")


@pytest.mark.parametrize("name", ["route_no_drc.json", "route_cut.json"])
def test_bad_route_metrics(name):
    with pytest.raises(flow_sar.FlowError):
        flow_sar.route_violations(case(name))


@pytest.mark.parametrize("text", ["[]", '{"detailedroute__route__drc_errors": -1, '
                                         '"detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": "0", '
                                  '"detailedroute__antenna__violating__nets": 0}'])
def test_route_metrics_that_are_no_counts(text):
    with pytest.raises(flow_sar.FlowError):
        flow_sar.route_violations(text)


def test_missing_report():
    with pytest.raises(flow_sar.FlowError):
        flow_sar.read(CASES / "absent.log")


# the flow's own inputs
def test_timed_corners_are_the_repaired_ones():
    config = (ROOT / "flow" / "config.mk").read_text()
    corners = re.search(r"^export CORNERS = (.+)$", config, re.MULTILINE).group(1).split()
    assert corners == list(flow_sar.LIBERTY)
    for name in corners:
        files = re.search(rf"^export {name.upper()}_LIB_FILES = (\S+)$", config, re.MULTILINE).group(1)
        assert Path(files).name == flow_sar.LIBERTY[name]


def sdc_ports(sdc, command):
    """Bus and port names that the SDC gives a command on, through a variable or directly."""
    ports = r"\[get_ports (?:\{([^}]*)\}|(\w+))\]"
    found = re.findall(rf"^set (\w+) {ports}", sdc, re.MULTILINE)
    groups = {name: braced or single for name, braced, single in found}
    names = set()
    for line in sdc.splitlines():
        if not line.startswith(command):
            continue
        direct = re.search(ports, line)
        if direct:
            text = direct.group(1) or direct.group(2)
        else:
            text = groups[re.search(r"\$(\w+)", line).group(1)]
        names.update(re.sub(r"\[.*\]", "", port) for port in text.split())
    return names


def test_every_port_has_a_delay():
    rtl = (ROOT / "rtl" / "lux_sar.sv").read_text()
    sdc = (ROOT / "flow" / "lux_sar.sdc").read_text()
    inputs = set(re.findall(r"^\s*input\s+logic\s+(?:\[[^]]+\]\s*)?(\w+)", rtl, re.MULTILINE))
    outputs = set(re.findall(r"^\s*output\s+logic\s+(?:\[[^]]+\]\s*)?(\w+)", rtl, re.MULTILINE))
    assert {"en", "start", "bias_en", "latch_clk"} <= inputs | outputs
    assert sdc_ports(sdc, "set_input_delay") == inputs - {"clk"}
    assert sdc_ports(sdc, "set_output_delay") == outputs


# the script as a bench
def test_script_fails_without_flow(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
