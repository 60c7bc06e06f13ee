#!/usr/bin/env python3
# ============================================================================
# datasheet.py  datasheet of fenland-delta from sign-off run folders
# ============================================================================
import argparse
import csv
import dataclasses
import importlib.util
import json
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenland import settling, sndr                 # noqa: E402
from fenland.waveform import WaveformError, read_wrdata  # noqa: E402


def bench_script(name):
    """A bench script as a module, for its constants."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settling_post = bench_script("settling_post")

CONFIGS     = [str(ROOT / "signoff" / "modulator.toml"), str(ROOT / "signoff" / "ota1.toml")]
PENDING     = str(ROOT / "signoff" / "pending")
LAYOUT_PNG  = ROOT / "doc" / "ota1_layout.png"
LOGS        = ["run.log", "command.log", "post.log"]
NETLISTS    = {"schematic", "configured", "layout"}
SAMPLE_RATE = 1 / settling_post.PERIOD
PLOT_WIDTH  = 8.0                 # in, at 100 dpi
PLOT_DPI    = 100
PLOTS       = ["datasheet_loop1.png", "datasheet_settling.png", "datasheet_dc_transfer.png",
               "datasheet_spectrum.png"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE  = re.compile(r"^\s*error\b", re.IGNORECASE)
MODEL_NOISE = re.compile(r"noise in band: kT/C\s*[:=]\s*([-+.\deE]+) uVrms.*?OTA\s*[:=]\s*([-+.\deE]+) uVrms")
SEED_FIGURE = re.compile(r"^sndr_seed_(\d+)_db = ([-+.\deE]+)$", re.MULTILINE)


class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Rows and corners of the configurations
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    at: dict = dataclasses.field(default_factory=dict)
    corners: list = None
    samples: int = 0
    stretch: bool = False
    config: str = ""
    specification: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        words = []
        if self.minimum is not None:
            words.append(f"min {number(self.minimum)}")
        if self.maximum is not None:
            words.append(f"max {number(self.maximum)}")
        return ", ".join(words) or "none"

    def margin(self, value):
        margins = [value - self.minimum] if self.minimum is not None else []
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins, default=0.0)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_config(path, root=ROOT):
    """(name, corners, rows) of a configuration and the files that it includes."""
    path = pathlib.Path(path)
    data = read_toml(path)
    name = data.get("name", path.stem)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included

    corners, rows = [], []
    for part in included:
        _, more_corners, more_rows = read_config(root / part, root)
        corners += more_corners
        rows += [dataclasses.replace(row, config=name, specification=True) for row in more_rows]
    corners += data.get("corner", [])

    for spec in data.get("spec", []):
        if "name" not in spec or "." not in spec.get("figure", ""):
            raise DatasheetError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), spec.get("about", ""), spec.get("at", {}),
                        spec.get("corners"), spec.get("samples", 0), spec.get("stretch", False),
                        name))
    return name, corners, rows


def read_configs(paths):
    """({corner name: corner}, [rows]) of every configuration."""
    corners, rows = {}, []
    for path in paths:
        _, more_corners, more_rows = read_config(path)
        for corner in more_corners:
            if corner["name"] in corners and corners[corner["name"]] != corner:
                raise DatasheetError(f"corner {corner['name']} differs between configurations")
            corners[corner["name"]] = corner
        rows += more_rows
    seen = set()
    for row in rows:
        if row.name in seen:
            raise DatasheetError(f"row {row.name} is defined twice")
        seen.add(row.name)
    return corners, rows


def read_pending(path):
    """[(item, reason)] of the pending list, in its order."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    items = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{number}: an item without a reason")
        items.append((fields[0], fields[1].strip()))
    return items


# ----------------------------------------------------------------------------
# Points and run folders
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    params: tuple = ()
    sample: int = None

    @property
    def where(self):
        words = [self.corner] + [f"{key}={value}" for key, value in self.params]
        if self.sample is not None:
            words.append(f"sample {self.sample}")
        return " ".join(words)

    @property
    def folder(self):
        return self.where.replace("=", "_").replace(" ", "_")

    def param(self, key):
        return dict(self.params).get(key)


def parse_where(where, corners):
    tokens = where.split()
    if not tokens or tokens[0] not in corners:
        raise ValueError(f"no known corner in {where!r}")
    params, sample, index = [], None, 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 2 == len(tokens) and tokens[-1].isdigit():
            sample = int(tokens[-1])
            break
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"cannot read {token!r} in {where!r}")
        params.append((key, value))
        index += 1
    return Point(tokens[0], tuple(params), sample)


def parse_folder(name, row, corners):
    """The point of a run folder's name, or None if it is not one of the row's."""
    allowed = row.corners or list(corners)
    names = "|".join(re.escape(corner) for corner in sorted(allowed, key=len, reverse=True))
    keys = "|".join(re.escape(key) for key in row.at) or "(?!)"
    found = re.fullmatch(rf"({names})((?:_(?:{keys})_[^_]+)*)(?:_sample_(\d+))?", name)
    if not found:
        return None
    params = tuple((key, value) for key, value in
                   re.findall(rf"_({keys})_([^_]+)", found.group(2)))
    sample = int(found.group(3)) if found.group(3) else None
    if {key for key, _ in params} != set(row.at) or (sample is not None) != bool(row.samples):
        return None
    return Point(found.group(1), params, sample)


@dataclasses.dataclass
class Value:
    row: str
    point: Point
    value: float
    run: "Run"
    source: str


