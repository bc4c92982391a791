#!/usr/bin/env python3
"""The conversion bench's runs with lux_sar co-simulated against the power bench's, which run the same parts
with lux_sar on transistors: codes, EOC times, currents and run times, as a table for doc/cosim_check.txt."""

import argparse
import re
import sys
from pathlib import Path

from run_times import TimesError, run_seconds

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_part_(?P<part>\d+)(?:\.0)?$")
PER_CONVERSION = ("vin_v", "code", "eoc_us")
PER_RUN = ("analog_ua", "logic_ua")
# a different clock edge moves EOC by 50 us or more; the bridges and kit cells move it by nanoseconds
EOC_TOLERANCE_US = 0.05


class CheckError(Exception):
    pass


def read_run(folder):
    """The figures of one run folder, and its run time in seconds from the command's file to the log's."""
    folder = Path(folder)
    log, command = folder / "run.log", folder / "run.log.cmd"
    for path in (log, command):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    figures = {}
    for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in PER_CONVERSION + PER_RUN:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"{log}: {match.group(1)} is {match.group(2)!r}, not a number") from None
        figures.setdefault(match.group(1), []).append(value)
    for name in PER_CONVERSION:
        if len(figures.get(name, [])) != 2:
            raise CheckError(f"{log} gives {len(figures.get(name, []))} values of {name}, not 2")
    for name in PER_RUN:
        if len(figures.get(name, [])) != 1:
            raise CheckError(f"{log} gives {len(figures.get(name, []))} values of {name}, not 1")
    for code in figures["code"]:
        if code != int(code) or not 0 <= code <= 255:
            raise CheckError(f"{log} gives the code {code}")
    try:
        return figures, run_seconds(log, command)
    except TimesError as error:
        raise CheckError(str(error)) from None


def read_bench(out, bench):
    """Every run of one bench under a signoff sim --out folder, keyed by (corner, part)."""
    spec = Path(out) / "spec" / bench
    if not spec.is_dir():
        raise CheckError(f"{spec} is missing")
    runs = {}
    for folder in sorted(spec.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            runs[(match.group("corner"), int(match.group("part")))] = read_run(folder)
    if not runs:
        raise CheckError(f"{spec} holds no runs")
    return runs


def compare(cosim, transistors):
    """Rows for each conversion of each run that both views made, and the list of differences."""
    if set(cosim) != set(transistors):
        only = sorted(set(cosim) ^ set(transistors))
        raise CheckError(f"the two views ran different corners and parts, for example {only[0]}")
    rows, differences = [], []
    for key in sorted(cosim):
        (left, left_time), (right, right_time) = cosim[key], transistors[key]
        for index in range(2):
            if left["vin_v"][index] != right["vin_v"][index]:
                raise CheckError(f"{key}: the views converted {left['vin_v'][index]} and {right['vin_v'][index]} V")
            row = {
                "corner": key[0], "part": key[1], "vin_v": left["vin_v"][index],
                "code_cosim": int(left["code"][index]), "code_transistors": int(right["code"][index]),
                "eoc_cosim_us": left["eoc_us"][index], "eoc_transistors_us": right["eoc_us"][index],
            }
            rows.append(row)
            if row["code_cosim"] != row["code_transistors"]:
                differences.append(f"{key[0]} part {key[1]}, {row['vin_v']:.3f} V: code {row['code_cosim']} "
                                   f"co-simulated, {row['code_transistors']} on transistors")
            if abs(row["eoc_cosim_us"] - row["eoc_transistors_us"]) > EOC_TOLERANCE_US:
                differences.append(f"{key[0]} part {key[1]}, {row['vin_v']:.3f} V: EOC at "
                                   f"{row['eoc_cosim_us']:.2f} us co-simulated, {row['eoc_transistors_us']:.2f} us "
                                   "on transistors")
    return rows, differences


def run_rows(cosim, transistors):
    rows = []
    for key in sorted(cosim):
        (left, left_time), (right, right_time) = cosim[key], transistors[key]
        analog_left, analog_right = left["analog_ua"][0], right["analog_ua"][0]
        if analog_right <= 0 or left_time <= 0:
            raise CheckError(f"{key}: a current or run time is not positive")
        rows.append({
            "corner": key[0], "part": key[1],
            "analog_cosim_ua": analog_left, "analog_transistors_ua": analog_right,
            "analog_difference_pct": 100 * (analog_left - analog_right) / analog_right,
            "logic_transistors_ua": right["logic_ua"][0],
            "time_cosim_s": left_time, "time_transistors_s": right_time,
            "speedup": right_time / left_time,
        })
    return rows


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = "  ".join("=" * width for width in widths)
    text = [line, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), line]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(text + [line])


def report(cosim, transistors):
    conversions, differences = compare(cosim, transistors)
    runs = run_rows(cosim, transistors)
    lines = [table(
        ["corner", "part", "V_IN (V)", "code, co-sim", "code, transistors", "EOC, co-sim (us)",
         "EOC, transistors (us)"],
        [[row["corner"], row["part"], f"{row['vin_v']:.3f}", row["code_cosim"], row["code_transistors"],
          f"{row['eoc_cosim_us']:.2f}", f"{row['eoc_transistors_us']:.2f}"] for row in conversions]), ""]
    lines += [table(
        ["corner", "part", "VDD less logic, co-sim (uA)", "VDD less logic, transistors (uA)", "difference (%)",
         "logic (uA)", "run, co-sim (s)", "run, transistors (s)", "ratio"],
        [[row["corner"], row["part"], f"{row['analog_cosim_ua']:.4f}", f"{row['analog_transistors_ua']:.4f}",
          f"{row['analog_difference_pct']:+.2f}", f"{row['logic_transistors_ua']:.4f}",
          f"{row['time_cosim_s']:.0f}", f"{row['time_transistors_s']:.0f}", f"{row['speedup']:.1f}"]
         for row in runs]), ""]
    lines += [f"differences = {len(differences)}"] + [f"  {text}" for text in differences]
    lines.append(f"worst_current_difference_pct = "
                 f"{max((row['analog_difference_pct'] for row in runs), key=abs):+.3f}")
    lines.append(f"least_ratio = {min(row['speedup'] for row in runs):.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cosim", type=Path, help="signoff sim --out folder of the conversion bench")
    parser.add_argument("transistors", type=Path, help="signoff sim --out folder of the power bench")
    args = parser.parse_args(argv)
    try:
        text = report(read_bench(args.cosim, "conversion"), read_bench(args.transistors, "power"))
    except (CheckError, OSError) as error:
        print(f"cosim_check: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
