"""Block runs through the sign-off's header and netlist, and the real-number model of lux_adc in Icarus."""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/lux_adc_model.sv", "rtl/lux_sar.sv", "model/model_tb.sv")
VREF = 1.2
LSB = VREF / 256
BITS = 8
GAIN_BITS = 4
TRIM_BITS = 6

# trim code ranges, two's complement
OFFSET_CODES = range(-32, 32)
GAIN_CODES = range(-8, 8)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MODEL_LINE = re.compile(r"^vin_v = (\S+) code = (\d+)$")
RAMP_LINE = re.compile(r"^(-?\d+\.\d+) (\d+)$")


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this under signoff")
    return value


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compose_deck(deck, header, netlist, params=None, kit_cells_file=None, root=ROOT):
    """A bench deck with the run's models and cells after its title line, any kit cells that it adds, and the
    project's files that it includes written in place."""
    try:
        lines = Path(deck).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"cannot read {deck}: {error}") from error
    if not lines:
        raise RunError(f"{deck} is empty")
    body = inline_includes("\n".join(lines[1:]), root)
    added = [f".include {header}", f".include {netlist}"]
    if kit_cells_file:
        added.append(f".include {kit_cells_file}")
    added += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0]] + added + [body]) + "\n"


INCLUDE_LINE = re.compile(r"^\.include\s+\$ROOT/(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def inline_includes(text, root=ROOT, parents=()):
    """The text with every project file that it includes as $ROOT/... written in place, at any depth.
    A d_cosim model line names its compiled logic from $ROOT, which ngspice does not expand, and a
    .control block may stand in an included file."""

    def included(match):
        name = match.group(1)
        if name in parents:
            raise RunError(f"{name} includes itself")
        try:
            text = (Path(root) / name).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise RunError(f"cannot read {name}: {error}") from error
        return inline_includes(text, root, parents + (name,)).rstrip("\n")

    return INCLUDE_LINE.sub(included, text)


COSIM_FILE = re.compile(r'^(\.model\s.*\bsim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")', re.IGNORECASE | re.MULTILINE)


def link_cosim(text, folder, root=ROOT):
    """The deck with each compiled logic that a d_cosim model names under $ROOT reached through a link in
    the run folder. ngspice lowers the case of that path, so the link's name is lower case."""
    count = 0

    def link(match):
        nonlocal count
        target = Path(root) / match.group(2)
        if not target.is_file():
            raise RunError(f"the co-simulated logic {match.group(2)} is not built (make cosim)")
        place = Path(folder) / f"cosim{count}.vvp"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(target.resolve())
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    return COSIM_FILE.sub(link, text)


KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def kit_cell_library():
    return Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


PROJECT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.IGNORECASE | re.MULTILINE)


def missing_kit_cells(deck_text, netlist_text, root=ROOT):
    """Kit cells that a deck or the project files that it includes, at any depth, name and the netlist lacks."""
    texts = [deck_text]
    pending = PROJECT_INCLUDE.findall(deck_text)
    seen = set()
    while pending:
        name = pending.pop(0)
        if name in seen:
            continue
        seen.add(name)
        try:
            text = (Path(root) / name).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise RunError(f"cannot read {name}: {error}") from error
        texts.append(text)
        pending += PROJECT_INCLUDE.findall(text)
    named = {name.lower() for text in texts for name in KIT_CELL.findall(text)}
    defined = {name.lower() for name in SUBCKT.findall(netlist_text)}
    return sorted(named - defined)


def kit_cells(names, library_text):
    """The kit's subcircuits of the named cells, in the library's own text."""
    wanted = set(names)
    found = {}
    current = None
    for line in library_text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in wanted:
            current = match.group(1).lower()
            found[current] = [line]
        elif current:
            found[current].append(line)
            if line.lower().startswith(".ends"):
                current = None
    if current:
        raise RunError(f"{current} is not closed in the kit's library")
    missing = wanted - set(found)
    if missing:
        raise RunError(f"the kit's library has no {sorted(missing)[0]}")
    return "\n".join(line for name in sorted(found) for line in found[name]) + "\n"


def deck_with_kit_cells(deck, header, netlist, params, folder):
    """A bench deck composed for the run, with the kit cells that it names and the run's netlist lacks (the
    host's flip-flops on D and EOC, which lux_sar doesn't use) taken from the kit's library."""
    deck = Path(deck)
    netlist_text = Path(netlist).read_text(encoding="utf-8")
    cells = missing_kit_cells(deck.read_text(encoding="utf-8"), netlist_text)
    kit_file = None
    if cells:
        kit_file = Path(folder) / "kit_cells.spice"
        kit_file.write_text(kit_cells(cells, kit_cell_library().read_text(encoding="utf-8")), encoding="utf-8")
    return compose_deck(deck, header, netlist, params, kit_file)