class Run:
    """One output folder of signoff: values, table statuses and run folders."""

    def __init__(self, path, corners, rows, schematic=False):
        self.path = pathlib.Path(path)
        self.schematic = schematic
        if not self.path.is_dir():
            raise DatasheetError(f"run folder {self.path} is missing")
        self.name = self.path.name
        self.extracted = self._extracted()
        self.statuses = self._statuses()
        self.report = self._report()
        self._sources = {}
        self.values = self._values(corners, {row.name: row for row in rows})

    def bench_folder(self, bench, point):
        return self.path / "spec" / bench / point.folder

    def _extracted(self):
        netlists = self.path / "netlists"
        if not netlists.is_dir():
            raise DatasheetError(f"{netlists} is missing")
        return {path.name[:-len(".spice")] for path in netlists.glob("*.spice")
                if not path.name.endswith(".schematic.spice")}

    def _statuses(self):
        path = self.path / "spec" / "table.md"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        statuses = {}
        for line in lines[2:]:
            cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            if len(cells) != 8:
                raise DatasheetError(f"{path}: cannot read {line!r}")
            statuses[cells[0]] = cells[7]
        return statuses

    def _report(self):
        path = self.path / "report.json"
        if not path.exists():
            return {}
        try:
            report = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        items = report.get("checks", {}).get("spec", {}).get("items", [])
        return {item.get("name"): item.get("text", "") for item in items}

    def source(self, bench, point):
        """model, schematic, or the drawn cells that the run folder holds extracted."""
        if bench == "model":
            return "model"
        if bench not in self._sources:
            cells_file = self.bench_folder(bench, point) / "cells.spice"
            try:
                text = cells_file.read_text()
            except OSError as error:
                raise DatasheetError(f"cannot read {cells_file}: {error}") from error
            held = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
            drawn = sorted(held & self.extracted)
            self._sources[bench] = f"{', '.join(drawn)} extracted" if drawn else "schematic"
        return self._sources[bench]

    def _values(self, corners, rows):
        path = self.path / "spec" / "values.csv"
        try:
            with open(path, newline="") as handle:
                lines = list(csv.reader(handle))
        except (OSError, csv.Error) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")

        values = []
        for number, fields in enumerate(lines[1:], start=2):
            try:
                if len(fields) != 5:
                    raise ValueError(f"{len(fields)} fields, 5 expected")
                name, where, text, unit, netlist = fields
                if name not in rows:
                    raise ValueError(f"row {name} is in no configuration read")
                row = rows[name]
                value = float(text)
                if not math.isfinite(value):
                    raise ValueError(f"{text} is not finite")
                if unit != row.unit:
                    raise ValueError(f"unit {unit!r}, the row has {row.unit!r}")
                if netlist not in NETLISTS:
                    raise ValueError(f"netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
                point = parse_where(where, corners)
            except ValueError as error:
                raise DatasheetError(f"{path}:{number}: {error}") from error
            source = self.source(row.bench, point)
            if self.schematic and source not in ("schematic", "model"):
                raise DatasheetError(f"{self.path} was given as a schematic run, "
                                     f"but bench {row.bench} holds {source}")
            values.append(Value(name, point, value, self, source))
        return values


# ----------------------------------------------------------------------------
# Figures printed in run logs
# ----------------------------------------------------------------------------
def printed(folder):
    """{name: [text]} of every 'name = value' line in a run folder's logs."""
    figures = {}
    for log in LOGS:
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                found = FIGURE_LINE.match(line)
                if found:
                    figures.setdefault(found.group(1), []).append(found.group(2))
    return figures


def printed_figure(folder, name, required=True):
    """The value printed under name, or None when no finite one was printed."""
    texts = printed(folder).get(name, [])
    try:
        values = [float(text) for text in texts]
    except ValueError as error:
        raise DatasheetError(f"{folder}: {name} = {texts}: {error}") from error
    values = [value for value in values if math.isfinite(value)]
    if not values:
        if required:
            raise DatasheetError(f"{folder}: no finite {name} in {', '.join(LOGS)}")
        return None

    # ngspice prints a measure twice, from meas and from print, at different precision
    if any(not math.isclose(value, values[0], rel_tol=1e-6, abs_tol=1e-12) for value in values):
        raise DatasheetError(f"{folder}: {name} is printed with different values {texts}")
    return values[-1]


def error_line(folder):
    for log in LOGS:
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if ERROR_LINE.match(line):
                    return line.strip()
    return ""


# ----------------------------------------------------------------------------
# Rows with their figures
# ----------------------------------------------------------------------------
class Sheet:
    def __init__(self, configs, runs, schematic_runs, pending, commit=None, date=None):
        self.corners, self.rows = read_configs(configs)
        self.runs = [Run(path, self.corners, self.rows) for path in runs]
        self.schematic_runs = [Run(path, self.corners, self.rows, schematic=True)
                               for path in schematic_runs]
        self.pending = read_pending(pending)
        self.commit, self.date = commit, date
        self.by_name = {row.name: row for row in self.rows}

    def row(self, name):
        return self.by_name.get(name)

    @staticmethod
    def _one_run(name, runs):
        values = [value for run in runs for value in run.values if value.row == name]
        holders = sorted({value.run.path.as_posix() for value in values})
        if len(holders) > 1:
            raise DatasheetError(f"row {name} has values in more than one run: {', '.join(holders)}")
        return values

    def values(self, name):
        return self._one_run(name, self.runs)

    def schematic_values(self, name):
        return self._one_run(name, self.schematic_runs)

    def status(self, row):
        values = self.values(row.name)
        if not values:
            return "not measured"
        run = values[0].run
        key = row.about or row.name
        if key not in run.statuses:
            raise DatasheetError(f"row {row.name} is not in {run.path}/spec/table.md")
        return run.statuses[key]

    def pending_reason(self, row):
        for item, reason in self.pending:
            if item == f"{row.config}:spec:{row.name}":
                return reason
        return None

    def missing_reason(self, row):
        """Why a row has no value: the run's report, or whether its bench ran at all."""
        for run in self.runs:
            if run.report.get(row.name):
                return run.report[row.name]
        if self.discovered(row):
            return f"bench {row.bench} ran but the row has no value (section 4, rows without a value)"
        return f"bench {row.bench} is in none of the runs read"

    def discovered(self, row):
        """[(run, point)] of the row's run folders, found by name in every run."""
        found = []
        for run in self.runs:
            folder = run.path / "spec" / row.bench
            if folder.is_dir():
                for child in sorted(folder.iterdir()):
                    point = parse_folder(child.name, row, self.corners)
                    if child.is_dir() and point:
                        found.append((run, point))
        return found

    def worst(self, values, row):
        return min(values, key=lambda value: (row.margin(value.value), value.point.where))

    def caption_run(self, runs):
        names = sorted({run.path.as_posix() for run in runs})
        if not names:
            return "runs read, which hold none of them"
        words = f"run {names[0]}"
        if len(names) > 1:
            words = f"runs {', '.join(names[:-1])} and {names[-1]}"
        extra = [f"commit {self.commit}"] if self.commit else []
        extra += [self.date] if self.date else []
        return words + (f" ({', '.join(extra)})" if extra else "")


def summary(row, values):
    """(least, typical, greatest) over the values; typical is the worst at tt."""
    if not values:
        return None
    numbers = [value.value for value in values]
    typical = [value for value in values if value.point.corner == "tt"]
    worst_tt = min(typical, key=lambda value: row.margin(value.value)).value if typical else None
    return min(numbers), worst_tt, max(numbers)


def number(value):
    if value is None:
        return "not run"
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or "none"))
    return lines + [""]


