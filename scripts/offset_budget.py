#!/usr/bin/env python3
"""Offset term of the error budget from a mismatch run's values.csv: sigma and its chi-square upper bound."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

LSB_MV = 1200 / 256
COLUMNS = ("row", "where", "value")


class BudgetError(Exception):
    pass


# regularized lower incomplete gamma
# Series below a + 1 and Lentz's continued fraction above, as in Numerical Recipes, both to 1e-15.
def lower_gamma_regularized(a, x):
    if a <= 0:
        raise ValueError("the shape must be positive")
    if x <= 0:
        return 0.0
    log_front = a * math.log(x) - x - math.lgamma(a)
    if x < a + 1:
        term = 1 / a
        total = term
        shape = a
        for _ in range(10000):
            shape += 1
            term *= x / shape
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * math.exp(log_front)
        raise ArithmeticError("the gamma series did not converge")

    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        fraction *= step
        if abs(step - 1) < 1e-15:
            return 1 - fraction * math.exp(log_front)
    raise ArithmeticError("the gamma continued fraction did not converge")


def chi_square_cdf(x, freedom):
    return lower_gamma_regularized(freedom / 2, x / 2)


def chi_square_quantile(probability, freedom):
    """x with P(chi-square of the given degrees of freedom <= x) = probability, by bisection."""
    if not 0 < probability < 1:
        raise ValueError("the probability must lie between 0 and 1")
    if freedom <= 0:
        raise ValueError("the degrees of freedom must be positive")
    low, high = 0.0, max(1.0, 2.0 * freedom)
    while chi_square_cdf(high, freedom) < probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
        if high - low <= 1e-12 * high:
            break
    return (low + high) / 2


def sigma_upper_factor(samples, confidence=0.95):
    """Upper end of the two-sided confidence interval of a normal sigma, over the sample sigma.

    (n - 1) s^2 / sigma^2 follows chi-square with n - 1 degrees of freedom, so the bound divides by the
    lower (1 - confidence) / 2 quantile.
    """
    if samples < 2:
        raise ValueError("a sigma needs at least two samples")
    freedom = samples - 1
    return math.sqrt(freedom / chi_square_quantile((1 - confidence) / 2, freedom))


# values.csv
def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BudgetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {text!r} is not a finite number")
    return value


def values_file(path):
    path = Path(path)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    if not path.is_file():
        raise BudgetError(f"no values.csv at {path}")
    return path


def read_rows(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None:
        raise BudgetError(f"{path} is empty")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BudgetError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise BudgetError(f"{path} line {line}: {len(fields)} fields, not {len(header)}")
        entry = dict(zip(header, fields))
        rows.append((line, entry["row"], entry["where"].strip(), entry["value"]))
    return rows


def sample_offsets(rows, path, row_name, corner):
    """Each sample's offset at the corner, in sample order; the samples must run from 1 without a gap."""
    pattern = re.compile(r"(\S+) sample (\d+)$")
    found = {}
    for line, row, where, value in rows:
        if row != row_name:
            continue
        match = pattern.match(where)
        if not match:
            raise BudgetError(f"{path} line {line}: cannot read {where!r} as 'CORNER sample N'")
        if match.group(1) != corner:
            continue
        sample = int(match.group(2))
        if sample in found:
            raise BudgetError(f"{path} line {line}: sample {sample} is given twice")
        found[sample] = number(value, f"{path} line {line}")
    if not found:
        raise BudgetError(f"{path} has no row {row_name} at {corner}")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        absent = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise BudgetError(f"{path}: row {row_name} lacks sample {absent[0]} of 1 to {numbers[-1]}")
    return [found[sample] for sample in numbers]


def recorded_sigma(rows, path, row_name, corner):
    found = [(line, value) for line, row, where, value in rows
             if row == row_name and where.split(",")[0].strip() == corner]
    if len(found) != 1:
        raise BudgetError(f"{path} holds {len(found)} values of row {row_name} at {corner}, not 1")
    line, value = found[0]
    return number(value, f"{path} line {line}")


def budget(offsets):
    if len(offsets) < 2:
        raise BudgetError(f"{len(offsets)} sample, and a sigma needs at least 2")
    sigma = statistics.stdev(offsets)
    factor = sigma_upper_factor(len(offsets))
    return {
        "samples": len(offsets),
        "mean_mv": statistics.fmean(offsets),
        "sigma_mv": sigma,
        "sigma_upper_factor": factor,
        "sigma_upper_mv": sigma * factor,
        "three_sigma_lsb": 3 * sigma / LSB_MV,
        "three_sigma_upper_lsb": 3 * sigma * factor / LSB_MV,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv, or the run folder that holds spec/values.csv")
    parser.add_argument("--row", default="offset_each", help="row with one offset a sample (mV)")
    parser.add_argument("--sigma-row", default="offset_sigma_100",
                        help="row with the run's own sigma, which must agree; '' skips the comparison")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, help="the count of samples that the run must hold")
    args = parser.parse_args(argv)

    try:
        path = values_file(args.values)
        rows = read_rows(path)
        offsets = sample_offsets(rows, path, args.row, args.corner)
        if args.samples is not None and len(offsets) != args.samples:
            raise BudgetError(f"{path}: row {args.row} holds {len(offsets)} samples, not {args.samples}")
        figures = budget(offsets)

        # the samples must be those of the run whose sigma the row records
        if args.sigma_row:
            recorded = recorded_sigma(rows, path, args.sigma_row, args.corner)
            if not math.isclose(figures["sigma_mv"], recorded, rel_tol=1e-4):
                raise BudgetError(f"the samples give a sigma of {figures['sigma_mv']:.5g} mV and row"
                                  f" {args.sigma_row} {recorded:.5g} mV, so they are not the same run")
    except BudgetError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1

    print(f"samples = {figures['samples']}")
    for name in ("mean_mv", "sigma_mv", "sigma_upper_factor", "sigma_upper_mv", "three_sigma_lsb",
                 "three_sigma_upper_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
