# ============================================================================
# blocks.py  model parameters from block benches at the corner
# ============================================================================
"""Parameters of fenland.model.Loop from short block decks at one corner.

Each deck runs in its own folder under the bench's folder with the kit's own
compiled models. The loop benches, the slew bench and the noise bench lend
their networks, so that the figures follow every change of the parents.
"""

import ast
import math
import operator
import pathlib
import re
import resource
from dataclasses import replace

import numpy as np

from fenland import model, noise, spice
from fenland.waveform import WaveformError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ----------------------------------------------------------------------------
# Bench sources of the modulator
# ----------------------------------------------------------------------------
PERIOD      = 1 / 6e6
VCM         = 0.54
REFP        = 0.79
REFN        = 0.29
FULL_SCALE  = REFP - REFN          # V, differential peak
CM_LIMIT    = 0.02                 # V, outputs against VCM at the operating point, as the loop benches

# ----------------------------------------------------------------------------
# Deck settings
# ----------------------------------------------------------------------------
SWEEP       = 1.6                  # V, differential shift of the DC loops
INCREMENT   = 0.02
STEP_AT     = 5e-9                 # s, start of the step
STEP_STOP   = 110e-9
STEP_LOW    = VCM - FULL_SCALE / 4     # input at minus half scale
STEP_SIZE   = 2 * (REFP - STEP_LOW)    # V, differential step at the left plates
CLOCK_RISE  = 2e-9
CLOCK_AFTER = 12e-9                # s, run on past the falling CLK edge
SPAN        = 10e-3                # V, comparator search span
STEPS       = 9                    # bisections, 39 uV resolution
DECIDE      = 6e-9                 # s, end of each decision run
SLOPE_SPAN  = 1e-9                 # s, difference span of the slew rate
GRID        = 0.05e-9

# cap_cmim instances of the parents: model name, then P and N instance
CAPACITORS = {
    "integrator1.sp": {"cs1": ("XCSP", "XCSN"), "cf1": ("XCFP", "XCFN"), "cg": ("XCGP", "XCGN")},
    "integrator2.sp": {"cs2": ("XCSP", "XCSN"), "cf2": ("XCFP", "XCFN")},
    "adder.sp":       {"cu": ("XCUP", "XCUN"), "cx1": ("XCX1P", "XCX1N"), "cx2": ("XCX2P", "XCX2N")},
}


class BlockError(RuntimeError):
    """A deck that failed, or a figure that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------------
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_number(text):
    """A SPICE number with its scale suffix (36.46u, 1meg, 2e-12)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise BlockError(f"'{text}' is not a number")
    mantissa, exponent, scale = match.groups()
    value = float(mantissa + (exponent or ""))
    return value * SCALES[scale.lower()] if scale else value


