"""Draw the datasheet's curves of lux_adc from the sign-off's values and recorded runs.

The offset histogram reads each mismatch sample's own log, since values.csv keeps only the sigma. Give
--offset-runs the folder that `signoff run` left (build/signoff/lux_adc) or the --out folder of
`signoff sim signoff/lux_adc.toml offset --corner tt --samples 30 --out DIR`. Either holds
spec/offset/tt_sample_N/run.log with one `offset_mv = X` line per sample.
"""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lux_model  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LSB = 1.2 / 256
FIGURE_SIZE = (5, 3.2)
DPI = 100

# the conversion bench's eight voltages, two a part in part order
PART_VOLTS = ((0.050, 1.150), (1.010, 0.210), (0.370, 0.850), (0.690, 0.530))
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_MARKERS = (("o", 8), ("s", 6), ("^", 5))
TYPICAL_LIMIT = 2
CORNER_LIMIT = 4
DNL_LIMIT = 0.5
OFFSET_SIGMA_LIMIT = 3
SAMPLES = 30

# power record's blocks and their labels
POWER_BLOCKS = (
    ("power_preamp_uw", "preamplifier (VDDA)"),
    ("power_frontend_uw", "latch, plates, bias (VDD)"),
    ("power_ibias_uw", "bias current (IBIAS)"),
    ("power_vref_uw", "DAC reference (VREF)"),
    ("power_logic_uw", "SAR logic (VDD)"),
)
POWER_TOTAL = "power_uw"
POWER_AGREEMENT = 0.01

# average power of single conversions, from 0.1 S/s to the fastest rate that START pulses allow
RATE_LOW = 0.1
RATE_POINTS = 200
GOAL_RATE = 10

PLOTS = ("transfer", "error_corners", "dnl_histogram", "offset_histogram", "power_breakdown", "average_power")
# `signoff sim --at part=1` writes the part as 1.0
PART = re.compile(r"(\S+) part=(\d+)(?:\.0)?$")
SAMPLE = re.compile(r"(\S+) sample (\d+)$")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*$")


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_csv(path, columns):
    lines = read_text(path).splitlines()
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or ())]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return list(reader)


# values.csv
def read_values(path):
    rows = read_csv(path, ("row", "where", "value"))
    return [(row["row"], row["where"] or "", row["value"]) for row in rows]


def row_entries(values, name, pattern, corner):
    entries = []
    for row, where, text in values:
        if row != name:
            continue
        match = pattern.match(where.strip())
        if not match or match.group(1) != corner:
            continue
        entries.append((int(match.group(2)), number(text, f"row {name} at {where}")))
    if not entries:
        raise PlotError(f"values.csv has no row {name} at {corner}")
    return entries


def conversion_errors(values, name, corner):
    """Eight errors in the bench's voltage order, two a part, kept in their order within each part."""
    by_part = {}
    for part, value in row_entries(values, name, PART, corner):
        by_part.setdefault(part, []).append(value)
    parts = range(1, len(PART_VOLTS) + 1)
    if sorted(by_part) != list(parts):
        raise PlotError(f"row {name} at {corner} holds parts {sorted(by_part)}, not 1 to {len(PART_VOLTS)}")
    errors = []
    for part in parts:
        if len(by_part[part]) != 2:
            raise PlotError(f"row {name} at {corner} part={part} holds {len(by_part[part])} values, not 2")
        errors.extend(by_part[part])
    return errors


def conversion_volts():
    return [volts for pair in PART_VOLTS for volts in pair]


def worst_per_sample(values, name, corner, samples=SAMPLES):
    """The value of largest magnitude in each sample, in sample order."""
    worst = {}
    for sample, value in row_entries(values, name, SAMPLE, corner):
        if sample not in worst or abs(value) > abs(worst[sample]):
            worst[sample] = value
    if sorted(worst) != list(range(1, samples + 1)):
        raise PlotError(f"row {name} at {corner} holds samples {sorted(worst)}, not 1 to {samples}")
    return [worst[sample] for sample in sorted(worst)]


def single_value(values, name):
    found = [number(text, f"row {name}") for row, _, text in values if row == name]
    if len(found) != 1:
        raise PlotError(f"values.csv holds {len(found)} values of row {name}, not 1")
    return found[0]


# model ramp
def read_ramp(path):
    """(vin_v, code) pairs sorted by voltage."""
    points = []
    for line, row in enumerate(read_csv(path, ("vin_v", "code")), start=2):
        where = f"{path} line {line}"
        vin = number(row["vin_v"], where)
        code = number(row["code"], where)
        if code != int(code) or not 0 <= code <= 255:
            raise PlotError(f"{where}: code {row['code']!r} is not a whole number from 0 to 255")
        points.append((vin, int(code)))
    if len(points) < 2:
        raise PlotError(f"{path} holds {len(points)} points, fewer than 2")
    return sorted(points)


# offset runs
def offset_folder(folder):
    folder = Path(folder)
    for candidate in (folder / "spec" / "offset", folder / "offset", folder):
        if candidate.is_dir() and any(candidate.glob("*_sample_*")):
            return candidate
    raise PlotError(f"{folder} holds no offset sample runs (spec/offset/tt_sample_N)")