def inline(text):
    return re.sub(r"`([^`]+)`", r"``\1``", text)


def plain(text):
    """Text from a log or a list, with the characters that RST would read escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def readme_section(readme, number_):
    """A numbered README section, with its table and code block as RST."""
    try:
        text = pathlib.Path(readme).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {readme}: {error}") from error
    found = re.search(rf"^## {number_}\. [^\n]*\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError(f"{readme} has no section {number_}")
    lines, out, table, code = found.group(1).strip().splitlines(), [], [], False
    for line in lines + [""]:
        if line.startswith("```"):
            code = not code
            out += ["::", ""] if code else [""]
        elif code:
            out.append("   " + line if line.strip() else "")
        elif line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(re.fullmatch(r"-+", cell) for cell in cells):
                table.append([inline(cell) for cell in cells])
        else:
            if table:
                out += list_table([cell.capitalize() for cell in table[0]], table[1:])
                table = []
            out.append(inline(line))
    return out


def figure(png, out, caption, width=None):
    lines = [f".. figure:: {os.path.relpath(png, out)}"]
    if width:
        lines.append(f"   :width: {width}px")
    return lines + ["", "   " + caption, ""]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(fig)


def read_bits(path):
    try:
        bits = sndr.read_record(path)
        power = sndr.spectrum(bits)
    except sndr.RecordError as error:
        raise DatasheetError(str(error)) from error
    return power


def plot_spectrum(path, power, title):
    plt = pyplot()
    reference = (sndr.POINTS / 4) ** 2                 # full-scale sine through the Hann window
    bins = range(1, len(power))
    frequency = [index * SAMPLE_RATE / sndr.POINTS for index in bins]
    level = [10 * math.log10(max(power[index] / reference, 1e-30)) for index in bins]

    fig, axes = plt.subplots(figsize=(PLOT_WIDTH, 4.2))
    axes.semilogx(frequency, level, linewidth=0.6)
    band = sndr.LAST_BIN * SAMPLE_RATE / sndr.POINTS
    axes.axvline(band, color="grey", linestyle="--", linewidth=0.8)
    axes.text(band * 1.1, -20, "24 kHz", color="grey")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_ylim(-180, 10)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def plot_dc(path, points, title):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(PLOT_WIDTH, 6.0), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    top.plot([-0.6, 0.6], [-0.6, 0.6], color="grey", linewidth=0.8, label="ideal")
    bottom.axhline(0, color="grey", linewidth=0.8)
    markers = "osD^v<>"
    for index, corner in enumerate(dict.fromkeys(point[0] for point in points)):
        inputs = [point[1] for point in points if point[0] == corner]
        means = [point[2] for point in points if point[0] == corner]
        style = {"marker": markers[index % len(markers)], "linestyle": "none", "fillstyle": "none"}
        top.plot(inputs, means, label=corner, **style)
        bottom.plot(inputs, [100 * (mean - vin) for vin, mean in zip(inputs, means)], **style)
    model = [(point[1], point[3]) for point in points if point[3] is not None]
    if model:
        top.plot(*zip(*model), "x", color="black", label="model")
        bottom.plot([vin for vin, _ in model], [100 * (mean - vin) for vin, mean in model],
                    "x", color="black")
    top.set_ylabel("Bit-stream mean (FS)")
    top.set_title(title)
    top.legend(loc="upper left")
    bottom.set_xlabel("DC input (FS)")
    bottom.set_ylabel("Mean - input (% FS)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(plt, fig, path)


def plot_settling(path, edges, band, title):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(PLOT_WIDTH, 6.0), sharex=True)
    for edge, time, x1, start, stop, final, settle_ns in edges:
        window = [index for index, t in enumerate(time) if start - 5e-9 <= t <= stop]
        t_ns = [(time[index] - start) * 1e9 for index in window]
        line, = top.plot(t_ns, [x1[index] for index in window], label=f"edge = {edge}")
        error = [max(abs(x1[index] - final) * 1e3, 1e-4) for index in window]
        bottom.semilogy(t_ns, error, color=line.get_color())
        bottom.axvline(settle_ns, color=line.get_color(), linestyle=":", linewidth=0.8)
    bottom.axhline(band * 1e3, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("x1 differential (V)")
    top.set_title(title)
    top.legend()
    bottom.set_xlabel("Time from the start of the integrating phase (ns)")
    bottom.set_ylabel("|x1 - settled| (mV)")
    bottom.set_ylim(1e-3, 1e3)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def plot_loop(path, phases, title):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(PLOT_WIDTH, 6.0), sharex=True)
    for label, frequency, gain, phase in phases:
        top.semilogx(frequency, gain, label=label)
        bottom.semilogx(frequency, phase, label=label)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    top.set_title(title)
    top.legend()
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_ylabel("Loop phase (deg)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def read_columns(path, names):
    try:
        return read_wrdata(path, names)
    except WaveformError as error:
        raise DatasheetError(str(error)) from error


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
DESCRIPTION = """\
fenland-delta is a second-order, single-loop, feedforward switched-capacitor
delta-sigma modulator with a 1-bit quantizer for the audio band (20 Hz to
24 kHz). It runs from 1.2 V on IHP SG13G2 with sg13_lv MOS and cap_cmim
capacitors, and is clocked at 6 MHz for an oversampling ratio of 125. The bit
stream BS follows the differential input, whose full scale is 0.5 V peak
about a 0.54 V common mode, set by the references REFP and REFN. Both
integrators use a fully differential pseudo-two-stage class-AB OTA, whose
cross-coupled dual input stage steers the tail current into the output
mirrors only on large steps, so slewing current is not paid for with static
current.

