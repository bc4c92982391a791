"""Tests for scripts/run_times.py on run folders made in a temporary folder."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "run_times.py"

sys.path.insert(0, str(ROOT / "scripts"))

import run_times  # noqa: E402
from run_times import TimesError  # noqa: E402


def make_run(folder, name, seconds, finished=True):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000, 1000))
    if finished:
        log = folder / f"{name}.log"
        log.write_text("done\n")
        os.utime(log, (1000 + seconds, 1000 + seconds))


def test_sum_and_longest_first(tmp_path):
    make_run(tmp_path / "spec/conversion/tt_part_1.0", "run", 40)
    make_run(tmp_path / "spec/power/tt_part_1.0", "run", 600)
    make_run(tmp_path / "spec/model/tt_part_1.0", "command", 90)
    times = run_times.run_times([tmp_path])
    assert [seconds for _, seconds in times] == [600, 90, 40]
    assert times[0][0].parent.name == "tt_part_1.0" and times[0][0].parent.parent.name == "power"


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path / "a", "run", 40)
    make_run(tmp_path / "b", "run", 40, finished=False)
    with pytest.raises(TimesError):
        run_times.run_times([tmp_path])


def test_no_run_or_no_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        run_times.run_times([tmp_path])
    with pytest.raises(TimesError):
        run_times.run_times([tmp_path / "none"])


def test_estimate_for_two_cores():
    # 1000 s of runs in a 600 s run on 8 cores leaves 475 s serial; on 2 cores the runs take 500 s
    assert run_times.cores_estimate(600, 1000, 8, 2) == pytest.approx(975)
    # the same cores give the wall time back
    assert run_times.cores_estimate(600, 1000, 8, 8) == pytest.approx(600)


@pytest.mark.parametrize("arguments", [(0, 1000, 8, 2), (600, -1, 8, 2), (600, 1000, 0, 2), (600, 1000, 8, 0)])
def test_estimate_of_bad_values_fails(arguments):
    with pytest.raises(TimesError):
        run_times.cores_estimate(*arguments)


def test_command_line(tmp_path):
    make_run(tmp_path / "x", "run", 30)
    make_run(tmp_path / "y", "run", 50)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--wall", "100"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "runs = 2"
    assert lines[1] == "summed_run_time_s = 80"
    assert lines[3] == "wall_time_2_cores_s = 130"
