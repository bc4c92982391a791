#!/usr/bin/env python3
"""Write spice/lux_sar.spice from the gate netlist of lux_sar and the kit's cell SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "lux_sar"
PORTS = (["CLK", "RST_N", "EN", "START", "ZERO"] + [f"TRIM_OS{k}" for k in range(6)]
         + [f"TRIM_G{k}" for k in range(4)] + ["CMP", "RST_FG", "SAMPLE", "HALFN"]
         + [f"DACN{k}" for k in range(8)] + [f"TRIMN{k}" for k in range(6)] + [f"GAIN{k}" for k in range(4)]
         + ["BIAS_EN", "LATCH_CLK"] + [f"D{k}" for k in range(8)] + ["EOC"])
SUPPLIES = ["VDD", "VSS"]
POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "COUT", "COUT_N", "SUM", "GCLK", "HI", "LO"}

# estimated wire loads
# Every net that a cell pin of lux_sar touches gets 1.5 fF plus 1 fF for each input pin on it, to VSS.
# The 90 cells cover about 1000 um2, so placed they fit in about 40 um square. At about 0.15 fF/um for
# li1 and metal 1 with their neighbours, that is 10 um of route from the driver and 7 um more for each
# sink. Ports count where the cells drive or read them, with only the route inside the block, since
# lux_adc loads the nets between blocks. VDD, VSS and the pins tied to them get none.
WIRE_FIXED_FF = 1.5
WIRE_PER_SINK_FF = 1.0

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<punct>[()\[\]{},;:.=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 30]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, text.count("\n", 0, position) + 1))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None, self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("gate netlist ends early")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.index += 1
            return True
        return False


def split_bit(name):
    # An escaped name such as dacn[3] (left by splitnets) is the same bit as a bus select.
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        return match.group(1), int(match.group(2))
    return name, None


def parse_verilog(text):
    """Return (module name, ports, declared nets, cells) of a flat gate netlist."""
    tokens = tokenize(text)
    parser = Parser(tokens)
    modules = [value for kind, value, _ in tokens if kind == "name" and value == "module"]
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module in the gate netlist, found {len(modules)}")

    parser.take("name", "module")
    module = parser.take("name")[1]
    ports = []
    if parser.accept("("):
        while not parser.accept(")"):
            ports.append(parser.take("name")[1])
            parser.accept(",")
    parser.take("punct", ";")

    declared = {}
    directions = {}
    cells = []
    while True:
        kind, value, line = parser.peek()
        if kind is None:
            raise NetlistError("gate netlist has no endmodule")
        if kind == "name" and value == "endmodule":
            parser.take()
            break
        if kind == "name" and value in ("input", "output", "inout", "wire"):
            parser.take()
            width = None
            if parser.accept("["):
                high = int(parser.take("number")[1])
                parser.take("punct", ":")
                low = int(parser.take("number")[1])
                parser.take("punct", "]")
                width = (min(high, low), max(high, low))
            while True:
                name = parser.take("name")[1]
                if name in declared and declared[name] != width:
                    raise NetlistError(f"line {line}: {name} declared twice with different widths")
                declared[name] = width
                if value != "wire":
                    directions[name] = value
                if not parser.accept(","):
                    break
            parser.take("punct", ";")
            continue
        if kind == "name" and value == "assign":
            raise NetlistError(f"line {line}: assign statements are not supported "
                               "(the synthesis must leave buffers instead)")
        if kind == "name":
            cells.append(parse_cell(parser))
            continue
        raise NetlistError(f"line {line}: cannot parse {value!r}")

    if parser.peek()[0] is not None:
        raise NetlistError(f"line {parser.peek()[2]}: text after endmodule")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, declared, cells


def parse_cell(parser):
    _, cell_type, line = parser.take("name")
    instance = parser.take("name")[1]
    parser.take("punct", "(")
    pins = {}
    while not parser.accept(")"):
        parser.take("punct", ".")
        pin = parser.take("name")[1]
        parser.take("punct", "(")
        kind, value, pin_line = parser.peek()
        if kind == "punct" and value == ")":
            raise NetlistError(f"line {pin_line}: pin {pin} of {instance} is left open")
        if kind == "constant":
            parser.take()
            net = ("constant", value)
        elif kind == "name":
            name = parser.take()[1]
            bit = None
            if parser.accept("["):
                bit = int(parser.take("number")[1])
                parser.take("punct", "]")
            net = ("net", name, bit)
        else:
            raise NetlistError(f"line {pin_line}: cannot parse the net on pin {pin} of {instance}")
        parser.take("punct", ")")
        if pin in pins:
            raise NetlistError(f"line {pin_line}: pin {pin} of {instance} connected twice")
        pins[pin] = net
        parser.accept(",")
    parser.take("punct", ";")
    return cell_type, instance, pins, line


def parse_kit(text):
    """Return the pin order of every .subckt in the kit's cell SPICE."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"kit SPICE has a .subckt line with no name: {line!r}")
            if fields[1] in cells:
                raise NetlistError(f"kit SPICE defines {fields[1]} twice")
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError("kit SPICE defines no subcircuit")
    return cells


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class NetNames:
    def __init__(self, ports, declared):
        self.declared = declared
        self.names = {}
        self.taken = {name.lower(): name for name in PORTS + SUPPLIES}
        expected = set(PORTS)
        for port in ports:
            width = declared[port]
            bits = [None] if width is None else range(width[0], width[1] + 1)
            for bit in bits:
                base, index = split_bit(port) if bit is None else (port, bit)
                name = base.upper() + ("" if index is None else str(index))
                if name not in expected:
                    raise NetlistError(f"port {port if bit is None else f'{port}[{bit}]'} "
                                       f"is not a port of {SUBCKT}")
                expected.discard(name)
                self.names[(port, bit)] = name
        if expected:
            raise NetlistError(f"gate netlist lacks the ports {' '.join(sorted(expected))}")

    def lookup(self, name, bit, where):
        if name not in self.declared:
            raise NetlistError(f"{where}: net {name} is not declared")
        width = self.declared[name]
        if width is None and bit is not None:
            raise NetlistError(f"{where}: {name} is not a bus")
        if width is not None and (bit is None or not width[0] <= bit <= width[1]):
            raise NetlistError(f"{where}: {name} needs a bit select within [{width[1]}:{width[0]}]")
        key = (name, bit)
        if key not in self.names:
            base, index = split_bit(name) if bit is None else (name, bit)
            plain = spice_name(base if index is None else f"{base}_{index}")
            if plain.lower() in self.taken:
                raise NetlistError(f"{where}: net {name} clashes with {self.taken[plain.lower()]} "
                                   "once written for SPICE")
            self.taken[plain.lower()] = plain
            self.names[key] = plain
        return self.names[key]