The first integrator's OTA (ota1) is drawn. Every bench that holds it
simulates its extracted layout, and the other blocks are simulated from
their schematics with junction areas and estimated wire loads.
"""


class Writer:
    def __init__(self, sheet, out, readme, seeds_folder=None):
        self.sheet, self.out, self.readme = sheet, pathlib.Path(out), readme
        self.seeds_folder = seeds_folder
        self.figures = 0
        self.pngs = []

    def caption(self, text):
        self.figures += 1
        return f"Figure {self.figures}. {text}"

    def png(self, name):
        path = self.out / name
        self.pngs.append(path)
        return path

    # ------------------------------------------------------------------
    def document(self):
        sheet = self.sheet
        folders = [run.path.as_posix() for run in sheet.runs + sheet.schematic_runs]
        lines = [
            ".. " + "=" * 76,
            ".. datasheet.rst  fenland-delta datasheet",
            ".. " + "=" * 76,
            ".. Generated by doc/datasheet.py, to be run again rather than edited, from",
        ]
        lines += [f"..   {folder}" for folder in folders]
        lines += ["", "=" * 25, " fenland-delta datasheet", "=" * 25, ""]
        for part in (self.description, self.pins, self.conditions, self.specification,
                     self.mismatch, self.noise, self.power, self.timing, self.misses):
            lines += part()
        return "\n".join(lines).rstrip() + "\n"

    def description(self):
        lines = heading("1. Description and block diagram", "=")
        lines += DESCRIPTION.splitlines() + [""]
        lines += ["The blocks and the signals between them are shown below.", ""]
        lines += readme_section(self.readme, 1) + [""]
        if not LAYOUT_PNG.exists():
            raise DatasheetError(f"{LAYOUT_PNG} is missing")
        lvs = ""
        for run in self.sheet.runs:
            report = run.path / "report.json"
            if report.exists():
                checks = json.loads(report.read_text()).get("checks", {})
                for check in ("drc", "lvs"):
                    for item in checks.get(check, {}).get("items", []):
                        if item.get("name") == "ota1":
                            lvs += (f" {check.upper()} in run {run.path.as_posix()}: "
                                    f"{item.get('status')}, {plain(item.get('text', ''))}.")
        lines += ["The drawn ota1, with its CMFB, is shown in Figure 1.", ""]
        lines += figure(LAYOUT_PNG, self.out, self.caption(
            "Layout of ota1, drawn by layout/ota1.py into build/gds/ota1.gds and plotted by "
            "layout/plot.py. It is the extracted layout that the benches simulate." + lvs), 300)
        return lines

    def pins(self):
        return heading("2. Pins", "=") + readme_section(self.readme, 2) + [""]

    def conditions(self):
        corners = self.sheet.corners
        supplies = [corner["vdd"] for corner in corners.values()]
        temps = [corner["temp"] for corner in corners.values()]
        words = {"wcs": "worst case", "bcs": "best case", "typ": "typical"}
        lines = heading("3. Operating conditions", "=")
        lines += [
            f"The modulator is specified for a supply from {number(min(supplies))} to "
            f"{number(max(supplies))} V and a temperature from {number(min(temps))} to "
            f"{number(max(temps))} C. Every row holds at the corners below unless it names "
            "its own. Passives are the kit's resistor, capacitor and HBT corners.", ""]
        body = [[name, corner.get("process", ""), number(corner["vdd"]), number(corner["temp"]),
                 words.get(corner.get("cap", "typ"), corner.get("cap", "typical"))]
                for name, corner in corners.items()]
        lines += list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], body)
        lines += [
            "CLK (6 MHz, 50% duty), IBIAS (10 uA), REFP, REFN, VCM and the input are driven "
            "by the testbench through real source impedances, at the levels of section 2.", ""]
        return lines

    # ------------------------------------------------------------------
    def specification(self):
        sheet = self.sheet
        lines = heading("4. Specification", "=")
        body = [[run.path.as_posix(), "schematic (--schematic)" if run.schematic else
                 (", ".join(sorted(run.extracted)) + " extracted" if run.extracted else "schematic"),
                 sheet.commit or "not given", sheet.date or "not given"]
                for run in sheet.runs + sheet.schematic_runs]
        lines += ["The figures of this datasheet come from the run folders below.", ""]
        lines += list_table(["Run folder", "Netlists", "Commit", "Date"], body)
        lines += [
            "In the tables of this section Min and Max are taken over every corner and point "
            "(input, phase, edge or sample) of a row, and Typ is the worst point at tt. From says "
            "whether a figure comes from the model, from schematics alone, or with ota1 "
            "simulated from its extracted layout beside schematic blocks. Schematic gives the "
            "worst figure of the same row with ota1 from its schematic, in a run made with "
            "--schematic. Status is the one that signoff wrote in the run's table. For the "
            "modulator, whose configuration is of kind models, signoff adds \"on the schematic\" "
            "wherever a bench holds any block without a layout.", ""]

        groups = {}
        for row in sheet.rows:
            title = f"Project rows of {row.config}"
            if row.specification:
                title = "Rows of the specification"
            groups.setdefault(title, []).append(row)
        for index, (title, rows) in enumerate(groups.items(), start=1):
            lines += heading(f"4.{index} {title}", "-")
            runs = {value.run for row in rows for value in sheet.values(row.name)}
            lines += [f"The rows below are taken from the {sheet.caption_run(runs)}.", ""]
            lines += list_table(["Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "From",
                                 "Schematic", "Run", "Status"],
                                [self.spec_cells(row) for row in rows],
                                [16, 10, 8, 8, 8, 6, 10, 14, 10, 10])

        index = len(groups) + 1
        missing = [row for row in sheet.rows if not sheet.values(row.name) and not row.samples]
        if missing:
            lines += heading(f"4.{index} Rows without a value", "-")
            lines += self.missing(missing)
            index += 1
        lines += heading(f"4.{index} Curves", "-")
        lines += self.loop_plot() + self.settling_plot() + self.dc_plot() + self.spectrum_plot()
        return lines

    def spec_cells(self, row):
        sheet = self.sheet
        values = sheet.values(row.name)
        found = summary(row, values)
        least, typical, greatest = found if found else (None, None, None)
        sources = sorted({value.source for value in values})
        status = sheet.status(row) + (" (stretch)" * (row.stretch and not values))
        if sheet.pending_reason(row) is not None:
            status += ", open (section 9)"
        if not values:
            return [row.name, row.limit, "not measured", "not measured", "not measured",
                    row.unit or "none", "none", self.schematic_cell(row, sources), "none", status]
        ran = {value.point.corner for value in values}
        run = values[0].run.name
        if set(row.corners or sheet.corners) - ran:
            run += f", {', '.join(corner for corner in sheet.corners if corner in ran)} alone"
        return [row.name, row.limit, number(least), number(typical), number(greatest),
                row.unit or "none", "; ".join(sources), self.schematic_cell(row, sources),
                run, status]

    def schematic_cell(self, row, sources):
        if sources == ["model"]:
            return "model"
        if sources and not any(source.endswith("extracted") for source in sources):
            return "no drawn block"
        values = self.sheet.schematic_values(row.name)
        if not values:
            return "not run"
        worst = self.sheet.worst(values, row)
        corners = {value.point.corner for value in values}
        wanted = {value.point.corner for value in self.sheet.values(row.name)}
        text = f"{number(worst.value)} at {worst.point.where} ({worst.run.name})"
        if wanted - corners:
            text += f", not run at {', '.join(sorted(wanted - corners))}"
        return text

    def missing(self, rows):
        sheet = self.sheet
        lines = ["The rows below have no value in the runs read, for the reason given by the "
                 "run's report where it has one.", ""]
        body, printed_rows = [], []
        for row in rows:
            found = sheet.discovered(row)
            reason = sheet.missing_reason(row)
            if sheet.pending_reason(row) is not None:
                reason += ", open (section 9)"
            body.append([row.name, plain(reason)])
            if found:
                printed_rows.append((row, found))
        lines += list_table(["Row", "Reason"], body, [25, 75])

        for row, found in printed_rows:
            lines += [f"signoff records the values of row {row.name} only when every run of the "
                      f"row gives a figure. Each run's printed {row.measure} is listed below, "
                      "with the error that its log gives.", ""]
            table = []
            for run, point in found:
                folder = run.bench_folder(row.bench, point)
                value = printed_figure(folder, row.measure, required=False)
                table.append([point.where, number(value) if value is not None else "no figure",
                              row.unit or "none", plain(error_line(folder)) or "none", run.name])
            lines += list_table(["Point", row.measure, "Unit", "Error in the log", "Run"], table)
        return lines

    # ------------------------------------------------------------------
    def not_shown(self, what, name):
        row = self.sheet.row(name)
        if row is None:
            return [f"{what} is not shown, because the configurations read have no row {name}.", ""]
        return [f"{what} is not shown, because row {name} has no value in the runs read "
                f"({plain(self.sheet.missing_reason(row))}).", ""]

    def loop_plot(self):
        sheet = self.sheet
        row = sheet.row("pm_ota1")
        values = sheet.values("pm_ota1")
        if not values:
            return self.not_shown("The loop gain of ota1", "pm_ota1")
        corner = sheet.worst(values, row).point.corner
        phases = []
        for value in sorted(values, key=lambda value: value.point.where):
            if value.point.corner != corner:
                continue
            path = value.run.bench_folder(row.bench, value.point) / "loop1_ac.txt"
            frequency, columns = read_columns(path, ["gain_db", "phase_deg"])
            label = f"phase {value.point.param('phase')}, PM {value.value:.1f} deg"
            phases.append((label, frequency, columns["gain_db"], columns["phase_deg"]))
        png = self.png("datasheet_loop1.png")
        plot_loop(png, phases, f"ota1 differential loop at {corner}")
        source, run = values[0].source, values[0].run
        return [f"The differential loop gain of ota1 in both phases at {corner}, the worst "
                f"corner of pm_ota1, is shown in Figure {self.figures + 1}.", ""] + figure(
            png, self.out, self.caption(
                f"Loop gain and phase of ota1 in its first integrator at {corner}, from "
                f"loop1_ac.txt of the {sheet.caption_run([run])}, {source}."))

    def settling_plot(self):
        sheet = self.sheet
        row = sheet.row("settling")
        values = sheet.values("settling")
        if not values:
            return self.not_shown("The settling of the first integrator", "settling")
        corner = sheet.worst(values, row).point.corner
        vdd = float(sheet.corners[corner]["vdd"])
        edges = []
        for value in sorted(values, key=lambda value: value.point.where, reverse=True):
            if value.point.corner != corner:
                continue
            path = value.run.bench_folder(row.bench, value.point) / "settling.txt"
            time, columns = read_columns(path, settling_post.COLUMNS)
            x1 = [p - n for p, n in zip(columns["x1p"], columns["x1n"])]
            try:
                start, stop = settling_post.held_phase(time, columns["ph2e"], vdd)
                step = settling.held_step(time, x1, settling_post.BAND, start, stop,
                                          settling_post.TAIL)
            except settling.SettleError as error:
                raise DatasheetError(f"{path}: {error}") from error
            edges.append((value.point.param("edge"), time, x1, start, stop, step.final, value.value))
        png = self.png("datasheet_settling.png")
        plot_settling(png, edges, settling_post.BAND, f"First integrator step at {corner}")
        source, run = values[0].source, values[0].run
        return [f"The step of the first integrator on both edges at {corner}, the worst corner "
                f"of the settling row, is shown in Figure {self.figures + 1}. The integrating "
                f"phase of the step cycle is held {settling_post.HOLD * 1e9:.0f} ns longer than a "
                "normal one, and the settled value is the mean over its last "
                f"{settling_post.TAIL * 1e9:.0f} ns. The dotted lines mark the settling time of "
                "each edge and the dashed line the 0.1% band.", ""] + figure(
            png, self.out, self.caption(
                f"Differential output x1 of the first integrator through the held integrating "
                f"phase at {corner}, from settling.txt of the {sheet.caption_run([run])}, {source}."))

    def modulator_points(self):
        """{run folder: [values]} of every whole-modulator point."""
        points = {}
        for name in ("function_typical", "dc_tracking", "power"):
            for value in self.sheet.values(name):
                folder = value.run.bench_folder(self.sheet.row(name).bench, value.point)
                points.setdefault(folder, []).append(value)
        return points

    def dc_plot(self):
        sheet = self.sheet
        points = []
        for folder, values in self.modulator_points().items():
            point = values[0].point
            rows = {value.row for value in values}
            if point.param("vin_fs") is None or not rows & {"function_typical", "dc_tracking"}:
                continue
            points.append((point.corner, float(point.param("vin_fs")),
                           printed_figure(folder, "mean_fs"),
                           printed_figure(folder, "model_mean_fs", required=False)))
        if not points:
            return self.not_shown("The DC transfer", "dc_tracking")
        points.sort(key=lambda point: (list(sheet.corners).index(point[0]), point[1]))
        png = self.png("datasheet_dc_transfer.png")
        plot_dc(png, points, "DC transfer of the modulator on transistors")
        runs = {value.run for name in ("function_typical", "dc_tracking")
                for value in sheet.values(name)}
        sources = "; ".join(sorted({value.source for name in ("function_typical", "dc_tracking")
                                    for value in sheet.values(name)}))
        model = ""
        if any(point[3] is not None for point in points):
            model = " Crosses are the model on the same inputs."
        return [f"The DC transfer of the modulator on transistors is shown in Figure "
                f"{self.figures + 1}, with the function_typical points at tt and the dc_tracking "
                "points at every corner.", ""] + figure(
            png, self.out, self.caption(
                f"Bit-stream mean over 512 cycles against the DC input, and its distance from "
                f"the ideal line, from mean_fs in the logs of the {sheet.caption_run(runs)}, "
                f"{sources}.{model}"))

    def spectrum_plot(self):
        sheet = self.sheet
        row = sheet.row("sndr")
        values = sheet.values("sndr")
        if not values:
            return self.not_shown("The model's output spectrum", "sndr")
        worst = sheet.worst(values, row)
        path = worst.run.bench_folder(row.bench, worst.point) / "model_bits.txt"
        power = read_bits(path)
        png = self.png("datasheet_spectrum.png")
        plot_spectrum(png, power, f"Model output spectrum at {worst.point.corner}, "
                                  f"SNDR {worst.value:.1f} dB")
        return [f"The model's output spectrum at {worst.point.corner}, the worst corner of the "
                f"sndr row, is shown in Figure {self.figures + 1}.", ""] + figure(
            png, self.out, self.caption(
                f"Spectrum of the model's bit stream ({sndr.POINTS:,} samples, periodic Hann "
                f"window, signal in bins {sndr.SIGNAL[0]} to {sndr.SIGNAL[1]}, band to bin "
                f"{sndr.LAST_BIN}), from model_bits.txt of the {sheet.caption_run([worst.run])}, "
                f"model. The title gives the sndr figure that the run printed."))

    # ------------------------------------------------------------------
    def mismatch(self):
        sheet = self.sheet
        lines = heading("5. Mismatch", "=")
        rows = [row for row in sheet.rows if row.samples]
        if not rows:
            return lines + ["The configurations read have no row with mismatch samples.", ""]
        lines += [
            "The rows below are run over mismatch with fixed seeds, and each sample's figure "
            "is listed.", ""]
        for row in rows:
            values = sheet.values(row.name)
            errors = []
            if values:
                figures = {value.point: number(value.value) for value in values}
                words = f"the values of the {sheet.caption_run({value.run for value in values})}"
                sources = sorted({value.source for value in values})
            else:
                figures = {}
                found = sheet.discovered(row)
                for run, point in found:
                    folder = run.bench_folder(row.bench, point)
                    value = printed_figure(folder, row.measure, required=False)
                    figures[point] = number(value) if value is not None else "no figure"
                    if value is None:
                        error = plain(error_line(folder)) or "no error in its log"
                        base = Point(point.corner, point.params)
                        errors.append(f"Sample {point.sample} at {base.where} gives no figure "
                                      f"({error}).")
                words = (f"the run logs of the {sheet.caption_run({run for run, _ in found})}, "
                         "because the row has no value in values.csv") if found else ""
                sources = sorted({run.source(row.bench, point) for run, point in found})
            bases = sorted({Point(point.corner, point.params) for point in figures},
                           key=lambda point: point.where)
            samples = sorted({point.sample for point in figures})
            lines += heading(f"5.{rows.index(row) + 1} {row.name}", "-")
            owner = "the specification's" if row.specification else "the project's"
            lines += [f"Row {row.name} ({row.about or row.figure}) is run with {row.samples} "
                      f"mismatch samples. {owner.capitalize()} limit is "
                      f"{' '.join([row.limit, row.unit]).strip()}."]
            if not figures:
                lines += ["No sample of this row was found in the runs read.", ""]
                continue
            lines += [f"The figures are from {words}, {', '.join(sources)}.", ""]
            body = [[str(sample)] + [figures.get(Point(base.corner, base.params, sample), "not run")
                                     for base in bases] for sample in samples]
            lines += list_table(["Sample"] + [base.where for base in bases], body)
            if errors:
                lines += [" ".join(errors), ""]
        return lines

    def noise(self):
        sheet = self.sheet
        row = sheet.row("noise")
        values = sheet.values("noise")
        lines = heading("6. Noise", "=")
        lines += [
            "The noise row is a .noise estimate, because ngspice has no periodic noise "
            "analysis. The density of ota1 in the integrating phase is referred to its own "
            "differential input and integrated from 20 Hz to 24 kHz, and kT/C of Cs1 at the "
            "corner's temperature is added.", ""]
        if not values:
            return lines + self.not_shown("The noise table", "noise")
        model = {value.point.corner: value for value in sheet.values("sndr")}
        body, shares = [], False
        for value in sorted(values, key=lambda value: list(sheet.corners).index(value.point.corner)):
            folder = value.run.bench_folder(row.bench, value.point)
            cells = [value.point.corner, number(value.value),
                     number(printed_figure(folder, "ota_uvrms")),
                     number(printed_figure(folder, "ktc_uvrms"))]
            model_cells = ["not run", "not run"]
            if value.point.corner in model:
                match = self.model_noise(model[value.point.corner])
                if match:
                    model_cells, shares = [number(float(match[1])), number(float(match[0]))], True
                else:
                    model_cells = ["not printed", "not printed"]
            body.append(cells + model_cells)
        lines += [f"The noise figures per corner are given below, from the "
                  f"{sheet.caption_run({value.run for value in values})}, {values[0].source}. "
                  "The model's own shares are added where its log prints them.", ""]
        lines += list_table(["Corner", "Total (uVrms)", "ota1 (uVrms)", "kT/C (uVrms)",
                             "Model ota1 (uVrms)", "Model kT/C (uVrms)"], body)
        if model and not shares:
            lines += ["The model's logs give no noise shares.", ""]
        return lines + self.seeds()

    def seeds(self):
        """SNDR of the model over noise seeds, from the run of `make seeds`."""
        if not self.seeds_folder:
            return ["The spread of the model's SNDR over noise seeds (`make seeds`) was not "
                    "given to this datasheet.", ""]
        folder = pathlib.Path(self.seeds_folder)
        logs = sorted(folder.glob("spec/model/*/command.log"))
        if len(logs) != 1:
            raise DatasheetError(f"{folder} holds {len(logs)} model logs, one needed")
        figures = sorted((int(seed), float(value)) for seed, value in
                         SEED_FIGURE.findall(logs[0].read_text(errors="replace")))
        if not figures:
            raise DatasheetError(f"{logs[0]} prints no sndr_seed figure")
        corner = logs[0].parent.name.split("_seeds_")[0]
        values = [value for _, value in figures]
        lines = [f"The model's SNDR for noise seeds 1 to {len(figures)} at {corner} is given "
                 f"below, from the run {folder.as_posix()} (`make seeds`), with parameters "
                 f"from the block benches on their schematics and the extracted ota1 as the "
                 f"configuration names them. It spans {min(values):.2f} to {max(values):.2f} dB; "
                 f"{sum(value < 80 for value in values)} of {len(values)} seeds fall below "
                 "the specification's 80 dB. The noise in it is a .noise estimate.", ""]
        lines += list_table(["Seed", "SNDR (dB)"], [[str(seed), number(value)]
                                                    for seed, value in figures])
        return lines

    def model_noise(self, value):
        folder = value.run.bench_folder("model", value.point)
        for log in LOGS:
            path = folder / log
            if path.exists():
                found = MODEL_NOISE.search(path.read_text(errors="replace"))
                if found:
                    return found.groups()
        return None

    def power(self):
        sheet = self.sheet
        lines = heading("7. Power", "=")
        points = self.modulator_points()
        if not points:
            return lines + self.not_shown("The power table", "power")
        body, runs = [], set()
        for folder, values in points.items():
            point = values[0].point
            runs.add(values[0].run)
            body.append((list(sheet.corners).index(point.corner), float(point.param("vin_fs") or 0),
                         [point.corner, point.param("vin_fs") or "none",
                          number(printed_figure(folder, "power_mw")),
                          ", ".join(sorted({value.row for value in values}))]))
        row = sheet.row("power")
        limit = (f" The specification's limit ({row.limit} {row.unit}) applies at "
                 f"{', '.join(row.corners or sheet.corners)}." if row else "")
        lines += [
            f"The power drawn from the supply and every bench reference over the 512 recorded "
            f"cycles is given below for every whole-modulator point, from power_mw in the logs "
            f"of the {sheet.caption_run(runs)}.{limit}", ""]
        lines += list_table(["Corner", "Input (FS)", "Power (mW)", "Rows"],
                            [cells for *_, cells in sorted(body)])
        return lines

    def timing(self):
        sheet = self.sheet
        names = ["bs_after_clk_fall", "bs_capture_margin"] + sorted(
            row.name for row in sheet.rows if row.name.startswith("clock_node_"))
        rows = [sheet.row(name) for name in names if sheet.row(name)]
        lines = heading("8. Timing", "=")
        if not rows:
            return lines + ["The configurations read have no timing row.", ""]
        runs = {value.run for row in rows for value in sheet.values(row.name)}
        lines += [
            f"The clock and bit-stream timing rows are given below per corner, from the "
            f"{sheet.caption_run(runs)}. PH1 is "
            "high while CLK is high, BS must change after the falling edge of CLK, and it is "
            "captured on the next rising edge.", ""]
        body = []
        for row in rows:
            values = {value.point.corner: value for value in sheet.values(row.name)}
            sources = sorted({value.source for value in values.values()}) or ["none"]
            body.append([row.name, row.limit] + [number(values[corner].value) if corner in values
                                                 else "not run" for corner in sheet.corners]
                        + [row.unit, "; ".join(sources)])
        lines += list_table(["Row", "Limit"] + list(sheet.corners) + ["Unit", "From"], body)
        return lines

    def misses(self):
        lines = heading("9. Known misses", "=")
        lines += ["The items below stand open in the sign-off's pending list, each with its "
                  "reason as written there.", ""]
        return lines + list_table(["Item", "Reason"],
                                  [[plain(item), plain(reason)] for item, reason in self.sheet.pending],
                                  [25, 75])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.rst from signoff run folders.")
    parser.add_argument("--run", action="append", default=[], required=True,
                        help="output folder of signoff run or signoff sim")
    parser.add_argument("--schematic", nargs="+", action="extend", default=[],
                        help="output folders of signoff sim --schematic")
    parser.add_argument("--out", default="doc", help="folder for datasheet.rst and its plots")
    parser.add_argument("--commit", help="commit of the runs")
    parser.add_argument("--date", help="date of the runs")
    parser.add_argument("--config", action="append", help="configuration (default: both in signoff/)")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--seeds", help="output folder of `make seeds`")
    options = parser.parse_args(argv)

    try:
        sheet = Sheet(options.config or CONFIGS, options.run, options.schematic,
                      options.pending, options.commit, options.date)
        out = pathlib.Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        if options.seeds and not pathlib.Path(options.seeds).is_dir():
            raise DatasheetError(f"seeds folder {options.seeds} is missing")
        writer = Writer(sheet, out, options.readme, options.seeds)
        text = writer.document()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    (out / "datasheet.rst").write_text(text)
    for png in [out / "datasheet.rst"] + writer.pngs:
        print(f"wrote {png}")

    # a plot that this run could not make must not outlive it
    for name in PLOTS:
        if out / name not in writer.pngs and (out / name).exists():
            (out / name).unlink()
            print(f"removed {out / name}")


if __name__ == "__main__":
    main()