def evaluate(expression, parameters):
    """Value of a plain or braced SPICE expression of numbers and parameters."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    python = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), text)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise BlockError(f"cannot read '{expression}'") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in parameters:
                raise BlockError(f"'{expression}' uses {node.id}, which is not defined")
            return evaluate(parameters[key], parameters)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise BlockError(f"cannot evaluate '{expression}'")

    return value(tree)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        raw = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    lines = []
    for line in raw:
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, root=ROOT):
    """(.param values, {subcircuit: [instance lines]}) of a file and its includes.

    Included paths are taken from root, as the decks find them.
    """
    parameters, subcircuits = {}, {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            included, more = read_netlist(root / words[1].strip("'\""), root)
            parameters.update(included)
            subcircuits.update(more)
        elif keyword == ".param":
            body = line.split(None, 1)[1] if len(words) > 1 else ""
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body)
            if not pairs:
                raise BlockError(f"{path}: cannot read '{line}'")
            for name, value in pairs:
                parameters[name.lower()] = value
        elif keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current].append(line)
    return parameters, subcircuits


def read_capacitors(folder=ROOT / "cells", root=ROOT, layout=CAPACITORS):
    """{name: ((W, L) of the P side, (W, L) of the N side)} in m.

    Every capacitor of layout must be a cap_cmim instance of its parent's
    subcircuit, with both sizes given.
    """
    sizes = {}
    for filename, names in layout.items():
        parameters, subcircuits = read_netlist(pathlib.Path(folder) / filename, root)
        subcircuit = filename.split(".")[0]
        if subcircuit not in subcircuits:
            raise BlockError(f"{filename} holds no subcircuit {subcircuit}")
        instances = {}
        for line in subcircuits[subcircuit]:
            words = line.split()
            if len(words) >= 4 and words[3].lower() == "cap_cmim":
                values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(words[4:])))
                values = {key.lower(): value for key, value in values.items()}
                if "w" not in values or "l" not in values:
                    raise BlockError(f"{filename}: {words[0]} has no w or l")
                instances[words[0].upper()] = (evaluate(values["w"], parameters),
                                               evaluate(values["l"], parameters))
        for name, sides in names.items():
            missing = [side for side in sides if side not in instances]
            if missing:
                raise BlockError(f"{filename}: no cap_cmim {', '.join(missing)}")
            sizes[name] = tuple(instances[side] for side in sides)
    for name, sides in sizes.items():
        if any(not (w > 0 and l > 0) for w, l in sides):
            raise BlockError(f"{name} has a size that is not positive")
    return sizes


# ----------------------------------------------------------------------------
# Kit's cap_cmim matching
# ----------------------------------------------------------------------------
def header_library(header, name):
    """(path, section) of a .lib line of the signoff header."""
    try:
        text = pathlib.Path(header).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {header}: {error}") from error
    match = re.search(rf"^\.lib\s+(\S*{re.escape(name)})\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BlockError(f"{header} loads no {name}")
    return pathlib.Path(match.group(1)), match.group(2)


def cmim_matching(text):
    """Relative sigma of a 1 um2 cap_cmim, from the text of its mismatch model.

    The kit draws the factor agauss(1, sigma, 1) for each plate and scales
    the plate by 1 + (factor - 1) / sqrt(l w 1e12), so a plate of A um2 has
    a relative sigma of sigma / sqrt(A).
    """
    block = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not block:
        raise BlockError("the mismatch model has no cap_cmim")
    body = block.group(1)
    draw = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+|\()", body)
    if not draw:
        raise BlockError("the cap_cmim mismatch model draws no agauss(1, sigma, ...)")
    if not re.search(r"/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*1e12\s*\)", body, re.IGNORECASE):
        raise BlockError("the cap_cmim mismatch model does not scale with sqrt(l w)")
    sigma = float(draw.group(1))
    if not 0 < sigma < 1:
        raise BlockError(f"cap_cmim matching {sigma} is out of range")
    return sigma


def kit_matching(header):
    """cap_cmim matching from the mismatch section of the header's corner library."""
    library, _ = header_library(header, "cornerCAP.lib")
    try:
        text = library.read_text()
    except OSError as error:
        raise BlockError(f"cannot read the kit's {library}: {error}") from error
    section = re.search(r"^\.lib\s+cap_typ_mismatch\b(.*?)^\.endl", text,
                        re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not section:
        raise BlockError(f"{library} has no cap_typ_mismatch section")
    included = re.findall(r"^\.include\s+(\S+)", section.group(1), re.MULTILINE | re.IGNORECASE)
    for name in included:
        path = library.parent / name.strip("'\"")
        try:
            body = path.read_text()
        except OSError as error:
            raise BlockError(f"cannot read the kit's {path}: {error}") from error
        if re.search(r"^\.subckt\s+cap_cmim\b", body, re.MULTILINE | re.IGNORECASE):
            return cmim_matching(body), path
    raise BlockError(f"no library of {library}'s mismatch section holds cap_cmim")


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------
FAILURES = (
    (re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE), "an error"),
    (re.compile(r"transient op", re.IGNORECASE), "a transient operating point"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "an aborted analysis"),
    (re.compile(r"timestep too small", re.IGNORECASE), "a time step too small"),
    (re.compile(r"checkvalid", re.IGNORECASE), "a missing vector"),
)