def parse_figures(text):
    """Every 'name = number' line, as lists in order of print."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def start_ngspice(deck_text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(link_cosim(deck_text, folder), encoding="utf-8")
    log = open(Path(folder) / f"{name}.log", "w", encoding="utf-8")
    # Included files name the project's root as $ROOT, which ngspice reads from the environment.
    environment_with_root = dict(os.environ, ROOT=str(ROOT))
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, env=environment_with_root,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return process, log


def finish_ngspice(process, log, name):
    code = process.wait()
    log.close()
    text = Path(log.name).read_text(encoding="utf-8", errors="replace")
    if code != 0:
        raise RunError(f"ngspice run {name} ended with {code}; see {log.name}")
    if re.search(r"^\s*Error\b", text, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"ngspice run {name} reported an error; see {log.name}")
    return text


def run_ngspice(deck_text, folder, name):
    process, log = start_ngspice(deck_text, folder, name)
    return finish_ngspice(process, log, name)


def single(figures, name, source, count=1):
    values = figures.get(name, [])
    if len(values) != count:
        raise RunError(f"{source} printed {name} {len(values)} times, not {count}")
    return values[0] if count == 1 else values


# model parameters
class DroopPoint(NamedTuple):
    """One end of the leakage run: the gate's level against the dummy (V) and the input-referred rate (V/s)."""
    gate_v: float
    rate_v_per_s: float


# A single rate is drawn as a flat line, and any two gate levels carry it.
FLAT_DROOP_GATES_V = (-0.27, 0.27)

# Two gate levels closer than this cannot set a slope.
MIN_GATE_SPAN_V = 0.01


def droop_points(droop):
    """The leakage run's two ends, from two DroopPoints or from one rate for every gate level."""
    if isinstance(droop, (int, float)):
        return [DroopPoint(gate, float(droop)) for gate in FLAT_DROOP_GATES_V]
    points = [DroopPoint(*point) for point in droop]
    if len(points) != 2:
        raise RunError(f"the droop needs two ends, not {len(points)}")
    values = [value for point in points for value in point]
    if not all(math.isfinite(value) for value in values):
        raise RunError(f"the droop's ends {points} are not all finite")
    if abs(points[1].gate_v - points[0].gate_v) < MIN_GATE_SPAN_V:
        raise RunError(f"the droop's gate levels {points[0].gate_v} and {points[1].gate_v} V are too close "
                       "to set a slope")
    return points


def model_parameters(caps, attenuation, offset_v, droop):
    """Parameters of lux_adc_model from the core's couplings and the comparator's trip-point figures.

    caps holds the effective couplings (active gate less dummy) in F: c_in (PIN with PG3, C_IN at gain code
    zero), c_half, bits[8], gain[4] for PG0 to PG3 and trim[6] for PT0 to PT5, which sit on the dummy gate and
    so count negative. attenuation is the active gate's step over the input plate's, and the offset is
    input-referred. droop is one input-referred rate in V/s, or the leakage run's two DroopPoints.
    """
    if not 0.05 < attenuation < 1:
        raise RunError(f"attenuation {attenuation} is not between 0.05 and 1")
    if len(caps["bits"]) != BITS:
        raise RunError("the core must give eight bit capacitances")
    if len(caps.get("gain", [])) != GAIN_BITS or len(caps.get("trim", [])) != TRIM_BITS:
        raise RunError(f"the core must give {GAIN_BITS} gain and {TRIM_BITS} offset trim capacitances")
    input_plate = caps["c_in"] - caps["gain"][3]
    values = [input_plate, caps["c_half"]] + list(caps["bits"]) + list(caps["gain"])
    if min(values) <= 0:
        raise RunError("every capacitance of the model but the offset trim's must be positive")
    if max(caps["trim"]) >= 0:
        raise RunError("the offset trim plates must couple more to the dummy gate than to the active one")
    low, high = droop_points(droop)
    parameters = {
        "C_IN": input_plate,
        "C_HALF": caps["c_half"],
        "C_TOTAL": caps["c_in_gate"] / attenuation,
        "OFFSET": offset_v * attenuation,
        "DROOP_LOW": low.rate_v_per_s * attenuation,
        "DROOP_HIGH": high.rate_v_per_s * attenuation,
        "GATE_LOW": low.gate_v,
        "GATE_HIGH": high.gate_v,
        "VREF": VREF,
    }
    for k, value in enumerate(caps["bits"]):
        parameters[f"C_BIT{k}"] = value
    for k, value in enumerate(caps["gain"]):
        parameters[f"C_GAIN{k}"] = value
    for k, value in enumerate(caps["trim"]):
        parameters[f"C_TRIM{k}"] = value
    return parameters


