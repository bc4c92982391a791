"""Tests for scripts/offset_budget.py on chi-square tables and small hand-written values files."""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset_budget"
SCRIPT = ROOT / "scripts" / "offset_budget.py"

spec = importlib.util.spec_from_file_location("offset_budget", SCRIPT)
offset_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_budget)
BudgetError = offset_budget.BudgetError

# the good case's five offsets: mean 0.5 mV, squares about it 6.5 mV2 over 4
CASE_SIGMA = math.sqrt(6.5 / 4)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# chi-square quantiles against printed tables
@pytest.mark.parametrize("probability, freedom, table", [
    (0.95, 1, 3.841),
    (0.05, 10, 3.940),
    (0.025, 29, 16.047),
    (0.05, 29, 17.708),
    (0.975, 29, 45.722),
    (0.025, 99, 73.361),
    (0.05, 99, 77.046),
])
def test_quantiles_match_tables(probability, freedom, table):
    assert offset_budget.chi_square_quantile(probability, freedom) == pytest.approx(table, abs=1e-3)


def test_two_degrees_of_freedom_is_exponential():
    for probability in (0.01, 0.5, 0.95):
        exact = -2 * math.log(1 - probability)
        assert offset_budget.chi_square_quantile(probability, 2) == pytest.approx(exact, rel=1e-9)


def test_quantile_inverts_the_distribution():
    for freedom in (1, 3, 29, 99, 500):
        for probability in (1e-4, 0.025, 0.5, 0.975):
            x = offset_budget.chi_square_quantile(probability, freedom)
            assert offset_budget.chi_square_cdf(x, freedom) == pytest.approx(probability, rel=1e-8)


def test_quantile_near_wilson_hilferty_for_many_degrees():
    z = -1.959963985
    for freedom in (99, 400):
        approximation = freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3
        assert offset_budget.chi_square_quantile(0.025, freedom) == pytest.approx(approximation, rel=1e-3)


def test_upper_factors():
    assert offset_budget.sigma_upper_factor(30) == pytest.approx(1.344, abs=1e-3)
    assert offset_budget.sigma_upper_factor(100) == pytest.approx(1.162, abs=1e-3)


def test_upper_factor_covers_drawn_sigmas():
    # In 20,000 draws of 30 normal samples, the bound lies below the true sigma in about 2.5 % of them.
    rng = np.random.default_rng(7)
    sigmas = rng.normal(0.0, 1.0, size=(20000, 30)).std(axis=1, ddof=1)
    missed = np.mean(sigmas * offset_budget.sigma_upper_factor(30) < 1.0)
    assert 0.02 < missed < 0.03


def test_quantile_refuses_bad_arguments():
    with pytest.raises(ValueError):
        offset_budget.chi_square_quantile(1.0, 10)
    with pytest.raises(ValueError):
        offset_budget.chi_square_quantile(0.5, 0)
    with pytest.raises(ValueError):
        offset_budget.sigma_upper_factor(1)


# values files
def test_good_case():
    result = run(CASES / "values.csv")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    factor = offset_budget.sigma_upper_factor(5)
    assert figures["samples"] == 5
    assert figures["mean_mv"] == pytest.approx(0.5, abs=1e-4)
    assert figures["sigma_mv"] == pytest.approx(CASE_SIGMA, abs=1e-4)
    assert figures["sigma_upper_factor"] == pytest.approx(factor, abs=1e-4)
    assert figures["sigma_upper_mv"] == pytest.approx(CASE_SIGMA * factor, abs=1e-4)
    assert figures["three_sigma_lsb"] == pytest.approx(3 * CASE_SIGMA / 4.6875, abs=1e-4)
    assert figures["three_sigma_upper_lsb"] == pytest.approx(3 * CASE_SIGMA * factor / 4.6875, abs=1e-4)


def test_samples_in_sample_order_and_corner():
    path = CASES / "values.csv"
    rows = offset_budget.read_rows(path)
    assert offset_budget.sample_offsets(rows, path, "offset_each", "tt") == [-1.0, 0.5, 2.0, -0.5, 1.5]
    assert offset_budget.sample_offsets(rows, path, "offset_each", "ff_hot") == [9.0]


def test_run_folder():
    result = run(CASES / "run", "--samples", 5)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["samples"] == 5


def test_comparison_can_be_skipped():
    result = run(CASES / "values_no_sigma.csv", "--sigma-row", "")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["sigma_mv"] == pytest.approx(CASE_SIGMA, abs=1e-4)


@pytest.mark.parametrize("case, args, message", [
    ("absent.csv", (), "no values.csv at"),
    ("values_garbled.csv", (), r"line 6: cannot read '1\.5\.0'"),
    ("values_nan.csv", (), r"line 6: 'nan' is not a finite number"),
    ("values_short_line.csv", (), "line 6: 3 fields, not 5"),
    ("values_no_value.csv", (), "no column value"),
    ("values_where.csv", (), r"line 8: cannot read 'tt sample four'"),
    ("values_twice.csv", (), "line 8: sample 3 is given twice"),
    ("values_gap.csv", (), "lacks sample 4 of 1 to 6"),
    ("values_one.csv", (), "1 sample, and a sigma needs at least 2"),
    ("values_no_row.csv", (), "has no row offset_each at tt"),
    ("values_no_sigma.csv", (), "holds 0 values of row offset_sigma_100 at tt"),
    ("values_other_run.csv", (), "not the same run"),
    ("values.csv", ("--samples", 100), "holds 5 samples, not 100"),
    ("values.csv", ("--corner", "ss_cold"), "has no row offset_each at ss_cold"),
])
def test_failures(case, args, message):
    result = run(CASES / case, *args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("offset_budget: ")
    assert re.search(message, result.stderr)


def test_empty_file(tmp_path):
    empty = tmp_path / "values.csv"
    empty.write_text("")
    result = run(empty)
    assert result.returncode == 1
    assert "is empty" in result.stderr


def test_folder_without_values(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no values.csv at" in result.stderr