def check_log(log):
    """Raise on any sign of a failed analysis in an ngspice log."""
    for pattern, meaning in FAILURES:
        match = pattern.search(log)
        if match:
            line = log[:match.start()].count("\n") + 1
            raise BlockError(f"the log shows {meaning} at line {line}")


def printed(log, names):
    """{name: value} of figures that the deck printed as 'name = value', once each."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"{len(found)} values of {name} in the log, expected one")
        try:
            value = float(found[0])
        except ValueError as error:
            raise BlockError(f"{name} = {found[0]} is not a number") from error
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
        values[name] = value
    return values


def read_sweep(path, names):
    """(scale, {name: values}) of a wrdata file whose scale may fall.

    A DC sweep run from the operating point outwards writes a falling
    scale, so the scale need only move one way.
    """
    try:
        scale, columns = read_wrdata(path, names, either_way=True)
    except WaveformError as error:
        raise BlockError(str(error)) from error
    if len(scale) < 3:
        raise BlockError(f"{path}: fewer than three points")
    return scale, columns


def crossing(time, values, level, rising, after=None):
    """First instant after 'after' where a waveform crosses level one way."""
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    edge = "rising" if rising else "falling"
    raise BlockError(f"no {edge} crossing of {level:g} V")


def sample(time, values, at):
    """Linear interpolation of a waveform inside its span."""
    if not time[0] <= at <= time[-1]:
        raise BlockError(f"{at:g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            weight = (at - time[index - 1]) / span if span else 0.0
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


# ----------------------------------------------------------------------------
# Figures of each deck
# ----------------------------------------------------------------------------
def ota_figures(operating, capacitance, rising, falling):
    """Gain, offset, swing and capacitances of one OTA in its loop network.

    operating holds the operating point, capacitance the AC run, rising and
    falling the swing sweeps as (vod, vid) lists, each starting at the
    operating point. The offset is the differential gate voltage, P side
    (the gate on the side that samples INP) less N side, at which the
    outputs balance. The swing is the largest output magnitude up to which
    the incremental gain stays above half its value at the operating point.
    """
    for side in ("vout_p", "vout_n"):
        if abs(operating[side] - operating["vcm_set"]) > CM_LIMIT:
            raise BlockError(f"{side} sits {operating[side] - operating['vcm_set']:+.4f} V from VCM")
    if capacitance["held"] > 1e-3:
        raise BlockError(f"the outputs move {capacitance['held']:.2g} of the input in the AC run")

    for sweep in (rising, falling):
        if len(sweep) < 3:
            raise BlockError("a swing sweep has fewer than three points")
    (od_up, id_up), (od_down, id_down) = rising[1], falling[1]
    if id_up == id_down:
        raise BlockError("the sweeps do not move the OTA input")
    gain = (od_up - od_down) / (id_up - id_down)
    if not gain > 1:
        raise BlockError(f"the OTA gain {gain:.4g} is not above 1")
    offset = operating["vid"] - operating["vod"] / gain

    swings = []
    for sweep in (rising, falling):
        reached = abs(sweep[0][0])
        for (od0, id0), (od1, id1) in zip(sweep, sweep[1:]):
            local = (od1 - od0) / (id1 - id0) if id1 != id0 else math.inf
            if not local >= gain / 2:
                break
            reached = abs(od1)
        else:
            raise BlockError("the output did not saturate within the sweep")
        swings.append(reached)

    gates = [capacitance["c_gate_p"], capacitance["c_gate_n"]]
    nodes = [capacitance["c_node_p"], capacitance["c_node_n"]]
    if min(gates + nodes) <= 0:
        raise BlockError("a capacitance at a virtual ground is not positive")
    return {"gain": gain, "offset": offset, "swing": min(swings),
            "c_gate": gates, "c_node": nodes}


def step_figures(time, values, start, window):
    """Slew rate and change at the end of the window of a step response.

    The slew rate is the largest change over SLOPE_SPAN inside the window.
    The tail time constant, from three samples a window/8 apart at the end
    of the window, is kept for the log only.
    """
    stop = start + window
    if time[-1] < stop or time[0] > start:
        raise BlockError("the step response does not cover the window")
    shift = int(round(SLOPE_SPAN / GRID))
    grid = np.arange(start, stop + GRID / 2, GRID)
    levels = np.interp(grid, time, values)
    slew = float(np.max(np.abs(levels[shift:] - levels[:-shift]))) / SLOPE_SPAN

    change = float(np.interp(stop, time, values) - np.interp(start, time, values))
    spacing = window / 8
    first, middle, last = np.interp([stop - 2 * spacing, stop - spacing, stop], time, values)
    ratio = (middle - first) / (last - middle) if last != middle else math.inf
    tail = spacing / math.log(ratio) if 1 < ratio < math.inf else math.inf
    return {"slew": slew, "change": change, "tail_tau": tail}


def matched_tau(wanted, change, slew, window):
    """Time constant with which model.settle leaves the measured change.

    The settled share grows monotonically as tau falls, so the time
    constant is found by bisection between 1 ps and 10 windows.
    """
    if wanted <= 0:
        raise BlockError("the wanted step is not positive")
    if not 0 < change < wanted:
        raise BlockError(f"the step reached {change:.6g} V of {wanted:.6g} V, which the model's "
                         "settling cannot represent")
    low, high = 1e-12, 10 * window
    if model.settle(wanted, slew, high, window) > change or model.settle(wanted, slew, low, window) < change:
        raise BlockError(f"no time constant leaves {change:.6g} V of {wanted:.6g} V at "
                         f"{slew:.4g} V/s")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if model.settle(wanted, slew, middle, window) > change:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def clock_figures(time, columns, vdd, period, vin_d):
    """Integrating window and sampled-charge error of the first integrator.

    The window runs from PH2 rising (reference switches on) to PH2E falling
    (virtual-ground switches off), both at VDD/2, and is built from the two
    delays after the CLK edges with CLK at 50% duty. The charge on each
    bottom-plate node is read once PH1E is off and before PH1 starts to
    fall. Its differential error, referred to the input, is the injection.
    """
    half = vdd / 2
    clock_rise = crossing(time, columns["clk"], half, True)
    clock_fall = crossing(time, columns["clk"], half, False, clock_rise)
    end = crossing(time, columns["ph2e"], half, False, clock_rise)
    begin = crossing(time, columns["ph2"], half, True, clock_fall)
    window = period / 2 + (end - clock_rise) - (begin - clock_fall)
    if not 0 < window < period / 2:
        raise BlockError(f"the integrating window {window:g} s is out of range")

    read = crossing(time, columns["ph1"], 0.95 * vdd, False, clock_fall) - 0.3e-9
    if sample(time, columns["ph1e"], read) > 0.02 * vdd:
        raise BlockError("PH1E is not off when the sampled charge is read")
    held_p = sample(time, columns["pcr"], read) - sample(time, columns["pcl"], read)
    held_n = sample(time, columns["ncr"], read) - sample(time, columns["ncl"], read)
    injection = -(held_p - held_n) - vin_d
    return {"window": window, "injection": injection, "read": read}


def comparator_figures(values):
    """Trip point (YP - YN at which D turns high) from the bisection run."""
    if not values["d_plus"] > 0.8 or not values["d_minus"] < 0.2:
        raise BlockError(f"D is {values['d_plus']:.2f} of VDD above the span and "
                         f"{values['d_minus']:.2f} below it")
    if values["unresolved"] != 0:
        raise BlockError(f"{values['unresolved']:.0f} decisions did not resolve")
    if not 0 < values["resolution"] < 1e-3:
        raise BlockError(f"the bisection ends {values['resolution']:g} V wide")
    return {"trip": values["trip"], "resolution": values["resolution"]}


def capacitances(values, sizes):
    """{name: (P side, N side)} in F from the caps deck's printed figures."""
    result = {}
    for name in sizes:
        sides = (values[f"cap_{name}_p"], values[f"cap_{name}_n"])
        if min(sides) <= 0:
            raise BlockError(f"{name} is not positive")
        result[name] = sides
    return result


