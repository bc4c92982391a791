#!/usr/bin/env python3
"""Capacitor ratio, carries and trim plate sizes of lux_fgcore from its schematic or extracted netlist."""

import argparse
import os
import re
import sys

CELL = "lux_fgcore"
ACTIVE = "fga"
DUMMY = "fgd"
GATES = (ACTIVE, DUMMY)
BITS = 8
GAIN_BITS = 4
TRIM_BITS = 6
INPUT = "pin"
HALF = "ph"
GROUND = "vss"
DAC = tuple(f"pb{j}" for j in range(BITS))
GAIN = tuple(f"pg{j}" for j in range(GAIN_BITS))
TRIM = tuple(f"pt{j}" for j in range(TRIM_BITS))
SWITCHED = (INPUT, HALF) + DAC + GAIN + TRIM
MIM = "sky130_fd_pr__cap_mim_m3_1"
CIN_UNITS = 2 ** BITS

# C_IN at gain code 0 is PIN with PG3, which follows it while TRIM_G[3] is low
INPUT_PLATES = (INPUT, GAIN[-1])

# plates drawn on each gate; the offset trim's sit on the dummy alone
PLATES = {ACTIVE: (INPUT, HALF) + DAC + GAIN + (GROUND,), DUMMY: TRIM}

# cap_mim_m3_1 in the combined models
# C = sw_cap_mim_ca * (w + dw)(l + dw) with w and l in um, from parameters_cap_nom, _high and _low at
# corner_factor = 1. The run's SIGNOFF_CAP picks the row. The instance's mult scales only the
# mismatch term, while ngspice multiplies the whole value by m.
MIM_CORNERS = {
    "typ": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    number, suffix, unit = match.groups()
    if unit not in ("", "f", "farad"):
        raise NetlistError(f"cannot read the value {text!r}")
    return float(number) * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line.lower()).split() for line in lines]


def cell_body(lines, cell=CELL):
    defined = set()
    bodies = []
    depth = 0
    inside = False
    for tokens in lines:
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            defined.add(tokens[1])
            if depth == 0:
                inside = tokens[1] == cell
                if inside:
                    bodies.append([])
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise NetlistError(".ends without .subckt")
            depth -= 1
        elif depth == 1 and inside:
            bodies[-1].append(tokens)
    if depth:
        raise NetlistError("a subcircuit is not closed by .ends")
    if not bodies:
        raise NetlistError(f"no subcircuit {cell}")
    if len(bodies) > 1:
        raise NetlistError(f"{cell} is defined {len(bodies)} times")
    return bodies[0], defined


def instance_model(tokens):
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise NetlistError(f"cannot read the instance {tokens[0]}")
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
    return positional[:-1], positional[-1], params


def mim_capacitance(width, length, multiplier=1.0, cap="typ"):
    area_cap, growth = MIM_CORNERS[cap]
    return area_cap * (width + growth) * (length + growth) * multiplier


def mim_value(name, params, cap):
    unknown = set(params) - {"w", "l", "m", "mult"}
    if unknown:
        raise NetlistError(f"{name}: MIM parameter {sorted(unknown)[0]} is not understood")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{name}: MIM without w and l")
    width = parse_value(params["w"])
    length = parse_value(params["l"])
    multiplier = parse_value(params.get("m", "1"))
    mult = parse_value(params.get("mult", "1"))

    # An extracted instance standing for several units must carry them in m, since the kit's
    # mult only scales the mismatch and the simulation would then see a single unit.
    if mult != 1:
        raise NetlistError(f"{name}: mult={params['mult']} scales only the MIM's mismatch, not its value")
    if multiplier <= 0:
        raise NetlistError(f"{name}: m={params['m']} is not a positive count")
    if width < 0.01 or length < 0.01:
        raise NetlistError(f"{name}: MIM w and l are in um, got w={params['w']} l={params['l']}")
    return mim_capacitance(width, length, multiplier, cap)


def base_net(node):
    return node.split("__", 1)[0]


