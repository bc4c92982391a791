"""Tests for scripts/core_ratios.py on the schematic core and small hand-written netlists."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_ratios"
SCRIPT = ROOT / "scripts" / "core_ratios.py"
SCHEMATIC = ROOT / "spice" / "lux_fgcore.spice"

spec = importlib.util.spec_from_file_location("core_ratios", SCRIPT)
core_ratios = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_ratios)

# 3 x 3 um unit at nominal, 2 fF/um2 on 3.15 um squared, and the half unit
MIM_UNIT = 2e-15 * 3.15 * 3.15
HALF_UNITS = 2.23 * 2.225 / 3.15 ** 2
ROUND_UNIT = 20e-15
ENV = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CAP"}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=ENV)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def figures_of(name, cap="typ"):
    return core_ratios.core_figures(core_ratios.gate_capacitances(CASES / name, cap))


def ideal_caps(unit=ROUND_UNIT):
    caps = {("fga", "pin"): 248 * unit, ("fga", "pg3"): 8 * unit, ("fga", "vss"): unit,
            ("fga", "ph"): unit / 2, ("fgd", "vss"): 488 * unit, ("fgd", "pt0"): unit / 2}
    for j in range(8):
        caps[("fga", f"pb{j}")] = 2 ** j * unit
    for j in range(3):
        caps[("fga", f"pg{j}")] = 2 ** j * unit
    for j in range(1, 6):
        caps[("fgd", f"pt{j}")] = 2 ** (j - 1) * unit
    return caps


# value reading
def test_values_with_suffixes():
    read = core_ratios.parse_value
    assert read("1.5fF") == pytest.approx(1.5e-15)
    assert read("200a") == pytest.approx(2e-16)
    assert read("2MEG") == pytest.approx(2e6)
    assert read("2m") == pytest.approx(2e-3)
    assert read(".5p") == pytest.approx(5e-13)
    assert read("1e-15") == pytest.approx(1e-15)


def test_mim_unit_at_nominal_and_corners():
    assert core_ratios.mim_capacitance(3, 3) == pytest.approx(19.845e-15)
    assert core_ratios.mim_capacitance(3, 3, cap="low") == pytest.approx(1.78e-15 * 3.055 ** 2)
    assert core_ratios.mim_capacitance(3, 3, 4, cap="high") == pytest.approx(4 * 2.23e-15 * 3.245 ** 2)


# schematic
def test_schematic_is_exact():
    result = run(SCHEMATIC)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["ratio_error_pct"] == [0.0]
    assert figures["carry_excess_units"] == [0.0] * 7
    assert figures["carry_worst_units"] == [0.0]
    assert figures["gain_units"] == [1.0, 2.0, 4.0, 8.0]
    assert figures["trim_units"] == pytest.approx([0.5, 1, 2, 4, 8, 16], abs=1e-4)


def test_schematic_unit_and_half_unit():
    caps = core_ratios.gate_capacitances(SCHEMATIC, "typ")
    figures = core_ratios.core_figures(caps)
    assert figures["unit_f"] == pytest.approx(MIM_UNIT)
    assert figures["half_f"] == pytest.approx(MIM_UNIT / 2, rel=2e-4)
    assert caps[("fgd", "vss")] == pytest.approx(488 * MIM_UNIT, rel=1e-6)
    assert caps[("fgd", "pt0")] == pytest.approx(HALF_UNITS * MIM_UNIT, rel=1e-6)
    assert ("fga", "pt5") not in caps
    assert ("fgd", "pg0") not in caps


def test_schematic_couplings():
    couplings = core_ratios.core_couplings(SCHEMATIC, "typ")
    assert couplings["c_in"] == pytest.approx(256 * MIM_UNIT)
    assert couplings["c_in_gate"] == pytest.approx(256 * MIM_UNIT)
    assert couplings["gain"] == pytest.approx([MIM_UNIT * 2 ** k for k in range(4)])
    assert couplings["trim"] == pytest.approx([-HALF_UNITS * MIM_UNIT] + [-MIM_UNIT * 2 ** k for k in range(5)])


# known parasitics
def test_known_ratio_and_carries():
    figures = figures_of("parasitic.spice")
    assert figures["unit_f"] == pytest.approx(MIM_UNIT)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (256 / 256.275 - 1), rel=1e-6)
    assert figures["carry_excess_units"] == pytest.approx(
        [0, 0.075, -0.075, -0.075, -0.075, -0.075, 0.125], abs=1e-9)
    assert figures["carry_worst_units"] == pytest.approx(0.125, abs=1e-9)
    assert figures["terminating_excess_units"] == pytest.approx(0.05, abs=1e-9)


def test_known_case_printed():
    result = run(CASES / "parasitic.spice", "--cap", "typ")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["ratio_error_pct"] == [-0.1073]
    assert figures["carry_excess_units"] == [0.0, 0.075, -0.075, -0.075, -0.075, -0.075, 0.125]
    assert figures["carry_worst_units"] == [0.125]
    assert figures["terminating_excess_units"] == [0.05]


# wiring on the trim plates
# 0.512 unit on PG3 makes C_IN 256.512 units, so the extracted unit is 1.002 drawn units
TRIM_UNIT = 1.002


def test_known_gain_and_trim_units():
    figures = figures_of("trim.spice")
    assert figures["unit_f"] == pytest.approx(TRIM_UNIT * MIM_UNIT)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (256.512 / (255 + TRIM_UNIT) - 1), rel=1e-9)
    assert figures["gain_units"] == pytest.approx(
        [1.1 / TRIM_UNIT, 1.95 / TRIM_UNIT, 4 / TRIM_UNIT, 8.512 / TRIM_UNIT], rel=1e-9)
    assert figures["trim_units"] == pytest.approx(
        [HALF_UNITS / TRIM_UNIT, 1 / TRIM_UNIT, 1.8 / TRIM_UNIT, 4 / TRIM_UNIT, 8 / TRIM_UNIT,
         16.16 / TRIM_UNIT], rel=1e-9)


def test_known_trim_case_printed():
    result = run(CASES / "trim.spice", "--cap", "typ")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["gain_units"] == [1.0978, 1.9461, 3.992, 8.495]
    assert figures["trim_units"] == [0.4991, 0.998, 1.7964, 3.992, 7.984, 16.1277]


def test_trim_couplings_are_active_less_dummy():
    couplings = core_ratios.core_couplings(CASES / "trim.spice", "typ")
    assert couplings["c_in"] == pytest.approx(256.512 * MIM_UNIT)
    assert couplings["c_in_gate"] == pytest.approx(256.512 * MIM_UNIT)
    assert couplings["gain"] == pytest.approx([1.1 * MIM_UNIT, 1.95 * MIM_UNIT, 4 * MIM_UNIT, 8.512 * MIM_UNIT])
    assert couplings["trim"] == pytest.approx(
        [-HALF_UNITS * MIM_UNIT, -MIM_UNIT, -1.8 * MIM_UNIT, -4 * MIM_UNIT, -8 * MIM_UNIT, -16.16 * MIM_UNIT])
    assert couplings["bits"] == pytest.approx([MIM_UNIT * 2 ** k for k in range(8)])


def test_gain_bit_3_counts_in_c_in():
    caps = ideal_caps()
    caps[("fga", "pg3")] += 0.256 * ROUND_UNIT
    figures = core_ratios.core_figures(caps)
    assert figures["unit_f"] == pytest.approx(1.001 * ROUND_UNIT)
    assert figures["gain_units"][3] == pytest.approx(8.256 / 1.001)
    assert core_ratios.model_couplings(caps)["c_in"] == pytest.approx(256.256 * ROUND_UNIT)


def test_dummy_coupling_counts_against_its_bit():
    figures = figures_of("dummy.spice")
    assert figures["ratio_error_pct"] == pytest.approx(100 * (256 / 255.95 - 1), rel=1e-6)
    assert figures["carry_excess_units"] == pytest.approx(
        [0, 0, 0, 0, -0.05, 0.05, 0.05], abs=1e-9)


def test_unit_is_taken_from_c_in():
    caps = ideal_caps()
    caps[("fga", "pb7")] += 0.1 * ROUND_UNIT
    figures = core_ratios.core_figures(caps)
    assert figures["unit_f"] == pytest.approx(ROUND_UNIT)
    assert figures["carry_excess_units"][-1] == pytest.approx(0.1, rel=1e-9)


def test_doubled_bit_is_caught():
    caps = ideal_caps()
    caps[("fga", "pb4")] *= 2
    figures = core_ratios.core_figures(caps)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (256 / 272 - 1), rel=1e-9)
    assert figures["carry_excess_units"][3] == pytest.approx(16)
    assert figures["carry_excess_units"][4] == pytest.approx(-16)


# worst carry, signed
def test_worst_negative_after_positive():
    caps = ideal_caps()
    caps[("fga", "pb1")] += 0.05 * ROUND_UNIT
    caps[("fga", "pb6")] += 0.03 * ROUND_UNIT
    figures = core_ratios.core_figures(caps)
    assert figures["carry_excess_units"][0] == pytest.approx(0.05)
    assert figures["carry_worst_units"] == pytest.approx(-0.08)


def test_worst_positive_after_negative():
    caps = ideal_caps()
    caps[("fga", "pb1")] -= 0.05 * ROUND_UNIT
    caps[("fga", "pb7")] += 0.03 * ROUND_UNIT
    figures = core_ratios.core_figures(caps)
    assert figures["carry_excess_units"][0] == pytest.approx(-0.05)
    assert figures["carry_worst_units"] == pytest.approx(0.08)


# netlists it refuses
@pytest.mark.parametrize("name, reason", [
    ("missing.spice", "cannot read"),
    ("no_cell.spice", "no subcircuit lux_fgcore"),
    ("no_fga.spice", "no net fga"),
    ("no_plate.spice", "no capacitance between fga and PB3"),
    ("bad_value.spice", "cannot read the value"),
    ("mult.spice", "mult=248"),
    ("no_gain.spice", "no capacitance between fga and PG1"),
    ("no_trim.spice", "no capacitance between fgd and PT4"),
    ("trim_on_active.spice", "fga couples more to PT2 than fgd does"),
    ("no_trims.spice", "no capacitance between fga and PG0"),
])
def test_bad_netlist_fails(name, reason):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert reason in result.stderr