# ----------------------------------------------------------------------------
# Running the decks
# ----------------------------------------------------------------------------
def circuit_part(source):
    """The circuit lines of a deck in benches/: no title, no control block."""
    text = (BENCHES / source).read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    if "\n.control" not in body:
        raise BlockError(f"{source} has no control block")
    return body.split("\n.control", 1)[0]


def replace_line(text, pattern, replacement):
    """Replace the one line matching pattern; raise unless exactly one matches."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{len(found)} lines match '{pattern}', expected one")
    return re.sub(pattern, lambda match: replacement(match.group(0)), text, flags=re.MULTILINE)


class Runner:
    """Runs the decks of one extraction, each in its own folder."""

    def __init__(self, settings):
        self.header = settings["header"]
        self.netlist = settings["netlist"]
        self.folder = pathlib.Path(settings["dir"]) / "blocks"
        self.cpu = {}

    def run(self, name, text):
        """Write and run one deck; return its log."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            if old.is_file():
                old.unlink()
        (folder / f"{name}.sp").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            environment = spice.write_spiceinit(folder, self.header, restart=False)
            spice.run(folder, f"{name}.sp", environment, restart=False)
        except spice.SimulationError as error:
            raise BlockError(f"{name}: {error}") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        log = (folder / "ngspice.log").read_text(errors="replace")
        try:
            check_log(log)
        except BlockError as error:
            raise BlockError(f"{name}: {error}, see {folder / 'ngspice.log'}") from error
        return folder, log

    def fill(self, template, **values):
        return spice.fill(template, header=self.header, netlist=self.netlist, root=ROOT, **values)


