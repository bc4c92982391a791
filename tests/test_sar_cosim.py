"""spice/lux_sar_cosim.spice against lux_sar's ports and the module that d_cosim runs (rtl/lux_sar_cosim.sv)."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "spice" / "lux_sar_cosim.spice"
SHIM = ROOT / "rtl" / "lux_sar_cosim.sv"
LOGIC = ROOT / "spice" / "lux_sar.spice"


def joined_lines(path):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in path.read_text(encoding="utf-8").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(path, name):
    for line in joined_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no subcircuit {name}")


def cosim_vectors():
    found = [line for line in joined_lines(WRAPPER) if line.lower().startswith("acosim")]
    assert len(found) == 1
    vectors = re.findall(r"\[([^\]]*)\]", found[0])
    assert len(vectors) == 2
    return vectors[0].split(), vectors[1].split()


def module_bits(direction):
    """The module's ports of one direction, bit by bit, buses from the most significant bit."""
    bits = []
    for width, names in re.findall(rf"\b{direction}\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", SHIM.read_text()):
        if width:
            high, low = map(int, re.findall(r"\d+", width))
            bits += [f"{names}{k}" for k in range(high, low - 1, -1)]
        else:
            bits.append(names)
    return bits


def test_wrapper_has_the_ports_of_lux_sar():
    assert subckt_ports(WRAPPER, "lux_sar_cosim") == subckt_ports(LOGIC, "lux_sar")


def test_inputs_in_the_module_order():
    inputs, _ = cosim_vectors()
    assert [node.removesuffix("_d") for node in inputs] == module_bits("input")


def test_each_output_kept_or_inverted_to_suit_its_pin():
    _, outputs = cosim_vectors()
    module = module_bits("output")
    assert len(outputs) == len(module) == 32
    for node, bit in zip(outputs, module):
        name, inverted, index = re.fullmatch(r"(\w+?)(_n)?(\d*)", bit).groups()
        assert node.lstrip("~").removesuffix("_d") == name + index
        # every pin has a kit inverter, so a bit that leaves the module inverted passes straight on
        assert node.startswith("~") != bool(inverted)


def test_inverted_outputs_are_those_high_in_reset_with_en_low():
    # with the trim inputs at zero, and GAIN3 high for TRIM_G3 low
    inverted = {bit for bit in module_bits("output") if re.fullmatch(r"\w+?_n\d*", bit)}
    assert inverted == ({"rst_fg_n", "halfn_n", "gain3_n", "latch_clk_n"} | {f"dacn_n{k}" for k in range(8)}
                        | {f"trimn_n{k}" for k in range(6)})


def test_every_input_pin_has_a_kit_buffer_and_a_load():
    ports = subckt_ports(WRAPPER, "lux_sar_cosim")
    lines = joined_lines(WRAPPER)
    for pin in ports[:ports.index("CMP") + 1]:
        buffers = [line for line in lines if line.lower().startswith("x") and line.split()[1] == pin
                   and "buf_1" in line.split()[-1]]
        loads = [line for line in lines if line.lower().startswith("c") and line.split()[1:3] == [pin, "VSS"]]
        assert len(buffers) == 1 and len(loads) == 1, pin


def test_every_output_pin_has_a_kit_inverter():
    ports = subckt_ports(WRAPPER, "lux_sar_cosim")
    pins = ports[ports.index("CMP") + 1:-2]
    lines = joined_lines(WRAPPER)
    for pin in pins:
        drivers = [line for line in lines if line.lower().startswith("x")
                   and line.split()[6] == pin and "inv_1" in line.split()[-1]]
        assert len(drivers) == 1, pin
