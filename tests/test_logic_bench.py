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


def case(name, reported=()):
    return logic_bench.Bench(name, (CASES / f"{name}.sv",), "failures", reported)


def altered_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "lux_sar.sv"
    path.write_text(text.replace(old, new))
    return path


def run_altered(tmp_path, bench, old, new):
    rtl = altered_rtl(tmp_path, old, new)
    return logic_bench.run_bench(bench._replace(sources=(rtl,) + bench.sources[1:]), tmp_path)


def failure_lines(run):
    return [line for line in run.others if line.startswith("FAIL")]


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
    value, others, reported = logic_bench.run_bench(case("counted"), tmp_path)
    assert value == 3
    assert others[:3] == ["FAIL at 1 us: first", "FAIL at 2 us: second", "FAIL at 3 us: third"]
    assert reported == {}
    assert (tmp_path / "counted.vvp").is_file() and (tmp_path / "counted.log").is_file()


def test_reported_counts(tmp_path):
    run = logic_bench.run_bench(case("reported", ("start_to_eoc_periods", "en_to_eoc_periods")), tmp_path)
    assert run.value == 1
    assert run.reported == {"start_to_eoc_periods": 11, "en_to_eoc_periods": 12}
    assert run.others[0] == "FAIL at 1 us: first"
    assert not any("_periods" in line for line in run.others)


@pytest.mark.parametrize("name, reported", [("unmeasured", ("start_to_eoc_periods",)),
                                            ("counted", ("start_to_eoc_periods",))])
def test_reported_count_missing_or_unmeasured_fails(tmp_path, name, reported):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(case(name, reported), tmp_path)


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
    assert lines[-4:] == ["failures = 0", "start_to_eoc_periods = 11", "en_to_eoc_periods = 11",
                          "unknown_outputs = 0"]
    assert all(line.startswith(("logic_tb: ", "reset_tb: ")) for line in lines[:-4])
    assert {path.name for path in (tmp_path / "run").iterdir()} == {
        "logic_tb.vvp", "logic_tb.log", "reset_tb.vvp", "reset_tb.log"}


def test_lsb_held_low(tmp_path):
    # Every odd code of the sweep fails at its three inputs (128 x 3), and so do the later odd codes: 37
    # after the reset, 143, 3, 255, 99, 117, 181, 129 and 201 in the power-down cases, and ten of the
    # trimmed conversions (101, 105, 237, 223, 231, 229, 151, 15, 109 and 255).
    run = run_altered(tmp_path, LOGIC, "d <= {code[7:1], ~cmp};", "d <= {code[7:1], 1'b0};")
    assert run.value == 384 + 1 + 8 + 10
    assert "FAIL at 4150 us: D is 0 for code 1 at -(1/2 - 1/64) LSB, want 1" in run.others


def test_eoc_one_period_early(tmp_path):
    # Each whole conversion fails on both edges of its EOC pulse: 770 up to the power-down cases, 18 in
    # them and 21 in the trimmed train. The five trains that START ends are the exception, because the bench
    # ends each train ten periods after the EOC that it saw, so their last conversion fails on its early
    # rise alone. Every request also reads one period short.
    run = run_altered(tmp_path, LOGIC, "eoc         <= (period == 4'd9);", "eoc         <= (period == 4'd8);")
    failures = failure_lines(run)
    assert run.value == len(failures)
    assert len([line for line in failures if " EOC is " in line]) == 2 * (770 + 18 + 21) - 5
    assert failures[:2] == ["FAIL at 1050 us: EOC is 1 on rising edge 11 after the release, want 0",
                            "FAIL at 1150 us: EOC is 0 on rising edge 12 after the release, want 1"]
    assert run.reported == {"start_to_eoc_periods": 10, "en_to_eoc_periods": 10}


# power-down and single conversions
def test_latch_clock_not_held(tmp_path):
    # LATCH_CLK follows CLK in power-down, from the first sleep after the train that START ends.
    run = run_altered(tmp_path, LOGIC, "assign latch_clk = clk | ~awake | ~powered | ~reset_n;",
                      "assign latch_clk = clk;")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == "FAIL at 772100 us: the front end moved in power-down"
    assert "FAIL at 772100 us: BIAS_EN is 0 and LATCH_CLK 0 on a falling edge in power-down, want 0 and 1" \
        in failures


def test_bias_left_on(tmp_path):
    run = run_altered(tmp_path, LOGIC, "assign bias_en   = powered;", "assign bias_en   = 1'b1;")
    assert run.value > 0
    assert failure_lines(run)[0] == \
        "FAIL at 772050 us: BIAS_EN is 1 and LATCH_CLK 1 as the train's last EOC rises, want 0 and 1"


def test_request_from_the_second_stage_is_lost(tmp_path):
    # The clock gate opens a period late, so each one-period START pulse converts nothing, and a held
    # request takes one period more.
    run = run_altered(tmp_path, LOGIC, "clock_on <= awake | eoc | (en_meta & start_meta);",
                      "clock_on <= awake | eoc | (en_sync & start_sync);")
    failures = failure_lines(run)
    assert run.value == len(failures)
    assert "FAIL at 773925 us: no EOC for code 156, requested by START for one period within 12 periods" \
        in failures
    assert run.reported == {"start_to_eoc_periods": 12, "en_to_eoc_periods": 12}


def test_en_ignored_in_a_search(tmp_path):
    # The search that EN should cut goes on with the front end down, so EOC rises and D takes its code.
    run = run_altered(tmp_path, LOGIC, "end else if (!en_sync || (!awake", "end else if ((!awake")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == "FAIL at 785250 us: EOC is 1 on rising edge 164 after the release, want 0"
    assert "FAIL at 786150 us: 1 EOC after EN fell in a search with START held high, want none" in failures


