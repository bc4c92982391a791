import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import trim  # noqa: E402
import trim_bench  # noqa: E402
from lux_model import LSB, RunError  # noqa: E402


class Converter:
    """An ideal converter with an offset (LSB), a gain error and trim steps that may be scaled or reversed."""

    def __init__(self, offset_lsb=0.0, gain_error=0.0, offset_step=0.5, gain_step=1 / 256):
        self.offset_lsb = offset_lsb
        self.gain_error = gain_error
        self.offset_step = offset_step
        self.gain_step = gain_step
        self.count = 0

    def reading(self, vin, zero, offset_code, gain_code):
        signal = 0.0 if zero else vin / LSB * (1 + self.gain_error) * (1 + gain_code * self.gain_step)
        return signal + self.offset_lsb + offset_code * self.offset_step

    def convert(self, vin, zero=False, offset_code=0, gain_code=0):
        self.count += 1
        return min(max(math.floor(self.reading(vin, zero, offset_code, gain_code) + 0.5), 0), 255)


# procedures
@pytest.mark.parametrize("offset_lsb", [-3.3, -0.2, 0.0, 0.26, 1.9, 7.0])
def test_offset_code_leaves_a_residual_within_half_an_lsb(offset_lsb):
    converter = Converter(offset_lsb=offset_lsb)
    code, count = trim.offset_code(converter)
    residual = converter.reading(0.0, True, code, 0)
    assert 0 <= residual < 0.5
    assert count == code + 1 - (-32) + 1


def test_offset_beyond_range_fails_both_ways():
    with pytest.raises(RunError, match="lowest offset code"):
        trim.offset_code(Converter(offset_lsb=16.6))
    with pytest.raises(RunError, match="never left"):
        trim.offset_code(Converter(offset_lsb=-16.6))


@pytest.mark.parametrize("gain_error", [-0.02, -0.004, 0.0, 0.003, 0.015])
@pytest.mark.parametrize("vin", [0.6017, 0.9, 1.05])
def test_gain_code_leaves_the_reference_near_its_value(gain_error, vin):
    converter = Converter(offset_lsb=0.0, gain_error=gain_error)
    expected = vin / LSB
    code, _ = trim.gain_code(converter, 0, vin, expected)
    residual = converter.reading(vin, False, 0, code) - expected
    # The reading at the first code past the transition is taken half a step above it, so the code chosen
    # is off by at most one step.
    assert abs(residual) <= expected / 256 * 1.05


def test_gain_beyond_range_fails():
    with pytest.raises(RunError, match="lowest gain code"):
        trim.gain_code(Converter(gain_error=0.05), 0, 0.9, 0.9 / LSB)
    with pytest.raises(RunError, match="never reached"):
        trim.gain_code(Converter(gain_error=-0.05), 0, 0.9, 0.9 / LSB)


def test_steps_of_an_ideal_converter():
    converter = Converter()
    offset = trim.offset_steps(converter)
    assert len(offset) == 63
    assert min(offset) == pytest.approx(0.5, abs=1e-3)
    assert max(offset) == pytest.approx(0.5, abs=1e-3)
    gain = trim.gain_steps(converter)
    assert len(gain) == 15
    assert max(gain) == pytest.approx(100 / 256 / (1 - 8 / 256), rel=2e-3)
    assert min(gain) == pytest.approx(100 / 256 / (1 + 6 / 256), rel=2e-3)


def test_reversed_and_doubled_steps_read_as_such():
    assert max(trim.offset_steps(Converter(offset_step=-0.5))) == pytest.approx(-0.5, abs=1e-3)
    assert min(trim.offset_steps(Converter(offset_step=1.0))) == pytest.approx(1.0, abs=1e-3)
    assert max(trim.gain_steps(Converter(gain_step=-1 / 256))) < 0


def test_transition_outside_the_search_fails():
    with pytest.raises(RunError, match="already"):
        trim.transition_v(Converter(offset_lsb=2.0), 1)
    with pytest.raises(RunError, match="not reached"):
        trim.transition_v(Converter(offset_lsb=-40.0), 250)


