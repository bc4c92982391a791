"""Tests for scripts/logic_bench.py on small made-up benches and on the real benches around altered RTL."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_bench"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
RTL = ROOT / "rtl" / "lux_sar.sv"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

LOGIC, RESET = logic_bench.BENCHES


def case(name):
    return logic_bench.Bench(name, (CASES / f"{name}.sv",), "failures")


def altered_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "lux_sar.sv"
    path.write_text(text.replace(old, new))
    return path


# reading the figure
def test_figure_read():
    assert logic_bench.read_figure("FAIL at 1 us: x\nfailures = 12\n", "failures") == 12
    assert logic_bench.read_figure("unknown_outputs = 0", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "FAIL at 1 us: x", "failures = 1\nfailures = 1", "failures = -1",
                                  "failures = 1.5", "failures=2", "failures = ", "failures"])
def test_garbled_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure(text, "failures")


# made-up benches
def test_counted_bench(tmp_path):
    value, others = logic_bench.run_bench(case("counted"), tmp_path)
    assert value == 3
    assert others[:3] == ["FAIL at 1 us: first", "FAIL at 2 us: second", "FAIL at 3 us: third"]
    assert (tmp_path / "counted.vvp").is_file() and (tmp_path / "counted.log").is_file()


@pytest.mark.parametrize("name", ["garbled", "missing", "twice", "fatal", "broken"])
def test_bad_bench_fails(tmp_path, name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(case(name), tmp_path)


def test_main_exits_nonzero_and_keeps_the_other_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([], benches=(case("missing"), case("counted"))) == 1
    out = capsys.readouterr()
    assert out.out.splitlines()[-1] == "failures = 3"
    assert "missing: no line 'failures = N'" in out.err


# the real benches
def test_clean_rtl_from_the_command_line(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          cwd=tmp_path, env=env)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert all(line.startswith(("logic_tb: ", "reset_tb: ")) for line in lines[:-2])
    assert {path.name for path in (tmp_path / "run").iterdir()} == {
        "logic_tb.vvp", "logic_tb.log", "reset_tb.vvp", "reset_tb.log"}


def test_lsb_held_low(tmp_path):
    # Every odd code fails at its three inputs (128 x 3), and so does code 37 after the reset.
    rtl = altered_rtl(tmp_path, "d <= {code[7:1], ~cmp};", "d <= {code[7:1], 1'b0};")
    bench = LOGIC._replace(sources=(rtl,) + LOGIC.sources[1:])
    value, others = logic_bench.run_bench(bench, tmp_path)
    assert value == 385
    assert "FAIL at 4150 us: D is 0 for code 1 at -(1/2 - 1/64) LSB, want 1" in others


def test_eoc_one_period_early(tmp_path):
    # Each of the 770 whole conversions fails on both edges of its EOC pulse.
    rtl = altered_rtl(tmp_path, "eoc         <= (period == 4'd9);", "eoc         <= (period == 4'd8);")
    bench = LOGIC._replace(sources=(rtl,) + LOGIC.sources[1:])
    value, others = logic_bench.run_bench(bench, tmp_path)
    failures = [line for line in others if line.startswith("FAIL")]
    assert value == len(failures)
    assert len([line for line in failures if " EOC is " in line]) == 2 * 770
    assert failures[:2] == ["FAIL at 1050 us: EOC is 1 on rising edge 11 after the release, want 0",
                            "FAIL at 1150 us: EOC is 0 on rising edge 12 after the release, want 1"]


def test_d_not_reset(tmp_path):
    # D is unknown from the first edge at 50 us until it loads on the twelfth rising edge after the release
    # at 340 us, at 1450 us: 28 edges checked before and after their update, and the loading edge before it.
    rtl = altered_rtl(tmp_path, "            d           <= 8'd0;\n", "")
    bench = RESET._replace(sources=(rtl,) + RESET.sources[1:])
    value, others = logic_bench.run_bench(bench, tmp_path)
    assert value == 2 * 28 + 1
    assert others[0] == "unknown d at 50000 ns: xxxxxxxx"
