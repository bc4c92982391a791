"""Tests for scripts/datasheet_plots.py on small hand-written inputs."""

import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_plots"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
PlotError = plots.PlotError


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def values(name="values.csv"):
    return plots.read_values(CASES / name)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    return struct.unpack(">II", data[16:24])


# values.csv
def test_typical_errors_in_part_order():
    # part 2 stands before part 1, and part 4's two values are apart, in the case file
    assert plots.conversion_errors(values(), "error_typical", "tt") == [
        0.75, -1, -0.5, 0.25, 0.125, -0.375, 1.5, -1.25]


def test_corner_errors():
    rows = values()
    assert plots.conversion_errors(rows, "error", "ss_cold") == [2, -2.5, 1, 0, -3, 3.5, 0.5, -0.5]
    assert plots.conversion_errors(rows, "error", "ff_hot") == [0.5, 1.5, 3, -3, 1, -1, -2, 2]


def test_parts_written_as_decimals(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text((CASES / "values.csv").read_text().replace("part=3,", "part=3.0,"))
    assert plots.conversion_errors(plots.read_values(table), "error", "tt")[4:6] == [0.125, -0.375]


def test_other_parameters_are_not_parts(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text((CASES / "values.csv").read_text().replace("tt part=3,", "tt part=3 tight_steps=1,"))
    with pytest.raises(PlotError, match=r"holds parts \[1, 2, 4\]"):
        plots.conversion_errors(plots.read_values(table), "error", "tt")


def test_conversion_volts_follow_the_parts():
    assert plots.conversion_volts() == [0.050, 1.150, 1.010, 0.210, 0.370, 0.850, 0.690, 0.530]


def test_worst_dnl_of_each_sample():
    # the larger magnitude stands first in sample 2 and last in samples 1 and 3
    assert plots.worst_per_sample(values(), "dnl", "tt", samples=3) == [-0.3, -0.2, 0.4]


def test_worst_ignores_other_corners():
    assert plots.worst_per_sample(values(), "dnl", "ss_cold", samples=1) == [0.45]


def test_single_value():
    assert plots.single_value(values(), "offset_sigma") == 1.0


def test_missing_row_raises():
    with pytest.raises(PlotError, match="no row dnl"):
        plots.worst_per_sample(values(), "dnl", "ff_hot", samples=3)
    with pytest.raises(PlotError, match="no row error_typical at ss_cold"):
        plots.conversion_errors(values(), "error_typical", "ss_cold")


def test_short_rows_raise():
    rows = values("values_short.csv")
    with pytest.raises(PlotError, match="part=4 holds 1 values"):
        plots.conversion_errors(rows, "error_typical", "tt")
    with pytest.raises(PlotError, match=r"holds parts \[1, 2, 4\]"):
        plots.conversion_errors(rows, "error", "tt")
    with pytest.raises(PlotError, match=r"holds samples \[1, 3\]"):
        plots.worst_per_sample(rows, "dnl", "tt", samples=3)
    with pytest.raises(PlotError, match="2 values of row offset_sigma"):
        plots.single_value(rows, "offset_sigma")


def test_wrong_sample_count_raises():
    with pytest.raises(PlotError, match="not 1 to 30"):
        plots.worst_per_sample(values(), "dnl", "tt")


def test_garbled_values_raise():
    rows = values("values_garbled.csv")
    with pytest.raises(PlotError, match="'oops'"):
        plots.conversion_errors(rows, "error_typical", "tt")
    with pytest.raises(PlotError, match="'nan' is not a finite number"):
        plots.worst_per_sample(rows, "dnl", "tt", samples=3)


def test_missing_column_raises():
    with pytest.raises(PlotError, match="no column where"):
        values("values_no_where.csv")


def test_missing_file_raises():
    with pytest.raises(PlotError, match="cannot read"):
        values("absent.csv")


# model ramp
def test_ramp_sorted_by_voltage():
    # the case file runs downwards
    assert plots.read_ramp(CASES / "ramp.csv") == [(0.0, 0), (0.0046875, 1), (0.009375, 2), (0.0140625, 3)]


@pytest.mark.parametrize("name, message", [
    ("ramp_half_code.csv", "not a whole number"),
    ("ramp_garbled.csv", "'0.0046875 V'"),
    ("ramp_no_code.csv", "no column code"),
    ("absent.csv", "cannot read"),
])
def test_bad_ramp_raises(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_ramp(CASES / name)


def test_one_point_ramp_raises(tmp_path):
    ramp = tmp_path / "ramp.csv"
    ramp.write_text("vin_v,code\n0.5,106\n")
    with pytest.raises(PlotError, match="fewer than 2"):
        plots.read_ramp(ramp)


# offset runs
def test_offsets_in_sample_order():
    # tt and ff_hot_vdd_1.62_sample_1 are in the folder too, and must be left out
    folder = CASES / "offset_runs"
    assert plots.read_offsets(folder, samples=3) == [-0.5, 1.5, 0.5]
    assert plots.read_offsets(folder / "spec", samples=3) == [-0.5, 1.5, 0.5]
    assert plots.read_offsets(folder / "spec" / "offset", samples=3) == [-0.5, 1.5, 0.5]


def test_offset_sigma_against_values():
    offsets = plots.read_offsets(CASES / "offset_runs", samples=3)
    assert plots.check_offset_sigma(offsets, 1.0) == pytest.approx(1.0)
    with pytest.raises(PlotError, match="different runs"):
        plots.check_offset_sigma(offsets, 1.1)


@pytest.mark.parametrize("name, message", [
    ("offset_twice", "2 offset_mv lines"),
    ("offset_none", "0 offset_mv lines"),
    ("offset_garbled", "'-'"),
    ("absent", "no offset sample runs"),
])
def test_bad_offset_runs_raise(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_offsets(CASES / name, samples=1)


def test_missing_offset_sample_raises():
    with pytest.raises(PlotError, match=r"samples \[1, 2, 3\], not 1 to 4"):
        plots.read_offsets(CASES / "offset_runs", samples=4)


# power record
def test_power_record():
    blocks, total = plots.read_power(CASES / "power.txt")
    assert blocks == [0.5, 0.25, 0.18, 0.125, 0.0625]
    assert total == 1.1175


@pytest.mark.parametrize("name, message", [
    ("power_missing.txt", "no power_vref_uw"),
    ("power_garbled.txt", "'0.25 uW'"),
    ("power_disagree.txt", "not the total"),
    ("absent.txt", "cannot read"),
])
def test_bad_power_record_raises(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_power(CASES / name)


def test_power_given_twice_raises(tmp_path):
    record = tmp_path / "power.txt"
    record.write_text((CASES / "power.txt").read_text() + "power_logic_uw = 0.0625\n")
    with pytest.raises(PlotError, match="twice"):
        plots.read_power(record)


# single conversion record
def test_single_record_in_si_units():
    energy, off_power = plots.read_single(CASES / "single.txt")
    assert energy == pytest.approx(1.5e-9)
    assert off_power == pytest.approx(4.0e-9)


@pytest.mark.parametrize("name, message", [
    ("single_no_poff.txt", "no poff_nw"),
    ("absent.txt", "cannot read"),
])
def test_bad_single_record_raises(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_single(CASES / name)


def test_average_power_curve_stops_under_the_fastest_rate():
    rates, powers = plots.average_power_curve(1.5e-9, 4.0e-9)
    assert rates[0] == pytest.approx(0.1)
    assert rates[-1] < 1 / plots.lux_model.SINGLE_CONVERSION_S
    assert powers[0] == pytest.approx(4.0e-9 + 0.15e-9)
    assert all(later > earlier for earlier, later in zip(powers, powers[1:]))


# whole script
def full_inputs(tmp_path):
    """values.csv with 30 DNL samples and offset runs of 30 samples whose sigma it records."""
    offsets = [0.1 * sample - 1.5 for sample in range(1, 31)]
    runs = tmp_path / "runs" / "spec" / "offset"
    for sample, offset in enumerate(offsets, start=1):
        folder = runs / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset!r}\n")
    sigma = plots.statistics.stdev(offsets)
    lines = [line for line in (CASES / "values.csv").read_text().splitlines()
             if not line.startswith(("dnl,", "offset_sigma,"))]
    lines += [f"dnl,tt sample {sample},{0.01 * sample - 0.2},LSB,configured" for sample in range(1, 31)]
    lines.append(f'offset_sigma,"tt, sigma of 30 samples",{sigma!r},mV,extracted')
    table = tmp_path / "values.csv"
    table.write_text("\n".join(lines) + "\n")
    return ["--values", table, "--ramp", CASES / "ramp.csv", "--offset-runs", tmp_path / "runs",
            "--power", CASES / "power.txt", "--single", CASES / "single.txt"]


def test_draws_every_plot(tmp_path):
    out = tmp_path / "doc"
    result = run(*full_inputs(tmp_path), "--out", out)
    assert result.returncode == 0, result.stderr
    for plot in plots.PLOTS:
        assert png_size(out / f"{plot}.png") == (500, 320)


def test_draws_one_plot(tmp_path):
    out = tmp_path / "doc"
    result = run("--power", CASES / "power.txt", "--only", "power_breakdown", "--out", out)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in out.iterdir()] == ["power_breakdown.png"]


def test_missing_input_draws_nothing(tmp_path):
    out = tmp_path / "doc"
    arguments = full_inputs(tmp_path)
    arguments[arguments.index("--ramp") + 1] = tmp_path / "absent.csv"
    result = run(*arguments, "--out", out)
    assert result.returncode != 0
    assert "datasheet_plots: cannot read" in result.stderr
    assert not out.exists()


def test_unnamed_input_draws_nothing(tmp_path):
    out = tmp_path / "doc"
    result = run("--values", CASES / "values.csv", "--out", out)
    assert result.returncode != 0
    assert "transfer needs --ramp" in result.stderr
    assert not out.exists()


def test_short_values_draw_nothing(tmp_path):
    out = tmp_path / "doc"
    arguments = full_inputs(tmp_path)
    shutil.copy(CASES / "values_short.csv", arguments[1])
    result = run(*arguments, "--out", out)
    assert result.returncode != 0
    assert "datasheet_plots:" in result.stderr
    assert not out.exists()


def test_unknown_plot_raises(tmp_path):
    result = run("--only", "bode", "--out", tmp_path / "doc")
    assert result.returncode != 0
    assert "unknown plot bode" in result.stderr