def test_d_cleared_in_power_down(tmp_path):
    run = run_altered(tmp_path, LOGIC, "            // power-down, or no request: D keeps the last result\n",
                      "            d <= 8'd0;\n")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == "FAIL at 772150 us: D changed from 143 to 0 where EOC did not rise"


def test_d_not_reset(tmp_path):
    # D is unknown from the first edge at 50 us until it loads on the twelfth rising edge after the release
    # at 340 us, at 1450 us: 28 edges checked before and after their update, and the loading edge before it.
    run = run_altered(tmp_path, RESET, "            d           <= 8'd0;\n", "")
    assert run.value == 2 * 28 + 1
    assert run.others[0] == "unknown d at 50000 ns: xxxxxxxx"


def test_awake_not_reset(tmp_path):
    # LATCH_CLK is held high through the reset, so BIAS_EN and LATCH_CLK are unknown from the release.
    reset_branch = "            awake       <= 1'b1;\n            committed   <= 1'b0;\n        end else if"
    without_awake = reset_branch.replace("            awake       <= 1'b1;\n", "")
    run = run_altered(tmp_path, RESET, reset_branch, without_awake)
    assert run.value > 0
    assert run.others[:2] == ["unknown bias_en at 500000 ns: x", "unknown latch_clk at 500000 ns: x"]


# trims and ZERO
def test_zero_ignored(tmp_path):
    # The input plate samples IN under ZERO, so the three ZERO cases convert their inputs.
    run = run_altered(tmp_path, LOGIC, "assign sample    = resetting & ~zero;", "assign sample    = resetting;")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == ("FAIL at 817675 us: RST_FG is 1, SAMPLE 1 and HALFN 0 in period 0 high of 200.00 LSB "
                           "with ZERO 1, TRIM_OS 0 and TRIM_G 0, want 1, 0 and 0")
    assert "FAIL at 818650 us: D is 200 for 200.00 LSB with ZERO 1, TRIM_OS 0 and TRIM_G 0, want 0" in failures


def test_half_unit_following_sample(tmp_path):
    # HALFN must keep its sequence under ZERO, or the half unit stays on VSS and the reset has no half LSB.
    run = run_altered(tmp_path, LOGIC, "assign halfn     = ~resetting;", "assign halfn     = ~sample;")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == ("FAIL at 817675 us: RST_FG is 1, SAMPLE 0 and HALFN 1 in period 0 high of 200.00 LSB "
                           "with ZERO 1, TRIM_OS 0 and TRIM_G 0, want 1, 0 and 0")


def test_offset_sign_plate_up_in_the_search(tmp_path):
    # The sign plate rises at the search like the others, so TRIM_OS -32 reads +16 LSB.
    run = run_altered(tmp_path, LOGIC, "assign trimn[5]   = ~(trim_os[5] & resetting);",
                      "assign trimn[5]   = ~(trim_os[5] & searching);")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == ("FAIL at 804675 us: TRIMN is 111111 in period 0 high of 100.25 LSB with ZERO 0, "
                           "TRIM_OS -32 and TRIM_G 0, want 011111")
    assert "FAIL at 805650 us: D is 116 for 100.25 LSB with ZERO 0, TRIM_OS -32 and TRIM_G 0, want 84" in failures


def test_offset_sign_plate_up_in_power_down(tmp_path):
    # Without the power term the sign plate sits on VREF whenever its bit is set and the sequencer is in
    # reset, which includes power-down.
    run = run_altered(tmp_path, LOGIC, "assign trimn[5]   = ~(trim_os[5] & resetting);",
                      "assign trimn[5]   = ~(trim_os[5] & reset_phase);")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == "FAIL at 823650 us: TRIMN is 1f as the trimmed train's last EOC rises, want 3f"


def test_offset_plates_kept_up_as_en_falls(tmp_path):
    # Without the power term the plates stay up after EN falls in a search until the next clock edge.
    run = run_altered(tmp_path, LOGIC, "assign trimn[4:0] = ~(trim_os[4:0] & {5{searching}});",
                      "assign trimn[4:0] = ~(trim_os[4:0] & {5{~reset_phase}});")
    assert failure_lines(run) == ["FAIL at 824625 us: TRIMN is 34 just after EN fell in period 5 of a trimmed "
                                  "search, want 3f"]


def test_gain_bit_3_not_inverted(tmp_path):
    # PG3 then sits on VSS at code 0, so C_IN loses 8 units and every code from the sweep on reads low.
    run = run_altered(tmp_path, LOGIC, "assign gain       = {~trim_g[3], trim_g[2:0]};",
                      "assign gain       = trim_g;")
    failures = failure_lines(run)
    assert run.value == len(failures) > 0
    assert failures[0] == "FAIL at 4150 us: D is 0 for code 1 at -(1/2 - 1/64) LSB, want 1"
    assert any(line.startswith("FAIL") and "GAIN is 0000 for TRIM_G 0000" in line for line in failures)


def test_reset_test_sees_an_unknown_trim_output(tmp_path):
    # TRIM_G's bit 3 taken through an unreset flip-flop leaves GAIN3 unknown until the first edge.
    run = run_altered(tmp_path, RESET, "assign gain       = {~trim_g[3], trim_g[2:0]};",
                      "logic gain_held;\n    always_ff @(posedge clk) gain_held <= ~trim_g[3];\n"
                      "    assign gain       = {gain_held, trim_g[2:0]};")
    assert run.value > 0
    assert run.others[0] == "unknown gain at 50000 ns: x011"

