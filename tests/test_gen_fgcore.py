import collections
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_fgcore  # noqa: E402

# the kit's MIM model: 2 fF/um2 on the drawn size plus 0.15 um
MIM_FF_PER_UM2 = 2.0
MIM_GROW_UM = 0.15


def mim_ff(size):
    width, length = size
    return MIM_FF_PER_UM2 * (width + MIM_GROW_UM) * (length + MIM_GROW_UM)


@pytest.fixture(scope="module")
def text():
    return gen_fgcore.netlist()


@pytest.fixture(scope="module")
def caps(text):
    """(gate, plate) -> list of sizes"""
    found = collections.defaultdict(list)
    for line in text.splitlines():
        if gen_fgcore.MIM in line:
            name, gate, plate, _model, width, length = line.split()
            found[(gate, plate)].append((float(width[2:]), float(length[2:])))
    return found


def test_ports_in_order(text):
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == gen_fgcore.PORTS
    assert " ".join(gen_fgcore.PORTS) == (
        "PIN PH PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PG0 PG1 PG2 PG3 PT0 PT1 PT2 PT3 PT4 PT5 RST VR DA DD TAIL VSS")


def test_binary_dac_and_input(caps):
    assert caps[("fga", "PIN")] == [(3.0, 3.0)] * 248
    for bit in range(8):
        assert caps[("fga", f"PB{bit}")] == [(3.0, 3.0)] * (2 ** bit)
    assert caps[("fga", "VSS")] == [(3.0, 3.0)]
    assert caps[("fga", "PH")] == [(2.08, 2.075)]


def test_gain_plates(caps):
    # C_IN at gain code 0 is PIN with PG3, 256 units
    assert caps[("fga", "PG3")] == [(3.0, 3.0)] * 8
    assert len(caps[("fga", "PIN")] + caps[("fga", "PG3")]) == 256
    for bit in range(3):
        assert caps[("fga", f"PG{bit}")] == [(3.0, 3.0)] * (2 ** bit)
    assert not any(gate == "fgd" and plate.startswith("PG") for gate, plate in caps)


def test_offset_trim_plates(caps):
    assert caps[("fgd", "PT0")] == [(2.08, 2.075)]
    for bit in range(1, 6):
        assert caps[("fgd", f"PT{bit}")] == [(3.0, 3.0)] * (2 ** (bit - 1))
    assert not any(gate == "fga" and plate.startswith("PT") for gate, plate in caps)


def test_dummy_matches_active(caps):
    active = sum(mim_ff(size) for (gate, _), sizes in caps.items() if gate == "fga" for size in sizes)
    dummy = sum(mim_ff(size) for (gate, _), sizes in caps.items() if gate == "fgd" for size in sizes)
    assert len(caps[("fgd", "VSS")]) == 488
    assert dummy == pytest.approx(active, rel=1e-12)
    assert sorted(size for (gate, _), sizes in caps.items() if gate == "fga" for size in sizes) == sorted(
        size for (gate, _), sizes in caps.items() if gate == "fgd" for size in sizes)


def test_half_unit_is_half(caps):
    ratio = mim_ff(caps[("fga", "PH")][0]) / mim_ff(caps[("fga", "PB0")][0])
    assert ratio == pytest.approx(0.5, abs=0.001)


def test_devices_have_junctions_and_no_multiplier(text):
    names = []
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        names.append(line.split()[0])
        assert not re.search(r"\bm=", line)
        if gen_fgcore.NFET in line:
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line
    assert len(names) == len(set(names))
    assert len(names) == 8 + 2 + 2 * 520


def test_pair_and_switch_sizes(text):
    pair = [line for line in text.splitlines() if line.startswith(("xpa", "xpd"))]
    assert len(pair) == 8
    assert all("w=4.0 l=2.0" in line for line in pair)
    switches = [line.split() for line in text.splitlines() if line.startswith(("xra", "xrd"))]
    assert [s[1:4] for s in switches] == [["fga", "RST", "VR"], ["fgd", "RST", "VR"]]


def test_junction_formula():
    assert gen_fgcore.junctions(2.0) == "ad=0.58 as=0.58 pd=4.58 ps=4.58"


def test_committed_netlist_is_current(text):
    assert (ROOT / "spice" / "lux_fgcore.spice").read_text() == text


def test_writes_file(tmp_path):
    out = tmp_path / "core.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_fgcore.py"), str(out)], check=True)
    assert out.read_text() == gen_fgcore.netlist()


def test_unwritable_output_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gen_fgcore.py"), str(tmp_path / "missing" / "core.spice")],
        capture_output=True,
    )
    assert result.returncode != 0