def read_offsets(folder, corner="tt", samples=SAMPLES):
    """offset_mv of each sample run at the corner, in sample order."""
    runs = offset_folder(folder)
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for run in runs.iterdir():
        match = pattern.match(run.name)
        if match:
            found[int(match.group(1))] = run
    if sorted(found) != list(range(1, samples + 1)):
        raise PlotError(f"{runs} holds {corner} samples {sorted(found)}, not 1 to {samples}")
    offsets = []
    for sample in sorted(found):
        log = found[sample] / "run.log"
        texts = re.findall(r"^offset_mv\s*=\s*(.*?)\s*$", read_text(log), re.MULTILINE)
        if len(texts) != 1:
            raise PlotError(f"{log} holds {len(texts)} offset_mv lines, not 1")
        offsets.append(number(texts[0], str(log)))
    return offsets


def check_offset_sigma(offsets, sigma):
    """The samples must be the run whose sigma values.csv records."""
    measured = statistics.stdev(offsets)
    if not math.isclose(measured, sigma, rel_tol=1e-4):
        raise PlotError(f"the offset runs give a sigma of {measured:.5g} mV and values.csv {sigma:.5g} mV,"
                        " so they come from different runs")
    return measured


# power record
def read_power(path):
    """Each block's power and the total in uW, in the order of POWER_BLOCKS."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match or not match.group(1).startswith("power"):
            continue
        name, text = match.groups()
        if name in figures:
            raise PlotError(f"{path} gives {name} twice")
        figures[name] = number(text, f"{path} {name}")
    names = [name for name, _ in POWER_BLOCKS] + [POWER_TOTAL]
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    blocks = [figures[name] for name, _ in POWER_BLOCKS]
    total = figures[POWER_TOTAL]
    if abs(sum(blocks) - total) > POWER_AGREEMENT * abs(total):
        raise PlotError(f"{path}: the blocks add up to {sum(blocks):.4g} uW, not the total of {total:.4g} uW")
    return blocks, total


# single conversion record
def read_single(path):
    """Energy of one conversion (J) and power-down power (W) from a record of the single bench's figures."""
    try:
        return lux_model.single_bench(read_text(path))
    except lux_model.RunError as error:
        raise PlotError(f"{path}: {error}") from None


def average_power_curve(energy, off_power):
    """Rates from RATE_LOW up to just under the single conversion's limit, and the average power at each."""
    fastest = 1 / lux_model.SINGLE_CONVERSION_S
    span = math.log10(fastest * 0.999 / RATE_LOW)
    rates = [RATE_LOW * 10 ** (span * step / (RATE_POINTS - 1)) for step in range(RATE_POINTS)]
    try:
        return rates, [lux_model.average_power(rate, energy, off_power) for rate in rates]
    except lux_model.RunError as error:
        raise PlotError(str(error)) from None