# brackets
def test_bracket_of_a_known_residual():
    # reading r = 0.3 LSB at the internal zero, moved by half an LSB a step: code 1 from move 1
    readings = {0: 0, 1: 1}
    assert trim.bracket(readings, 1, 0.0, 0.5) == pytest.approx((0.0, 0.5))
    readings = {1: 0, 2: 0, 3: 1}
    assert trim.bracket(readings, 1, 0.0, 0.5) == pytest.approx((-1.0, -0.5))


def test_bracket_needs_both_sides_and_order():
    with pytest.raises(RunError, match="both sides"):
        trim.bracket({0: 0, 1: 0}, 1, 0.0, 0.5)
    with pytest.raises(RunError, match="next below"):
        trim.bracket({0: 0, 2: 1}, 1, 0.0, 0.5)
    with pytest.raises(RunError, match="lies above"):
        trim.bracket({0: 0, 1: 1, 2: 0}, 1, 0.0, 0.5)


def test_farthest_end_in_both_orders():
    assert trim.farthest((-0.2, 0.5)) == 0.5
    assert trim.farthest((-0.5, 0.2)) == -0.5


# the bench's parts
def test_code_bits_twos_complement():
    assert trim_bench.code_bits(-32, 6) == [0, 0, 0, 0, 0, 1]
    assert trim_bench.code_bits(-1, 6) == [1, 1, 1, 1, 1, 1]
    assert trim_bench.code_bits(5, 4) == [1, 0, 1, 0]
    with pytest.raises(RunError):
        trim_bench.code_bits(8, 4)


def test_record_read_and_rejected(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text(trim_bench.record_text(-3, 2))
    assert trim_bench.read_record(path) == (-3, 2)
    path.write_text("offset_code = 1\n")
    with pytest.raises(RunError, match="once each"):
        trim_bench.read_record(path)
    path.write_text("offset_code = 1\ngain_code = 1.5\n")
    with pytest.raises(RunError, match="cannot read"):
        trim_bench.read_record(path)
    path.write_text("offset_code = 40\ngain_code = 0\n")
    with pytest.raises(RunError, match="out of range"):
        trim_bench.read_record(path)
    with pytest.raises(RunError, match="cannot read"):
        trim_bench.read_record(tmp_path / "missing.txt")


def test_first_move_from_a_prediction():
    assert trim_bench.first_move(0.5, 0.5, 0.3) == 1
    assert trim_bench.first_move(0.5, 0.5, -0.7) == 3
    assert trim_bench.first_move(0.5, 0.5, 0.0) == 1
    assert trim_bench.first_move(0.25, 0.125, 0.0) == 2


class Runs:
    """Stands in for the transistor runs: each request converted by a Converter."""

    def __init__(self, converter):
        self.converter = converter
        self.count = 0

    def convert(self, requests):
        self.count += len(requests)
        return [self.converter.convert(level, zero, offset, gain) for zero, offset, gain, level in requests]


# each walk starts from a prediction that is off by 0.2 LSB
@pytest.mark.parametrize("residual", [-0.9, -0.3, 0.1, 0.45, 0.8])
def test_walks_bracket_the_true_residual(residual):
    converter = Converter(offset_lsb=residual)
    vin = 0.9
    expected = vin / LSB
    target = math.floor(expected) + 1
    levels = {
        "zero": (lambda move: (True, move, 0, 0.0), 1, 0.0, 0.5, trim_bench.first_move(0.5, 0.5, residual + 0.2)),
        "reference": (lambda move: (False, 0, 0, vin + move * 0.125 * LSB), target, expected, 0.125,
                      trim_bench.first_move(target - 0.5 - expected, 0.125, residual - 0.2)),
    }
    runs = Runs(converter)
    results = trim_bench.brackets(runs, levels)
    for name in levels:
        low, high = results[name][0]
        assert low <= residual + 1e-9 < high
    assert runs.count <= 2 * 6


def test_walk_gives_up_after_its_limit():
    levels = {"zero": (lambda move: (True, 0, 0, 0.0), 1, 0.0, 0.5, 1)}
    with pytest.raises(RunError, match="no transition"):
        trim_bench.brackets(Runs(Converter()), levels)
