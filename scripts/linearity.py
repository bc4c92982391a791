#!/usr/bin/env python3
"""DNL and missing codes of the model, with the drawn core's capacitors under the kit's MIM mismatch."""

import argparse
import math
import re
import statistics
import sys

import core_ratios
import lux_model
from lux_model import LSB, RunError

CODES = 256

# MIM mismatch constants, relative sigma times sqrt(um2)
# The combined models that the sign-off simulates draw 0.47 % um over (w + dw)(l + dw); the model under
# libs.ref draws 2.8 % um over (w - 0.025)(l - 0.025).
SIGNOFF_MISMATCH = 0.47e-2
WIDE_MISMATCH = 2.8e-2
WIDE_SHRINK = 0.025

# ramp, 1/64 LSB a conversion from one LSB below zero to one above full scale
STEPS_PER_LSB = 64
RAMP_FROM = -LSB
RAMP_COUNT = (CODES + 1) * STEPS_PER_LSB + 1

READOUT = re.compile(r"^@c\.xcore\.(\S+)\.c1\[capacitance\]\s*=\s*(\S+)$")
PORTS = "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vr vdd vdd 0 0"


def readout_deck(header, netlist, names):
    """One operating point of the core with its reset switches closed, then each MIM's drawn value."""
    lines = [
        "linearity: each MIM of the drawn core as drawn for this run",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vr vr 0 0.8",
        f"xcore {PORTS} lux_fgcore",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for start in range(0, len(names), 16):
        lines.append("print " + " ".join(f"@c.xcore.{name}.c1[capacitance]" for name in names[start:start + 16]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_readout(text, names):
    values = {}
    for line in text.splitlines():
        match = READOUT.match(line.strip())
        if match:
            name = match.group(1)
            if name in values:
                raise RunError(f"{name} was read twice")
            values[name] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"no value read for {missing[0]} ({len(missing)} missing)")
    if set(values) - set(names):
        raise RunError(f"{sorted(set(values) - set(names))[0]} is not a MIM of the core")
    return values


def nominal(width, length, cap):
    """A unit's value without mismatch."""
    return core_ratios.mim_capacitance(width, length, 1.0, cap)


def draws(units, values, cap):
    """Relative draw of each unit against its value without mismatch."""
    return {name: values[name] / nominal(width, length, cap) - 1 for name, width, length in units}


def wide_factor(width, length, cap):
    """Ratio of the libs.ref model's sigma to the combined models' sigma for one unit."""
    growth = core_ratios.MIM_CORNERS[cap][1]
    narrow = SIGNOFF_MISMATCH / math.sqrt((width + growth) * (length + growth))
    wide = WIDE_MISMATCH / math.sqrt((width - WIDE_SHRINK) * (length - WIDE_SHRINK))
    return wide / narrow


def scaled_values(units, unit_draws, cap, factor_of=wide_factor):
    return {name: nominal(width, length, cap) * (1 + unit_draws[name] * factor_of(width, length, cap))
            for name, width, length in units}


def spread_pct(units, unit_draws, width=3.0, length=3.0):
    """Standard deviation of the draws of the units of one size, in percent."""
    sample = [unit_draws[name] for name, w, l in units if w == width and l == length]
    if len(sample) < 2:
        raise RunError(f"fewer than two {width} x {length} um units")
    return 100 * statistics.stdev(sample)


def expected_spread_pct(cap, width=3.0, length=3.0):
    growth = core_ratios.MIM_CORNERS[cap][1]
    return 100 * SIGNOFF_MISMATCH / math.sqrt((width + growth) * (length + growth))


def dnl(points, step):
    """Worst DNL (signed, LSB) and the count of missing codes from a ramp's (vin, code) points.

    Each code's width is its count of ramp points times the step, and the end codes are left out of the
    widths. The LSB is the mean width of the codes between them.
    """
    if step <= 0:
        raise RunError("the ramp's step must be positive")
    counts = [0] * CODES
    for _, code in points:
        if not 0 <= code < CODES:
            raise RunError(f"code {code} is out of range")
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise RunError("the ramp does not reach both end codes")
    inner = counts[1:-1]
    mean = sum(inner) / len(inner)
    errors = [count / mean - 1 for count in inner]
    worst = max(errors, key=abs)
    missing = sum(1 for count in counts if count == 0)
    return worst, missing


def ramp(parameters, folder, name):
    binary = lux_model.compile_model(parameters, folder, name)
    return lux_model.model_ramp(binary, RAMP_FROM, LSB / STEPS_PER_LSB, RAMP_COUNT)


def core_parameters(netlist, cap, values):
    core = core_ratios.core_couplings(netlist, cap, values)
    # The decisions take only the sign of the gate's move, so with no offset or droop the total and
    # the attenuation do not bear on the codes. The architecture's attenuation stands in.
    return lux_model.model_parameters(core, 0.49, 0.0, 0.0)


def run_draws():
    """The run's folder and MIM corner, the core's units with their draws, and the model's parameters on the
    drawn core as this run's mismatch draws each unit and with each draw scaled to the kit's larger figure."""
    header = lux_model.environment("SIGNOFF_HEADER")
    netlist = lux_model.environment("SIGNOFF_NETLIST")
    cap = lux_model.environment("SIGNOFF_CAP")
    folder = lux_model.run_folder()

    units = core_ratios.mim_instances(netlist)
    names = [name for name, _, _ in units]
    text = lux_model.run_ngspice(readout_deck(header, netlist, names), folder, "readout")
    values = parse_readout(text, names)
    unit_draws = draws(units, values, cap)
    own = core_parameters(netlist, cap, values)
    wide = core_parameters(netlist, cap, scaled_values(units, unit_draws, cap))
    return folder, cap, units, unit_draws, own, wide


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)

    try:
        folder, cap, units, unit_draws, own, wide = run_draws()

        step = LSB / STEPS_PER_LSB
        points = ramp(own, folder, "signoff_draw")
        worst, missing = dnl(points, step)
        wide_points = ramp(wide, folder, "wide_draw")
        wide_worst, wide_missing = dnl(wide_points, step)

        # the ramp of the run's own draw, for the datasheet's transfer curve
        rows = ["vin_v,code"] + [f"{vin:.9f},{code}" for vin, code in points]
        (folder / "ramp.csv").write_text("\n".join(rows) + "\n", encoding="utf-8")
        spread = spread_pct(units, unit_draws)
    except (RunError, core_ratios.NetlistError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"unit_spread_pct = {spread:.4f}")
    print(f"unit_spread_expected_pct = {expected_spread_pct(cap):.4f}")
    print(f"dnl_lsb = {worst:.4f}")
    print(f"missing_codes = {missing}")
    print(f"dnl_wide_lsb = {wide_worst:.4f}")
    print(f"missing_codes_wide = {wide_missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
