import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import linearity  # noqa: E402
import lux_model  # noqa: E402
import model_bench  # noqa: E402
from lux_model import LSB, RunError  # noqa: E402

IDEAL_UNIT = 20e-15
IDEAL = {
    "c_in": 256 * IDEAL_UNIT,
    "c_in_gate": 256 * IDEAL_UNIT,
    "c_half": IDEAL_UNIT / 2,
    "bits": [IDEAL_UNIT * 2 ** k for k in range(8)],
    "gain": [IDEAL_UNIT, 2 * IDEAL_UNIT, 4 * IDEAL_UNIT, 8 * IDEAL_UNIT],
    "trim": [-IDEAL_UNIT * 2 ** k / 2 for k in range(6)],
}


# figures and decks
def test_figures_in_print_order():
    text = "code = 79\nnoise\nerror_lsb = -0.0667\ncode = 181\n  attenuation =  4.85e-01 \n"
    figures = lux_model.parse_figures(text)
    assert figures["code"] == [79, 181]
    assert figures["error_lsb"] == [-0.0667]
    assert figures["attenuation"] == [0.485]


def test_garbled_figure_is_not_read():
    figures = lux_model.parse_figures("offset_mv = 1.2.3\noffset_mv = nan\n")
    assert "offset_mv" not in figures
    with pytest.raises(RunError):
        lux_model.single(figures, "offset_mv", "the trip-point run")


def test_figure_printed_twice_fails_where_once_is_expected():
    with pytest.raises(RunError):
        lux_model.single({"offset_mv": [1.0, 2.0]}, "offset_mv", "the trip-point run")
    assert lux_model.single({"droop_mv": [1.0, 2.0]}, "droop_mv", "the leakage run", 2) == [1.0, 2.0]