# drawing
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_transfer(ramp, errors, path):
    volts = conversion_volts()
    ramp_volts = [vin for vin, _ in ramp]
    ramp_codes = [code for _, code in ramp]
    ramp_errors = [code - vin / LSB for vin, code in ramp]
    codes = [error + vin / LSB for vin, error in zip(volts, errors)]
    figure, (upper, lower) = new_figure(2)
    upper.plot(ramp_volts, ramp_codes, drawstyle="steps-post", linewidth=0.8, label="model")
    upper.plot(volts, codes, "o", markersize=4, label="transistors")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize="small")
    lower.plot(ramp_volts, ramp_errors, linewidth=0.8)
    lower.plot(volts, errors, "o", markersize=4)
    lower.axhline(TYPICAL_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-TYPICAL_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    bound = max([TYPICAL_LIMIT + 1] + [abs(error) + 0.5 for error in ramp_errors + errors])
    lower.set_ylim(-bound, bound)
    lower.set_xlabel("input (V)")
    lower.set_ylabel("error (LSB)")
    save(figure, path)


def draw_error_corners(errors_by_corner, path):
    # Corners often give the same code, so hollow markers of three shapes keep each one visible.
    volts = conversion_volts()
    figure, axes = new_figure()
    for (corner, errors), (marker, size) in zip(errors_by_corner.items(), CORNER_MARKERS):
        axes.plot(volts, errors, marker, markersize=size, fillstyle="none", label=corner)
    axes.axhline(TYPICAL_LIMIT, color="grey", linestyle="--", linewidth=0.8, label="typical limit")
    axes.axhline(-TYPICAL_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(CORNER_LIMIT, color="black", linewidth=0.8, label="corner limit")
    axes.axhline(-CORNER_LIMIT, color="black", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("error (LSB)")
    # room above for the legend
    largest = max(abs(error) for errors in errors_by_corner.values() for error in errors)
    bound = max(CORNER_LIMIT + 1.5, largest + 0.5)
    axes.set_ylim(-bound, bound + 1)
    axes.legend(loc="upper center", fontsize="x-small", ncol=5, handlelength=1.5)
    save(figure, path)


def draw_histogram(samples, limits, xlabel, path, note=None):
    figure, axes = new_figure()
    axes.hist(samples, bins=12, color="tab:blue", edgecolor="white")
    for limit in limits:
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("samples")
    if note:
        axes.set_title(note, fontsize="medium")
    save(figure, path)


def draw_power(blocks, total, path):
    labels = [label for _, label in POWER_BLOCKS]
    figure, axes = new_figure()
    positions = range(len(blocks))
    axes.barh(positions, blocks, color="tab:blue")
    axes.set_yticks(list(positions), labels)
    axes.invert_yaxis()
    for position, value in zip(positions, blocks):
        axes.text(value, position, f" {value:.3f}", va="center", fontsize="small")
    axes.set_xlim(0, max(blocks) * 1.25)
    axes.set_xlabel("power (uW)")
    axes.set_title(f"total {total:.2f} uW at tt, 1 kS/s", fontsize="medium")
    save(figure, path)


def draw_average_power(energy, off_power, path):
    rates, powers = average_power_curve(energy, off_power)
    figure, axes = new_figure()
    axes.loglog(rates, [power * 1e9 for power in powers], linewidth=1.2)
    goal = lux_model.average_power(GOAL_RATE, energy, off_power) * 1e9
    axes.plot([GOAL_RATE], [goal], "o", markersize=5)
    axes.annotate(f" {goal:.1f} nW at {GOAL_RATE} S/s", (GOAL_RATE, goal), fontsize="small", va="top")
    axes.set_xlim(RATE_LOW, 1000)
    axes.set_xlabel("conversion rate (S/s)")
    axes.set_ylabel("average power (nW)")
    axes.set_title(f"single conversions at tt, {energy * 1e9:.2f} nJ each, {off_power * 1e9:.1f} nW asleep",
                   fontsize="medium")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


# inputs of each plot
def gather(args, plots):
    """Read and check every input first, so that nothing is drawn from a partial set."""
    needed = {"transfer": ["values", "ramp"], "error_corners": ["values"], "dnl_histogram": ["values"],
              "offset_histogram": ["values", "offset_runs"], "power_breakdown": ["power"],
              "average_power": ["single"]}
    for plot in plots:
        for option in needed[plot]:
            if getattr(args, option) is None:
                raise PlotError(f"{plot} needs --{option.replace('_', '-')}")
    values = read_values(args.values) if args.values is not None else None
    inputs = {}
    if "transfer" in plots:
        inputs["transfer"] = (read_ramp(args.ramp), conversion_errors(values, "error_typical", "tt"))
    if "error_corners" in plots:
        errors = {corner: conversion_errors(values, "error", corner) for corner in CORNERS}
        inputs["error_corners"] = (errors,)
    if "dnl_histogram" in plots:
        inputs["dnl_histogram"] = (worst_per_sample(values, "dnl", "tt"),)
    if "offset_histogram" in plots:
        offsets = read_offsets(args.offset_runs)
        sigma = check_offset_sigma(offsets, single_value(values, "offset_sigma"))
        inputs["offset_histogram"] = (offsets, sigma)
    if "power_breakdown" in plots:
        inputs["power_breakdown"] = read_power(args.power)
    if "average_power" in plots:
        inputs["average_power"] = read_single(args.single)
    return inputs


def draw(plot, inputs, path):
    if plot == "transfer":
        draw_transfer(*inputs, path)
    elif plot == "error_corners":
        draw_error_corners(*inputs, path)
    elif plot == "dnl_histogram":
        draw_histogram(inputs[0], (-DNL_LIMIT, DNL_LIMIT), "worst DNL of each sample (LSB)", path)
    elif plot == "offset_histogram":
        offsets, sigma = inputs
        note = f"sigma {sigma:.2f} mV, limit {OFFSET_SIGMA_LIMIT} mV"
        draw_histogram(offsets, (), "input-referred offset (mV)", path, note)
    elif plot == "power_breakdown":
        draw_power(*inputs, path)
    else:
        draw_average_power(*inputs, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--values", type=Path, help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--ramp", type=Path, help="model ramp CSV with columns vin_v and code")
    parser.add_argument("--offset-runs", type=Path, help="folder holding spec/offset/tt_sample_N/run.log")
    parser.add_argument("--power", type=Path, help="power record such as doc/power_tt.txt")
    parser.add_argument("--single", type=Path, help="single bench record such as doc/single_tt.txt")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs (default doc)")
    parser.add_argument("--only", help=f"comma-separated plots to draw, of {', '.join(PLOTS)}; default all")
    args = parser.parse_args()

    plots = PLOTS if args.only is None else [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in plots if name not in PLOTS]
    try:
        if unknown or not plots:
            named = ", ".join(unknown) or "(none given)"
            raise PlotError(f"unknown plot {named}; the plots are {', '.join(PLOTS)}")
        inputs = gather(args, plots)
        args.out.mkdir(parents=True, exist_ok=True)
        for plot in plots:
            path = args.out / f"{plot}.png"
            draw(plot, inputs[plot], path)
            print(f"wrote {path}")
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
