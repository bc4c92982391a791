"""Tests for scripts/cosim_check.py on hand-written run folders of the two views."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cosim_check"
SCRIPT = ROOT / "scripts" / "cosim_check.py"

sys.path.insert(0, str(ROOT / "scripts"))

import cosim_check  # noqa: E402
from cosim_check import CheckError  # noqa: E402


def timed(tmp_path, case, seconds):
    """A copy of a case whose every run took the given time, since git keeps no file times."""
    copy = tmp_path / case
    shutil.copytree(CASES / case, copy)
    for command in copy.rglob("run.log.cmd"):
        os.utime(command, (1000, 1000))
        log = command.with_name("run.log")
        if log.exists():
            os.utime(log, (1000 + seconds, 1000 + seconds))
    return copy


def bench(tmp_path, case, seconds):
    name = "power" if case == "transistors" else "conversion"
    return cosim_check.read_bench(timed(tmp_path, case, seconds), name)


def test_matching_views_have_no_difference(tmp_path):
    text = cosim_check.report(bench(tmp_path, "cosim", 40), bench(tmp_path, "transistors", 600))
    assert "differences = 0" in text.splitlines()
    assert "least_ratio = 15.00" in text.splitlines()
    # 0.81 against 0.80 uA
    assert "worst_current_difference_pct = +1.250" in text.splitlines()


def test_ratio_is_transistor_time_over_cosim_time(tmp_path):
    rows = cosim_check.run_rows(bench(tmp_path, "cosim", 600), bench(tmp_path, "transistors", 40))
    assert rows[0]["speedup"] == pytest.approx(40 / 600)
    assert rows[0]["logic_transistors_ua"] == pytest.approx(0.0078)


def test_code_difference_listed_either_way(tmp_path):
    cosim, transistors = bench(tmp_path, "cosim_code", 40), bench(tmp_path, "transistors", 600)
    _, differences = cosim_check.compare(cosim, transistors)
    assert differences == ["tt part 1, 1.150 V: code 244 co-simulated, 245 on transistors"]
    _, differences = cosim_check.compare(transistors, cosim)
    assert differences == ["tt part 1, 1.150 V: code 245 co-simulated, 244 on transistors"]


def test_eoc_a_period_late_is_listed(tmp_path):
    _, differences = cosim_check.compare(bench(tmp_path, "cosim_eoc", 40), bench(tmp_path, "transistors", 600))
    assert len(differences) == 1 and "EOC at 2250.01 us co-simulated, 2150.01 us" in differences[0]


@pytest.mark.parametrize("case", ["cosim_garbled", "cosim_short", "cosim_no_log"])
def test_unreadable_run_fails(tmp_path, case):
    with pytest.raises(CheckError):
        bench(tmp_path, case, 40)


def test_views_of_different_parts_fail(tmp_path):
    with pytest.raises(CheckError):
        cosim_check.compare(bench(tmp_path, "cosim_other_part", 40), bench(tmp_path, "transistors", 600))


def test_missing_folder_fails_from_the_command_line(tmp_path):
    transistors = timed(tmp_path, "transistors", 600)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), str(transistors)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "cosim_check:" in result.stderr


def test_command_line_prints_the_record(tmp_path):
    cosim, transistors = timed(tmp_path, "cosim", 40), timed(tmp_path, "transistors", 600)
    result = subprocess.run([sys.executable, str(SCRIPT), str(cosim), str(transistors)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "differences = 0" in result.stdout