def read_core(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    return cell_body(logical_lines(text))


def mim_instances(path):
    """The core's MIM instances as (name, width, length) in um, in netlist order."""
    body, defined = read_core(path)
    units = []
    for tokens in body:
        if tokens[0][0] != "x":
            continue
        ends, model, params = instance_model(tokens)
        if model == MIM:
            mim_value(tokens[0], params, "typ")
            units.append((tokens[0], parse_value(params["w"]), parse_value(params["l"])))
    if not units:
        raise NetlistError(f"no {MIM} in {CELL}")
    return units


def gate_capacitances(path, cap=None, values=None):
    """Capacitance from each gate to each net; values replaces the MIM instances' own, by name."""
    cap = cap or os.environ.get("SIGNOFF_CAP") or "typ"
    if cap not in MIM_CORNERS:
        raise NetlistError(f"unknown capacitance corner {cap!r}")
    body, defined = read_core(path)

    caps = {}
    nodes = set()
    used = set()
    for tokens in body:
        name = tokens[0]
        kind = name[0]
        if kind == "c":
            if len(tokens) != 4:
                raise NetlistError(f"{name}: only 'C n1 n2 value' capacitors are understood")
            ends = tokens[1:3]
            value = parse_value(tokens[3])
        elif kind == "x":
            ends, model, params = instance_model(tokens)
            nodes.update(base_net(node) for node in ends)
            if model in defined:
                raise NetlistError(f"{name}: instance of {model}; the netlist must be flat")
            if "cap_mim" in model and model != MIM:
                raise NetlistError(f"{name}: {model} is not understood")
            if model != MIM:
                continue
            if len(ends) != 2:
                raise NetlistError(f"{name}: a MIM has two terminals")
            value = mim_value(name, params, cap)
            if values is not None:
                if name not in values:
                    raise NetlistError(f"{name}: no value given for this MIM")
                value = values[name]
                used.add(name)
        else:
            nodes.update(base_net(node) for node in tokens[1:] if "=" not in node)
            continue

        first, second = (base_net(node) for node in ends)
        nodes.update((first, second))
        if first == second:
            continue
        for gate, other in ((first, second), (second, first)):
            if gate in GATES:
                caps[(gate, other)] = caps.get((gate, other), 0.0) + value

    if values is not None and set(values) - used:
        raise NetlistError(f"{sorted(set(values) - used)[0]}: value given for no MIM of {CELL}")
    if ACTIVE not in nodes:
        raise NetlistError(f"no net {ACTIVE} in {CELL}")
    return caps


def effective(caps, net):
    value = caps.get((ACTIVE, net), 0.0)
    if net in SWITCHED:
        value -= caps.get((DUMMY, net), 0.0)
    return value


def core_figures(caps):
    for gate, nets in PLATES.items():
        for net in nets:
            if caps.get((gate, net), 0.0) <= 0:
                raise NetlistError(f"no capacitance between {gate} and {net.upper()}")
    for net in TRIM:
        if effective(caps, net) >= 0:
            raise NetlistError(f"{ACTIVE} couples more to {net.upper()} than {DUMMY} does")

    # one extracted unit
    # The mean of C_IN's 256 units with their wiring. One such unit on a DAC plate moves the
    # input's trip point by one LSB, so the excesses read in LSB.
    c_in = sum(effective(caps, net) for net in INPUT_PLATES)
    if c_in <= 0:
        raise NetlistError(f"{DUMMY} couples more to C_IN than {ACTIVE} does")
    unit = c_in / CIN_UNITS

    # The terminating unit never switches, so it takes no part in a carry's step: bit j's step is
    # its excess less the excesses of the bits below it. Its plate is VSS, whose total to fga holds
    # all wiring over the VSS shield; that figure is printed for information only. The DAC's total
    # counts the terminating unit as one extracted unit, the size that its place in the ratio asks.
    bits = [effective(caps, net) for net in DAC]
    terminating = effective(caps, GROUND)
    c_dac = sum(bits) + unit

    # excess over the unit count
    bit_excess = [bits[j] / unit - 2 ** j for j in range(BITS)]
    terminating_excess = terminating / unit - 1
    carries = []
    for j in range(1, BITS):
        carries.append(bit_excess[j] - sum(bit_excess[:j]))
    worst = max(carries, key=abs)

    # trim plates in units; an offset trim plate's size is its coupling to the dummy less the active gate's
    gain_units = [effective(caps, net) / unit for net in GAIN]
    trim_units = [-effective(caps, net) / unit for net in TRIM]

    return {
        "ratio_error_pct": 100 * (c_in / c_dac - 1),
        "carry_excess_units": carries,
        "carry_worst_units": worst,
        "terminating_excess_units": terminating_excess,
        "unit_f": unit,
        "c_in_f": c_in,
        "c_dac_f": c_dac,
        "bits_f": bits,
        "terminating_f": terminating,
        "half_f": effective(caps, HALF),
        "gain_units": gain_units,
        "trim_units": trim_units,
    }


def model_couplings(caps):
    """The couplings that the real-number model takes, with the dummy's subtracted."""
    return {
        "c_in": sum(effective(caps, net) for net in INPUT_PLATES),
        "c_in_gate": sum(caps.get((ACTIVE, net), 0.0) for net in INPUT_PLATES),
        "c_half": effective(caps, HALF),
        "bits": [effective(caps, net) for net in DAC],
        "gain": [effective(caps, net) for net in GAIN],
        "trim": [effective(caps, net) for net in TRIM],
    }


def core_couplings(path, cap=None, values=None):
    """The model's couplings from the core's netlist, once core_figures has checked its wiring."""
    caps = gate_capacitances(path, cap, values)
    core_figures(caps)
    return model_couplings(caps)


def figure(value):
    return f"{round(value, 4) + 0.0:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cap", choices=sorted(MIM_CORNERS),
                        help="MIM corner (default: SIGNOFF_CAP, else typ)")
    args = parser.parse_args(argv)

    try:
        figures = core_figures(gate_capacitances(args.netlist, args.cap))
    except NetlistError as error:
        print(f"core_ratios: {error}", file=sys.stderr)
        return 1

    print(f"ratio_error_pct = {figure(figures['ratio_error_pct'])}")
    for carry in figures["carry_excess_units"]:
        print(f"carry_excess_units = {figure(carry)}")
    print(f"carry_worst_units = {figure(figures['carry_worst_units'])}")
    print(f"terminating_excess_units = {figure(figures['terminating_excess_units'])}")
    for size in figures["gain_units"]:
        print(f"gain_units = {figure(size)}")
    for size in figures["trim_units"]:
        print(f"trim_units = {figure(size)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