def run_caps(runner, sizes):
    probes, measures, names = [], [], []
    for name, sides in sizes.items():
        for side, (width, length) in zip("pn", sides):
            label = f"{name}_{side}"
            probes.append(f"vcap_{label} ncap_{label} 0 dc 0 ac 1")
            probes.append(f"xcap_{label} ncap_{label} 0 cap_cmim w={width:.6g} l={length:.6g}")
            measures.append(f"let cap_{label} = mag(i(vcap_{label})) / (2 * pi * 1e6)")
            measures.append(f"print cap_{label}")
            names.append(f"cap_{label}")
    _, log = runner.run("caps", runner.fill("model_caps_deck.sp", probes="\n".join(probes),
                                           measures="\n".join(measures)))
    return capacitances(printed(log, names), sizes)


def run_ota(runner, name, source):
    circuit = circuit_part(source)
    circuit = replace_line(circuit, r"^\.param inj = 0\s*$", lambda line: ".param inj = 1")
    circuit = replace_line(circuit, r"^bhp\s.*$", lambda line: line.rstrip() + " + 0.5 * v(swing)")
    circuit = replace_line(circuit, r"^bhn\s.*$", lambda line: line.rstrip() + " - 0.5 * v(swing)")
    title = f"model_{name}: {name} gain, offset, swing and input capacitance in the {source} network"
    folder, log = runner.run(name, runner.fill(
        "model_ota_deck.sp", title=title, circuit=circuit, sweep=SWEEP, increment=INCREMENT,
        rising="rising.txt", falling="falling.txt"))
    operating = printed(log, ["vout_p", "vout_n", "vcm_set", "vod", "vid"])
    capacitance = printed(log, ["c_gate_p", "c_gate_n", "c_node_p", "c_node_n", "held"])
    sweeps = []
    for data in ("rising.txt", "falling.txt"):
        try:
            _, columns = read_sweep(folder / data, ["vod", "vid"])
        except BlockError as error:
            raise BlockError(f"{name}: {error}") from error
        sweeps.append(list(zip(columns["vod"], columns["vid"])))
    try:
        return ota_figures(operating, capacitance, *sweeps)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from error


