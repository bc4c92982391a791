#!/usr/bin/env python3
"""Offset and gain trim steps of the model, with the drawn core's capacitors under the kit's MIM mismatch."""

import argparse
import sys

import core_ratios
import linearity
import lux_model
import trim
from lux_model import RunError


def steps(parameters, folder, name):
    binary = lux_model.compile_model(parameters, folder, name)
    with lux_model.ModelSession(binary) as converter:
        return trim.offset_steps(converter), trim.gain_steps(converter)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)

    try:
        folder, _, _, _, own, wide = linearity.run_draws()
        offset, gain = steps(own, folder, "signoff_draw")
        offset_wide, gain_wide = steps(wide, folder, "wide_draw")
    except (RunError, core_ratios.NetlistError, OSError, ValueError) as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1

    # the smallest and the largest step of each range, each judged
    for name, values in (("offset_step_lsb", offset), ("gain_step_pct", gain),
                         ("offset_step_wide_lsb", offset_wide), ("gain_step_wide_pct", gain_wide)):
        print(f"{name} = {min(values):.4f}")
        print(f"{name} = {max(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