def cell_lines(cells, kit, nets):
    lines = []
    sinks = {}
    instances = set()
    for cell_type, instance, pins, line in cells:
        where = f"line {line}, {instance}"
        if cell_type not in kit:
            raise NetlistError(f"{where}: unknown cell {cell_type}")
        name = "X" + spice_name(instance)
        if name.lower() in instances:
            raise NetlistError(f"{where}: instance name {name} used twice")
        instances.add(name.lower())

        extra = [pin for pin in pins if pin not in kit[cell_type] or pin in POWER_PINS]
        if extra:
            raise NetlistError(f"{where}: pins {' '.join(extra)} are not signal pins of {cell_type}")
        nodes = []
        for pin in kit[cell_type]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"{where}: pin {pin} of {cell_type} is not connected")
            net = pins[pin]
            if net[0] == "constant":
                nodes.append(constant_rail(net[1], where))
                continue
            node = nets.lookup(net[1], net[2], where)
            nodes.append(node)
            sinks[node] = sinks.get(node, 0) + (pin not in OUTPUT_PINS)
        lines.append(" ".join([name] + nodes + [cell_type]))
    return lines, sinks


def wire_lines(sinks):
    lines = []
    for node, count in sinks.items():
        load = WIRE_FIXED_FF + WIRE_PER_SINK_FF * count
        lines.append(f"cw_{node} {node} VSS {load:g}f")
    return lines


def constant_rail(value, where):
    digits = value.split("'")[1][1:].replace("_", "").lower()
    if digits.strip("0") == "":
        return "VSS"
    if digits.lstrip("0") == "1":
        return "VDD"
    raise NetlistError(f"{where}: constant {value} is neither 0 nor 1")


def describe(path):
    path = Path(path).resolve()
    root = os.environ.get("PDK_ROOT")
    if root and path.is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(Path(root).resolve()))
    if path.is_relative_to(Path.cwd()):
        return str(path.relative_to(Path.cwd()))
    return str(path)


def build(verilog_text, kit_text, verilog_source, kit_source):
    module, ports, declared, cells = parse_verilog(verilog_text)
    if module != SUBCKT:
        raise NetlistError(f"gate netlist holds module {module}, not {SUBCKT}")
    if not cells:
        raise NetlistError("gate netlist has no cells")
    kit = parse_kit(kit_text)
    nets = NetNames(ports, declared)
    body, sinks = cell_lines(cells, kit, nets)
    header = [
        f"* SAR control logic of lux_adc as sky130_fd_sc_hd standard cells",
        f"* Generated by scripts/sar_netlist.py from {verilog_source} and {kit_source}.",
        "* Do not edit by hand. Rerun the synthesis and the script instead.",
        "",
        f".subckt {SUBCKT} " + " ".join(PORTS + SUPPLIES),
        "* cells and drive strengths as abc chose them against the tt Liberty",
    ]
    loads = [
        "",
        f"* estimated wire loads, {WIRE_FIXED_FF:g} fF a net and {WIRE_PER_SINK_FF:g} fF an input pin",
    ]
    return "\n".join(header + body + loads + wire_lines(sinks) + [f".ends {SUBCKT}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", nargs="?", default="build/sar/lux_sar.v", help="gate netlist from Yosys")
    parser.add_argument("kit", nargs="?", help="kit cell SPICE (default: under $PDK_ROOT)")
    parser.add_argument("output", nargs="?", default="spice/lux_sar.spice")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("sar_netlist: PDK_ROOT is not set and no kit SPICE was given")
        kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    for path in (args.verilog, kit_path):
        if not os.path.isfile(path):
            sys.exit(f"sar_netlist: {path} does not exist")

    try:
        text = build(Path(args.verilog).read_text(), Path(kit_path).read_text(),
                     describe(args.verilog), describe(kit_path))
    except NetlistError as error:
        sys.exit(f"sar_netlist: {args.verilog}: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
