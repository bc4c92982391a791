#!/usr/bin/env python3
"""Model against transistors: one part's two voltages, converted by lux_adc and by its model at the run's corner."""

import sys
from typing import NamedTuple

import core_ratios
import lux_model
from lux_model import RunError

# the leakage run holds the gates for 1 ms, so its droop in mV is also the rate in V/s
DROOP_WINDOW_S = 1e-3


def transistor_codes(figures):
    codes = lux_model.single(figures, "code", "the conversion run", 2)
    volts = lux_model.single(figures, "vin_v", "the conversion run", 2)
    for code in codes:
        if code != int(code) or not 0 <= code <= 255:
            raise RunError(f"the conversion run printed the code {code}")
    return [int(code) for code in codes], volts


def droop_points(figures):
    """The leakage run's two ends, input at 0 V then 1.2 V: the gates' difference and the input-referred rate."""
    spreads = lux_model.single(figures, "fg_spread_mv", "the leakage run", 2)
    droops = lux_model.single(figures, "droop_mv", "the leakage run", 2)
    points = [lux_model.DroopPoint(spread * 1e-3, droop * 1e-3 / DROOP_WINDOW_S)
              for spread, droop in zip(spreads, droops)]
    return lux_model.droop_points(points)


class CornerModel(NamedTuple):
    """The model's block figures at the run's corner, and its parameters from them and the core."""
    offset_mv: float
    attenuation: float
    droop_ends: list
    parameters: dict


def corner_model(header, netlist, folder):
    """The trip-point and leakage runs at the run's corner, and the model's parameters from them with the
    couplings of the core in netlist."""
    # trip point and attenuation
    offset = lux_model.parse_figures(lux_model.run_ngspice(
        lux_model.compose_deck(lux_model.ROOT / "benches/offset.sp", header, netlist), folder, "offset"))
    offset_mv = lux_model.single(offset, "offset_mv", "the trip-point run")
    attenuation = lux_model.single(offset, "attenuation", "the trip-point run")

    # droop over 1 ms at both ends of the input range, with the gate's level at each
    droop = lux_model.parse_figures(lux_model.run_ngspice(
        lux_model.compose_deck(lux_model.ROOT / "benches/droop.sp", header, netlist), folder, "droop"))
    droop_ends = droop_points(droop)

    parameters = lux_model.model_parameters(core_ratios.core_couplings(netlist), attenuation, offset_mv * 1e-3,
                                            droop_ends)
    return CornerModel(offset_mv, attenuation, droop_ends, parameters)


def agreement(model_codes, transistor):
    if len(model_codes) != len(transistor):
        raise RunError("the model and the transistors converted different counts of voltages")
    return [model - measured for model, measured in zip(model_codes, transistor)]


def main():
    try:
        part = float(lux_model.environment("SIGNOFF_PART"))
        if part not in (1, 2, 3, 4):
            raise RunError(f"part {part} is not one of 1 to 4")
        part = int(part)
        header = lux_model.environment("SIGNOFF_HEADER")
        netlist = lux_model.environment("SIGNOFF_NETLIST")
        folder = lux_model.run_folder()
        header_text = open(header, encoding="utf-8").read()
        params = {} if ".param part" in header_text.lower() else {"part": part}

        # transistor conversion, alongside the short block runs
        conversion = lux_model.deck_with_kit_cells(lux_model.ROOT / "benches/conversion.sp", header, netlist,
                                                   params, folder)
        process, log = lux_model.start_ngspice(conversion, folder, "conversion")
        try:
            corner = corner_model(header, netlist, folder)
        except BaseException:
            process.kill()
            process.wait()
            log.close()
            raise
        text = lux_model.finish_ngspice(process, log, "conversion")
        transistor, volts = transistor_codes(lux_model.parse_figures(text))

        # model at the same corner
        binary = lux_model.compile_model(corner.parameters, folder)
        model_codes = lux_model.model_pair(binary, volts[0], volts[1])
        differences = agreement(model_codes, transistor)
    except (RunError, core_ratios.NetlistError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_offset_mv = {corner.offset_mv:.4f}")
    print(f"model_attenuation = {corner.attenuation:.5f}")
    for end, point in zip(("low", "high"), corner.droop_ends):
        print(f"model_droop_gate_{end}_mv = {point.gate_v * 1e3:.2f}")
        print(f"model_droop_{end}_mv_per_ms = {point.rate_v_per_s:.5f}")
    for vin, measured, model, difference in zip(volts, transistor, model_codes, differences):
        print(f"vin_v = {vin:.3f}")
        print(f"transistor_code = {measured}")
        print(f"model_code = {model}")
        print(f"agreement_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