def test_deck_keeps_its_title_first(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include $ROOT/benches/frontend.inc\n.end\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/frontend.inc").write_text("* front end\nvdd vdd 0 1.8\n")
    text = lux_model.compose_deck(deck, "/run/header.spice", "/run/cells.spice", {"part": 3}, root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param part=3"]
    assert lines[4:] == ["* front end", "vdd vdd 0 1.8", ".end"]


def test_includes_inlined_at_any_depth(tmp_path):
    (tmp_path / "a.inc").write_text("* a\n.include $ROOT/b.inc\nra 1 0 1k\n")
    (tmp_path / "b.inc").write_text("rb 2 0 2k\n")
    text = lux_model.inline_includes("title\n.include $ROOT/a.inc\n.end\n", tmp_path)
    assert text.splitlines() == ["title", "* a", "rb 2 0 2k", "ra 1 0 1k", ".end"]


def test_missing_or_circular_include_fails(tmp_path):
    with pytest.raises(RunError):
        lux_model.inline_includes(".include $ROOT/none.inc\n", tmp_path)
    (tmp_path / "loop.inc").write_text(".include $ROOT/loop.inc\n")
    with pytest.raises(RunError):
        lux_model.inline_includes(".include $ROOT/loop.inc\n", tmp_path)


def test_cosim_logic_reached_through_a_link(tmp_path):
    root = tmp_path / "Project"
    (root / "build/sar").mkdir(parents=True)
    (root / "build/sar/Logic.vvp").write_text("compiled")
    folder = tmp_path / "run"
    folder.mkdir()
    deck = 'title\n.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/Logic.vvp"]\nr1 1 0 1k\n'
    text = lux_model.link_cosim(deck, folder, root)
    assert '.model logic d_cosim simulation="ivlng" sim_args=["./cosim0.vvp"]' in text.splitlines()
    assert (folder / "cosim0.vvp").read_text() == "compiled"
    assert lux_model.link_cosim("title\nr1 1 0 1k\n", folder, root) == "title\nr1 1 0 1k\n"


def test_cosim_logic_not_built_fails(tmp_path):
    deck = '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/none.vvp"]\n'
    with pytest.raises(RunError):
        lux_model.link_cosim(deck, tmp_path, tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RunError):
        lux_model.compose_deck(tmp_path / "none.sp", "h", "n")


# model parameters
def test_parameters_from_block_figures():
    parameters = lux_model.model_parameters(IDEAL, 0.5, 2e-3, 1e-3)
    assert parameters["C_TOTAL"] == pytest.approx(2 * 256 * IDEAL_UNIT)
    assert parameters["OFFSET"] == pytest.approx(1e-3)
    assert parameters["DROOP_LOW"] == pytest.approx(0.5e-3)
    assert parameters["DROOP_HIGH"] == pytest.approx(0.5e-3)
    assert parameters["GATE_LOW"] != parameters["GATE_HIGH"]
    assert parameters["C_BIT7"] == pytest.approx(128 * IDEAL_UNIT)
    assert parameters["C_BIT0"] == pytest.approx(IDEAL_UNIT)


@pytest.mark.parametrize("attenuation", [0.0, -0.5, 1.5])
def test_attenuation_out_of_range_fails(attenuation):
    with pytest.raises(RunError):
        lux_model.model_parameters(IDEAL, attenuation, 0.0, 0.0)


def test_negative_capacitance_fails():
    caps = dict(IDEAL, bits=[-1e-15] + IDEAL["bits"][1:])
    with pytest.raises(RunError):
        lux_model.model_parameters(caps, 0.5, 0.0, 0.0)


# the model in Icarus
@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return lux_model.compile_model(lux_model.model_parameters(IDEAL, 0.49, 0.0, 0.0), folder)


def test_model_rounds_to_the_nearest_code(ideal_model):
    # 0.370 V is 78.93 LSB and 0.850 V is 181.33 LSB
    assert lux_model.model_pair(ideal_model, 0.370, 0.850) == [79, 181]
    assert lux_model.model_pair(ideal_model, 0.850, 0.370) == [181, 79]


def test_model_offset_moves_the_code(tmp_path):
    # one LSB of offset at the input, positive, means the comparator trips one LSB late
    parameters = lux_model.model_parameters(IDEAL, 0.49, LSB, 0.0)
    binary = lux_model.compile_model(parameters, tmp_path)
    assert lux_model.model_pair(binary, 0.370, 0.850) == [80, 182]


def test_model_ramp_counts(ideal_model):
    points = lux_model.model_ramp(ideal_model, 0.0, LSB, 4)
    assert [code for _, code in points] == [0, 1, 2, 3]


# model against transistors
def test_agreement_is_model_less_transistor():
    assert model_bench.agreement([80, 180], [79, 181]) == [1, -1]
    with pytest.raises(RunError):
        model_bench.agreement([80], [79, 181])


def test_transistor_codes_need_two_whole_codes():
    assert model_bench.transistor_codes({"code": [79.0, 181.0], "vin_v": [0.37, 0.85]}) == ([79, 181], [0.37, 0.85])
    with pytest.raises(RunError):
        model_bench.transistor_codes({"code": [79.0], "vin_v": [0.37]})
    with pytest.raises(RunError):
        model_bench.transistor_codes({"code": [79.5, 181.0], "vin_v": [0.37, 0.85]})
    with pytest.raises(RunError):
        model_bench.transistor_codes({"code": [79.0, 256.0], "vin_v": [0.37, 0.85]})


# DNL
def ramp_of_widths(widths, step=1 / 64):
    points = []
    level = 0.0
    for code, width in enumerate(widths):
        for _ in range(round(width / step)):
            points.append((level, code))
            level += step
    return points


def test_ideal_ramp_has_no_dnl():
    worst, missing = linearity.dnl(ramp_of_widths([1.0] * 256), 1 / 64)
    assert worst == pytest.approx(0.0)
    assert missing == 0


def test_double_width_reads_one_lsb():
    widths = [1.0] * 256
    widths[100] = 2.0
    worst, missing = linearity.dnl(ramp_of_widths(widths), 1 / 64)
    assert worst == pytest.approx(1.0, abs=0.01)
    assert missing == 0


def test_missing_code_reads_minus_one():
    widths = [1.0] * 256
    widths[64] = 0.0
    worst, missing = linearity.dnl(ramp_of_widths(widths), 1 / 64)
    assert worst == pytest.approx(-1.0, abs=0.01)
    assert missing == 1


@pytest.mark.parametrize("wide, narrow, expected", [(120, 140, 0.5), (140, 120, 0.5)])
def test_worst_keeps_its_sign_in_either_order(wide, narrow, expected):
    widths = [1.0] * 256
    widths[wide] = 1.5
    widths[narrow] = 0.75
    worst, _ = linearity.dnl(ramp_of_widths(widths), 1 / 64)
    assert worst == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("wide, narrow", [(120, 140), (140, 120)])
def test_negative_worst_in_either_order(wide, narrow):
    widths = [1.0] * 256
    widths[wide] = 1.25
    widths[narrow] = 0.5
    worst, _ = linearity.dnl(ramp_of_widths(widths), 1 / 64)
    assert worst == pytest.approx(-0.5, abs=0.01)


def test_ramp_short_of_full_scale_fails():
    with pytest.raises(RunError):
        linearity.dnl(ramp_of_widths([1.0] * 255), 1 / 64)


def test_code_out_of_range_fails():
    with pytest.raises(RunError):
        linearity.dnl(ramp_of_widths([1.0] * 256) + [(300.0, 256)], 1 / 64)


# mismatch draws
def test_readout_values_by_name():
    text = ("@c.xcore.x1.c1[capacitance] = 1.986312e-14\n"
            "@c.xcore.x2.c1[capacitance] = 1.983010e-14\n")
    assert linearity.parse_readout(text, ["x1", "x2"]) == {"x1": 1.986312e-14, "x2": 1.983010e-14}


def test_readout_missing_duplicate_or_foreign_unit_fails():
    one = "@c.xcore.x1.c1[capacitance] = 1.98e-14\n"
    with pytest.raises(RunError):
        linearity.parse_readout(one, ["x1", "x2"])
    with pytest.raises(RunError):
        linearity.parse_readout(one + one, ["x1"])
    with pytest.raises(RunError):
        linearity.parse_readout(one + "@c.xcore.x9.c1[capacitance] = 1.98e-14\n", ["x1"])


def test_wide_factor_of_the_unit():
    # 2.8 % um over 2.975 um against 0.47 % um over 3.15 um
    expected = (2.8 / 2.975) / (0.47 / 3.15)
    assert linearity.wide_factor(3.0, 3.0, "typ") == pytest.approx(expected, rel=1e-9)


def test_draws_and_scaling():
    units = [("x1", 3.0, 3.0), ("x2", 3.0, 3.0)]
    nominal = 2e-15 * 3.15 * 3.15
    unit_draws = linearity.draws(units, {"x1": nominal * 1.001, "x2": nominal * 0.998}, "typ")
    assert unit_draws["x1"] == pytest.approx(0.001)
    assert unit_draws["x2"] == pytest.approx(-0.002)
    scaled = linearity.scaled_values(units, unit_draws, "typ", lambda w, l, cap: 6.0)
    assert scaled["x1"] == pytest.approx(nominal * 1.006)
    assert scaled["x2"] == pytest.approx(nominal * 0.988)


def test_spread_of_known_draws():
    units = [("a", 3.0, 3.0), ("b", 3.0, 3.0), ("c", 2.08, 2.075)]
    spread = linearity.spread_pct(units, {"a": 0.001, "b": -0.001, "c": 0.5})
    assert spread == pytest.approx(100 * math.sqrt(2e-6))
    assert linearity.expected_spread_pct("typ") == pytest.approx(0.47 / 3.15)


# kit cells that a deck adds
LIBRARY = """* kit cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def test_kit_cells_taken_by_name():
    text = lux_model.kit_cells(["sky130_fd_sc_hd__dfxtp_1"], LIBRARY)
    assert text.startswith(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D")
    assert "inv_1" not in text
    assert text.rstrip().endswith(".ends")


def test_kit_cell_not_in_library_fails():
    with pytest.raises(RunError):
        lux_model.kit_cells(["sky130_fd_sc_hd__nand2_1"], LIBRARY)


def test_unclosed_kit_cell_fails():
    with pytest.raises(RunError):
        lux_model.kit_cells(["sky130_fd_sc_hd__dfxtp_1"], LIBRARY.rsplit(".ends", 1)[0])


def test_only_cells_missing_from_the_netlist():
    deck = "title\nxhost 0 d 0 0 h h q sky130_fd_sc_hd__dfxtp_1\nxinv a 0 0 h h y sky130_fd_sc_hd__inv_1\n"
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    assert lux_model.missing_kit_cells(deck, netlist) == ["sky130_fd_sc_hd__dfxtp_1"]


def test_cells_of_included_project_files_count():
    deck = "title\n.include $ROOT/benches/converter.inc\n"
    assert "sky130_fd_sc_hd__dfxtp_1" in lux_model.missing_kit_cells(deck, "")


def test_missing_included_file_fails():
    with pytest.raises(RunError):
        lux_model.missing_kit_cells("title\n.include $ROOT/benches/none.inc\n", "")


def test_model_couplings_subtract_the_dummy():
    import core_ratios

    caps = {("fga", "pin"): 5.2e-12, ("fgd", "pin"): 0.1e-12, ("fga", "ph"): 10e-15, ("fgd", "ph"): 1e-15}
    caps.update({("fga", f"pb{k}"): 20e-15 * 2 ** k for k in range(8)})
    caps[("fgd", "pb7")] = 2e-15
    couplings = core_ratios.model_couplings(caps)
    assert couplings["c_in"] == pytest.approx(5.1e-12)
    assert couplings["c_in_gate"] == pytest.approx(5.2e-12)
    assert couplings["c_half"] == pytest.approx(9e-15)
    assert couplings["bits"][7] == pytest.approx(2.558e-12)
    assert couplings["bits"][0] == pytest.approx(20e-15)


def test_rising_droop_reads_low(tmp_path):
    # 5 LSB a millisecond at the input: the gate has risen by about 4 LSB when the last bits are tried
    parameters = lux_model.model_parameters(IDEAL, 0.49, 0.0, 5 * LSB / 1e-3)
    binary = lux_model.compile_model(parameters, tmp_path)
    low, high = lux_model.model_pair(binary, 0.370, 0.850)
    assert 73 <= low <= 78
    assert 175 <= high <= 180


# droop that follows the gate
def test_droop_ends_scale_to_the_gate():
    ends = [lux_model.DroopPoint(0.271, -0.064), lux_model.DroopPoint(-0.268, 0.065)]
    parameters = lux_model.model_parameters(IDEAL, 0.5, 0.0, ends)
    assert parameters["DROOP_LOW"] == pytest.approx(-0.032)
    assert parameters["DROOP_HIGH"] == pytest.approx(0.0325)
    assert parameters["GATE_LOW"] == pytest.approx(0.271)
    assert parameters["GATE_HIGH"] == pytest.approx(-0.268)


@pytest.mark.parametrize("ends", [
    [(0.27, 1e-3), (0.275, -1e-3)],
    [(0.27, 1e-3)],
    [(0.27, 1e-3), (-0.27, 1e-3), (0.0, 0.0)],
    [(0.27, math.nan), (-0.27, 1e-3)],
])
def test_droop_ends_that_set_no_line_fail(ends):
    with pytest.raises(RunError):
        lux_model.model_parameters(IDEAL, 0.5, 0.0, ends)


def test_leakage_run_figures_in_print_order():
    figures = {"attenuation": [0.48, 0.48], "fg_spread_mv": [271.0, -268.0], "droop_mv": [-0.064, 0.065]}
    low, high = model_bench.droop_points(figures)
    assert low.gate_v == pytest.approx(0.271) and low.rate_v_per_s == pytest.approx(-0.064)
    assert high.gate_v == pytest.approx(-0.268) and high.rate_v_per_s == pytest.approx(0.065)


@pytest.mark.parametrize("figures", [
    {"fg_spread_mv": [271.0], "droop_mv": [-0.064, 0.065]},
    {"fg_spread_mv": [271.0, -268.0], "droop_mv": [-0.064]},
    {"droop_mv": [-0.064, 0.065]},
    {"fg_spread_mv": [271.0, 271.0], "droop_mv": [-0.064, 0.065]},
])
def test_leakage_run_that_cannot_be_read_fails(figures):
    with pytest.raises(RunError):
        model_bench.droop_points(figures)


def reference_code(vin, parameters, half_period=50e-6):
    """The search with the droop stepped as the model steps it, one half period at a time from the sampling
    instant, each step at the rate of the gate level that it began with."""
    total = parameters["C_TOTAL"]
    # with both trim codes at zero, PG3 follows the input plate
    sampled = (parameters["C_IN"] + parameters["C_GAIN3"]) * vin + parameters["C_HALF"] * lux_model.VREF

    def rate(gate):
        slope = (parameters["DROOP_HIGH"] - parameters["DROOP_LOW"]) / (parameters["GATE_HIGH"]
                                                                       - parameters["GATE_LOW"])
        return parameters["DROOP_LOW"] + slope * (gate - parameters["GATE_LOW"])

    drooped = rate(0.0) * half_period
    code = 0
    for bit in range(7, -1, -1):
        trial = code | 1 << bit
        charge = lux_model.VREF * sum(parameters[f"C_BIT{k}"] for k in range(8) if trial >> k & 1)
        drooped += rate((charge - sampled) / total + drooped) * half_period
        gate = (charge - sampled) / total + drooped
        if gate <= parameters["OFFSET"]:
            code = trial
        drooped += rate(gate) * half_period
    return code


# The gate sits about 0.11 V above VR after the MSB trial at 0.370 V and 0.12 V below it at 0.850 V.
SLOPED = [lux_model.DroopPoint(-0.27, -40 * LSB / 1e-3), lux_model.DroopPoint(0.27, 40 * LSB / 1e-3)]
OFFSET_LINE = [lux_model.DroopPoint(-0.27, 40 * LSB / 1e-3), lux_model.DroopPoint(0.27, 0.0)]


@pytest.mark.parametrize("ends", [SLOPED, SLOPED[::-1], OFFSET_LINE])
def test_droop_follows_the_gate_level(tmp_path, ends):
    parameters = lux_model.model_parameters(IDEAL, 0.49, 0.0, ends)
    binary = lux_model.compile_model(parameters, tmp_path)
    expected = [reference_code(vin, parameters) for vin in (0.370, 0.850)]
    assert lux_model.model_pair(binary, 0.370, 0.850) == expected

    # a flat droop at the line's mean reads otherwise, so the gate's level is what moved the codes
    mean = (ends[0].rate_v_per_s + ends[1].rate_v_per_s) / 2
    flat = lux_model.model_parameters(IDEAL, 0.49, 0.0, mean)
    assert [reference_code(vin, flat) for vin in (0.370, 0.850)] != expected


def test_reference_search_without_droop_rounds():
    parameters = lux_model.model_parameters(IDEAL, 0.49, 0.0, 0.0)
    assert [reference_code(vin, parameters) for vin in (0.370, 0.850)] == [79, 181]


# average power of single conversions
def test_average_power_known_answer():
    assert lux_model.average_power(10, 1.7e-9, 5e-9) == pytest.approx(22e-9)
    assert lux_model.average_power(0, 1.7e-9, 5e-9) == pytest.approx(5e-9)
    assert lux_model.average_power(900, 2e-9, 0.0) == pytest.approx(1.8e-6)


@pytest.mark.parametrize("rate", [1000, 1 / lux_model.SINGLE_CONVERSION_S, 5000])
def test_rate_past_the_conversion_time_fails(rate):
    with pytest.raises(RunError, match="must stay under 909.1 S/s"):
        lux_model.average_power(rate, 1.7e-9, 5e-9)


@pytest.mark.parametrize("arguments", [(-1, 1.7e-9, 5e-9), (10, -1e-9, 5e-9), (10, 1.7e-9, math.inf),
                                       (10, math.nan, 5e-9)])
def test_average_power_of_bad_values_fails(arguments):
    with pytest.raises(RunError):
        lux_model.average_power(*arguments)


def test_single_bench_figures_in_si_units():
    text = "code = 62\nerror_lsb = 0.13\nenergy_nj = 1.70\npoff_nw = 4.2\npower_10sps_nw = 21.2\n"
    energy, off_power = lux_model.single_bench(text)
    assert energy == pytest.approx(1.7e-9)
    assert off_power == pytest.approx(4.2e-9)
    assert lux_model.single_bench({"energy_uj": 0.0017, "poff_pw": 4200}, "energy_uj", "poff_pw") == \
        pytest.approx((1.7e-9, 4.2e-9))


@pytest.mark.parametrize("text", [
    "poff_nw = 4.2\n",
    "energy_nj = 1.70\n",
    "energy_nj = 1.70\nenergy_nj = 1.70\npoff_nw = 4.2\n",
    "energy_nj = 1.7.0\npoff_nw = 4.2\n",
    "energy_nj = -1.70\npoff_nw = 4.2\n",
])
def test_single_bench_that_cannot_be_read_fails(text):
    with pytest.raises(RunError):
        lux_model.single_bench(text)


def test_single_bench_figure_without_unit_fails():
    with pytest.raises(RunError, match="names no unit"):
        lux_model.single_bench({"energy": 1.7, "poff_nw": 4.2}, "energy", "poff_nw")


# trims
def test_trim_couplings_are_passed_and_checked():
    parameters = lux_model.model_parameters(IDEAL, 0.5, 0.0, 0.0)
    assert parameters["C_IN"] == pytest.approx(248 * IDEAL_UNIT)
    assert parameters["C_GAIN3"] == pytest.approx(8 * IDEAL_UNIT)
    assert parameters["C_TRIM5"] == pytest.approx(-16 * IDEAL_UNIT)
    with pytest.raises(RunError, match="gain and"):
        lux_model.model_parameters(dict(IDEAL, trim=IDEAL["trim"][:5]), 0.5, 0.0, 0.0)
    with pytest.raises(RunError, match="gain and"):
        lux_model.model_parameters({key: value for key, value in IDEAL.items() if key != "gain"}, 0.5, 0.0, 0.0)
    with pytest.raises(RunError, match="dummy gate"):
        lux_model.model_parameters(dict(IDEAL, trim=[IDEAL_UNIT / 2] + IDEAL["trim"][1:]), 0.5, 0.0, 0.0)
    with pytest.raises(RunError, match="positive"):
        lux_model.model_parameters(dict(IDEAL, gain=[-IDEAL_UNIT] + IDEAL["gain"][1:]), 0.5, 0.0, 0.0)


def test_session_converts_with_both_trims(tmp_path):
    binary = lux_model.compile_model(lux_model.model_parameters(IDEAL, 0.49, 0.0, 0.0), tmp_path)
    with lux_model.ModelSession(binary) as model:
        # the half unit puts the internal zero half an LSB below the first transition
        assert model.convert(0.0, True, 0, 0) == 0
        assert model.convert(0.0, True, 2, 0) == 1
        assert model.convert(0.0, True, -32, 0) == 0
        assert model.convert(0.0, True, 31, 0) == 16
        assert model.convert(0.600, False, 0, 0) == 128
        assert model.convert(0.600, False, 0, 7) == 132
        assert model.convert(0.600, False, 0, -8) == 124
        # ZERO keeps the input off the gate
        assert model.convert(0.600, True, 0, 0) == 0
    assert model.count == 8


def test_session_refuses_codes_out_of_range(tmp_path):
    binary = lux_model.compile_model(lux_model.model_parameters(IDEAL, 0.49, 0.0, 0.0), tmp_path)
    with pytest.raises(RunError, match="out of range"):
        with lux_model.ModelSession(binary) as model:
            model.convert(0.1, False, 32, 0)
    with pytest.raises(RunError, match="out of range"):
        with lux_model.ModelSession(binary) as model:
            model.convert(0.1, False, 0, -9)


def test_session_without_a_model_fails(tmp_path):
    with pytest.raises(RunError, match="answered"):
        with lux_model.ModelSession(tmp_path / "missing.vvp") as model:
            model.convert(0.1)