def run_step(runner, window):
    circuit = circuit_part("slew.sp")
    edge = f"{STEP_AT:g} {{}} {STEP_AT + 0.2e-9:g} {{}}"
    circuit = replace_line(circuit, r"^vstp\s.*$", lambda line:
                           f"vstp   stps   0      pwl(0 {STEP_LOW:g} {edge.format(STEP_LOW, REFP)})")
    circuit = replace_line(circuit, r"^vstn\s.*$", lambda line:
                           f"vstn   stns   0      pwl(0 {2 * VCM - STEP_LOW:g} "
                           f"{edge.format(2 * VCM - STEP_LOW, REFN)})")
    if STEP_AT + window > STEP_STOP:
        raise BlockError(f"the window {window:g} s does not fit the step run")
    title = "model_step: large-step response of ota1 and ota2 in the slew bench network"
    folder, _ = runner.run("step", runner.fill("model_step_deck.sp", title=title, circuit=circuit,
                                               stop=f"{STEP_STOP:g}", data="step.txt"))
    try:
        time, columns = read_wrdata(folder / "step.txt", ["ota1", "ota2"])
        return {name: step_figures(time, columns[name], STEP_AT, window) for name in ("ota1", "ota2")}
    except (WaveformError, BlockError) as error:
        raise BlockError(f"step: {error}") from error


def run_clock(runner, vdd, vin_d):
    loads = [line for line in (BENCHES / "clocks.sp").read_text().splitlines()
             if re.match(r"XL\w+\s", line)]
    if not loads:
        raise BlockError("clocks.sp holds no clock line loads")
    fall = CLOCK_RISE + PERIOD / 2
    folder, _ = runner.run("clock", runner.fill(
        "model_clock_deck.sp", loads="\n".join(loads), refp=REFP, refn=REFN,
        vinp=f"{VCM + vin_d / 2:.9g}", vinn=f"{VCM - vin_d / 2:.9g}",
        rise=f"{CLOCK_RISE:g}", fall=f"{fall:.9g}", stop=f"{fall + CLOCK_AFTER:.9g}",
        data="clock.txt"))
    names = ["clk", "ph1", "ph1e", "ph2", "ph2e", "pcr", "pcl", "ncr", "ncl"]
    try:
        time, columns = read_wrdata(folder / "clock.txt", names)
        return clock_figures(time, columns, vdd, PERIOD, vin_d)
    except (WaveformError, BlockError) as error:
        raise BlockError(f"clock: {error}") from error


def run_comparator(runner):
    _, log = runner.run("comparator", runner.fill(
        "model_comparator_deck.sp", span=f"{SPAN:g}", steps=STEPS, stop=f"{DECIDE:g}"))
    try:
        return comparator_figures(printed(log, ["d_plus", "d_minus", "trip", "resolution", "unresolved"]))
    except BlockError as error:
        raise BlockError(f"comparator: {error}") from error


def run_noise(runner):
    circuit = (BENCHES / "noise.sp").read_text().split("\n", 1)[1]
    title = "model_noise: .noise of ota1 in the integrating phase, the noise bench"
    folder, log = runner.run("noise", f"{title}\n.include {runner.header}\n"
                             f".include {runner.netlist}\n{circuit}")
    try:
        frequency, columns = read_wrdata(folder / "noise_density.txt", ["density"])
        return noise.inband_rms(frequency, columns["density"])
    except (WaveformError, noise.NoiseError) as error:
        raise BlockError(f"noise: {error}") from error


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def mean(pair):
    return (pair[0] + pair[1]) / 2


