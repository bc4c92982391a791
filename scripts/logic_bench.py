#!/usr/bin/env python3
"""Run the logic's self-checking bench and reset test in Icarus and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]


class Bench(NamedTuple):
    top: str
    sources: tuple
    figure: str
    reported: tuple = ()


class Run(NamedTuple):
    value: int
    others: list
    reported: dict


BENCHES = (
    Bench("logic_tb", ("rtl/lux_sar.sv", "model/lux_adc_model.sv", "benches/logic_tb.sv"), "failures",
          ("start_to_eoc_periods", "en_to_eoc_periods")),
    Bench("reset_tb", ("rtl/lux_sar.sv", "benches/reset_tb.sv"), "unknown_outputs"),
)


class BenchError(Exception):
    pass


def figure_lines(text, name):
    return [line for line in text.splitlines() if re.match(rf"\s*{name}\s*(=|$)", line)]


def read_figure(text, name):
    """The count that the bench printed as 'name = N', on one line and nowhere else."""
    lines = figure_lines(text, name)
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines of {name}, want one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if not match:
        raise BenchError(f"cannot read {lines[0].strip()!r}")
    return int(match.group(1))


def run_bench(bench, out_dir, root=ROOT):
    """Compile and run one bench, and return its figure, its other output lines and its reported counts."""
    out_dir = out_dir.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    program = out_dir / f"{bench.top}.vvp"
    command = ["iverilog", "-g2012", "-s", bench.top, "-o", str(program), *map(str, bench.sources)]
    compiled = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"does not compile\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=root, capture_output=True, text=True)
    (out_dir / f"{bench.top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}\n{ran.stdout}{ran.stderr}")
    value = read_figure(ran.stdout, bench.figure)
    reported = {name: read_figure(ran.stdout, name) for name in bench.reported}
    figures = {line for name in (bench.figure, *bench.reported) for line in figure_lines(ran.stdout, name)}
    others = [line for line in ran.stdout.splitlines() if line.strip() and line not in figures]
    return Run(value, others, reported)


def output_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "logic"


def main(argv=None, benches=BENCHES, root=ROOT):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    out_dir = output_folder()

    # The bench's own lines go first with its name in front, so that none reads as a figure.
    figures = []
    status = 0
    for bench in benches:
        try:
            run = run_bench(bench, out_dir, root)
        except BenchError as error:
            print(f"logic_bench: {bench.top}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in run.others:
            print(f"{bench.top}: {line}")
        figures.append(f"{bench.figure} = {run.value}")
        figures += [f"{name} = {value}" for name, value in run.reported.items()]
    for line in figures:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