def compile_model(parameters, folder, name="model"):
    binary = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Pmodel_tb.{key}={value!r}" for key, value in sorted(parameters.items())]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, plusargs):
    result = subprocess.run(["vvp", "-n", str(binary)] + [f"+{key}={value!r}" for key, value in plusargs.items()],
                            capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise RunError(f"the model's run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def model_pair(binary, first, second):
    """Codes of the model for the conversion bench's two voltages."""
    codes = []
    for line in run_model(binary, {"first": first, "second": second}).splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            codes.append(int(match.group(2)))
    if len(codes) != 2:
        raise RunError(f"the model gave {len(codes)} codes, not 2")
    return codes


def model_ramp(binary, start, step, count):
    """(vin, code) of each conversion of a ramp."""
    points = []
    for line in run_model(binary, {"ramp_from": start, "ramp_step": step, "ramp_count": count}).splitlines():
        match = RAMP_LINE.match(line.strip())
        if match:
            points.append((float(match.group(1)), int(match.group(2))))
    if len(points) != count:
        raise RunError(f"the model's ramp gave {len(points)} codes, not {count}")
    return points


class ModelSession:
    """The model converting on request: each convert() sets IN, ZERO and both trim codes and returns the code."""

    def __init__(self, binary):
        self.process = subprocess.Popen(["vvp", "-n", str(binary), "+requests"], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def convert(self, vin, zero=False, offset_code=0, gain_code=0):
        if offset_code not in OFFSET_CODES or gain_code not in GAIN_CODES:
            raise RunError(f"trim codes {offset_code} and {gain_code} are out of range")
        if not math.isfinite(vin):
            raise RunError(f"the input {vin} is not finite")
        self.process.stdin.write(f"{vin:.9f} {int(bool(zero))} {offset_code} {gain_code}\n")
        self.process.stdin.flush()
        line = self.process.stdout.readline().strip()
        match = re.match(r"^code = (\d+)$", line)
        if not match:
            self.process.kill()
            raise RunError(f"the model answered {line!r} to a conversion")
        self.count += 1
        return int(match.group(1))

    def close(self):
        output, _ = self.process.communicate()
        if self.process.returncode != 0 or f"requests = {self.count}" not in output or "$finish" not in output:
            raise RunError(f"the model's session ended badly: {output.strip()[-300:]}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()


# average power of single conversions
CLOCK_PERIOD_S = 100e-6

# A START seen at one rising edge wakes the front end at the next, and EOC rises ten periods later, so
# single conversions can follow each other every eleven periods at most.
SINGLE_CONVERSION_S = 11 * CLOCK_PERIOD_S

ENERGY_UNITS = {"j": 1.0, "mj": 1e-3, "uj": 1e-6, "nj": 1e-9, "pj": 1e-12}
POWER_UNITS = {"w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12}


def figure_in_units(figures, name, units):
    """One figure, printed once, in the SI unit that its name's suffix (energy_nj, poff_nw) scales from."""
    suffix = name.rsplit("_", 1)[-1].lower()
    if "_" not in name or suffix not in units:
        raise RunError(f"the figure {name} names no unit of {', '.join(units)}")
    values = figures.get(name)
    if values is None:
        raise RunError(f"the single bench gave no {name}")
    if isinstance(values, (int, float)):
        values = [values]
    if len(values) != 1:
        raise RunError(f"the single bench printed {name} {len(values)} times, not once")
    value = float(values[0])
    if not math.isfinite(value) or value < 0:
        raise RunError(f"{name} = {values[0]} is not a finite, non-negative value")
    return value * units[suffix]


def single_bench(figures, energy="energy_nj", off_power="poff_nw"):
    """Energy of one conversion (J) and power-down power (W) from the single bench's figures.

    figures is the bench's printed text, or a mapping from each figure's name to its value or to the list
    of values printed (as parse_figures gives it). energy and off_power name the two figures.
    """
    if isinstance(figures, str):
        figures = parse_figures(figures)
    return figure_in_units(figures, energy, ENERGY_UNITS), figure_in_units(figures, off_power, POWER_UNITS)


def average_power(rate, energy, off_power, conversion_s=SINGLE_CONVERSION_S):
    """Average power (W) at rate single conversions a second (S/s), each taking energy (J) on top of the
    power-down power off_power (W), while the time between conversions exceeds conversion_s (s)."""
    for name, value in (("rate", rate), ("energy", energy), ("power-down power", off_power),
                        ("conversion time", conversion_s)):
        if not math.isfinite(value) or value < 0:
            raise RunError(f"the {name} {value} is not a finite, non-negative value")
    if rate * conversion_s >= 1:
        raise RunError(f"at {rate:g} S/s a conversion would start every {1 / rate:.4g} s, but each takes "
                       f"{conversion_s:.4g} s, so the rate must stay under {1 / conversion_s:.4g} S/s "
                       "(hold START high for back-to-back conversions)")
    return off_power + energy * rate