def extract(settings, vin_fs=None, record=None):
    """The model.Loop of one corner from block simulations.

    settings holds the SIGNOFF_* values by their lower-case names (header,
    netlist, dir, vdd, temp, corner). vin_fs is the DC input of a modulator
    run, for the injection, which stays 0 without it. record, a dict, is
    filled with every figure, the capacitor sizes, the kit's matching and
    the CPU time of each deck.
    """
    record = {} if record is None else record
    runner = Runner(settings)
    vdd = float(settings["vdd"])
    temperature = float(settings["temp"])

    sizes = read_capacitors()
    matching, source = kit_matching(settings["header"])
    caps = run_caps(runner, sizes)
    ota = {"ota1": run_ota(runner, "ota1", "loop1.sp"),
           "ota2": run_ota(runner, "ota2", "loop2.sp")}
    vin_d = 0.0 if vin_fs is None else vin_fs * FULL_SCALE
    clock = run_clock(runner, vdd, vin_d)
    steps = run_step(runner, clock["window"])
    comparator = run_comparator(runner)
    ota_noise = run_noise(runner)

    # virtual-ground parasitics: the OTA gate and what the network adds to Cs, Cf and Cg
    parasitic = {}
    for name, sample_cap, feedback, extra in (("ota1", "cs1", "cf1", "cg"), ("ota2", "cs2", "cf2", None)):
        sides = []
        for index in range(2):
            network = ota[name]["c_node"][index] - caps[sample_cap][index] - caps[feedback][index]
            if extra:
                network -= caps[extra][index]
            if network < 0:
                raise BlockError(f"{name}: the network side holds less than Cs and Cf")
            sides.append(ota[name]["c_gate"][index] + network)
        parasitic[name] = (sides[0] / caps[feedback][0] + sides[1] / caps[feedback][1]) / 2
        record[f"cp_{name}"] = mean(sides)

    stages = {}
    for name, sample_cap, feedback in (("ota1", "cs1", "cf1"), ("ota2", "cs2", "cf2")):
        ratio = mean([caps[sample_cap][i] / caps[feedback][i] for i in range(2)])
        stage = model.Stage(ratio=ratio, parasitic=parasitic[name], gain=ota[name]["gain"],
                            slew=steps[name]["slew"], tau=0.0, swing=ota[name]["swing"],
                            offset=ota[name]["offset"])

        # the step of the run, as the model's charge balance moves the output
        resonator = mean([caps["cg"][i] / caps["cf1"][i] for i in range(2)]) if name == "ota1" else 0.0
        wanted = STEP_SIZE * model.coefficients(stage, resonator)[1]
        try:
            tau = matched_tau(wanted, steps[name]["change"], steps[name]["slew"], clock["window"])
        except BlockError as error:
            raise BlockError(f"step, {name}: {error}") from error
        steps[name].update(wanted=wanted, tau=tau)
        stages[name] = replace(stage, tau=tau)

    loop = model.Loop(
        first=stages["ota1"], second=stages["ota2"],
        resonator=mean([caps["cg"][i] / caps["cf1"][i] for i in range(2)]),
        adder=tuple(mean(caps[name]) for name in ("cu", "cx1", "cx2")),
        window=clock["window"], full_scale=FULL_SCALE,
        comparator_offset=-comparator["trip"],
        injection=0.0 if vin_fs is None else clock["injection"],
        cs1=mean(caps["cs1"]), temperature=temperature + 273.15,
        ota_noise=ota_noise)

    record.update({
        "sizes": {name: sides[0] for name, sides in sizes.items()},
        "capacitance": caps, "matching": matching, "matching_source": source,
        "ota": ota, "step": steps, "clock": clock, "comparator": comparator,
        "ota_noise": ota_noise, "cpu": dict(runner.cpu),
    })
    return loop
