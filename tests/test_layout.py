# ============================================================================
# test_layout.py  ota1 layout tables against the netlist
# ============================================================================
import collections
import os
import pathlib
import subprocess
import sys

import gdstk
import pytest

from layout import ota1

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6}


def micrometres(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text) * 1e6


def netlist():
    lines = []
    for line in (ROOT / "cells" / "ota1.sp").read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.upper().startswith("X"):
            lines.append(line)
    devices, capacitors = {}, {}
    for line in lines:
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        name = words[0][1:].upper()
        if model == "cap_cmim":
            capacitors[name] = (micrometres(params["w"]), micrometres(params["l"]),
                                words[1].upper(), words[2].upper())
        else:
            kind = model.replace("sg13_lv_", "")
            devices[name] = (kind, micrometres(params["w"]), micrometres(params["l"]),
                             int(params.get("ng", 1)), *[word.upper() for word in words[1:5]])
    return devices, capacitors


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_device_table_follows_netlist():
    devices, _ = netlist()
    drawn = {name: entry for name, entry in ota1.DEVICES.items() if name != "DUM"}
    assert sorted(drawn) == sorted(devices)
    for name, (kind, w, l, ng, _units, *nets) in drawn.items():
        assert (kind, w, l, ng, *nets) == pytest.approx(devices[name]), name


def test_capacitor_table_follows_netlist():
    _, capacitors = netlist()
    assert sorted(ota1.CAPACITORS) == sorted(capacitors)
    for name, (w, l, _units, top, bottom) in ota1.CAPACITORS.items():
        assert (w, l, top, bottom) == pytest.approx(capacitors[name]), name


def test_rows_place_every_unit_once():
    placed = collections.Counter(entry for _, _, entries in ota1.ROWS for entry in entries)
    for name, (_, _, _, ng, units, *_nets) in ota1.DEVICES.items():
        assert ng % units == 0, name
        assert placed[name] == units, name
    for name, (*_, units, _top, _bottom) in ota1.CAPACITORS.items():
        assert placed[name] == units, name


# The input array is common-centroid instead, so only the rows on the supply
# nets are mirrored by half.
def test_halves_mirror_about_centre():
    swap = {"P": "N", "N": "P"}
    for kind, well, entries in ota1.ROWS:
        if kind == "cap" or well not in ("VDD", "VSS"):
            continue
        for index, entry in enumerate(entries):
            mirror = len(entries) - 1 - index
            if entry.startswith("M") and entry[-1] in swap and mirror != index:
                assert entries[mirror] == entry[:-1] + swap[entry[-1]], entry


def test_dummies_are_shorted():
    *_, d, g, s, b = ota1.DEVICES["DUM"]
    assert d == g == s == b


# ----------------------------------------------------------------------------
# Drawn cell
# ----------------------------------------------------------------------------
def test_layout_labels_every_port(tmp_path):
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE must name KLayout's Python"
    path = tmp_path / "ota1.gds"
    ota1.build(ota1.DEVICES, ota1.CAPACITORS, ota1.ROWS, ota1.PORTS, "ota1", str(path))
    library = gdstk.read_gds(str(path))
    top = [cell for cell in library.top_level() if cell.name == "ota1"]
    assert top
    labels = [label.text for label in top[0].labels
              if (label.layer, label.texttype) == ota1.METAL3_PIN]
    assert sorted(labels) == sorted(ota1.PORTS)


def test_layouts_drawn_at_once_all_finish(tmp_path):
    # The planted faults draw ota1 in several copies of the project at once.
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE must name KLayout's Python"
    script = ROOT / "layout" / "ota1.py"
    runs = [subprocess.Popen([sys.executable, str(script), str(tmp_path / f"ota1_{index}.gds")],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for index in range(4)]
    outputs = [run.communicate()[0] for run in runs]
    failed = [output[-2000:] for run, output in zip(runs, outputs) if run.returncode != 0]
    assert not failed, failed
    assert all((tmp_path / f"ota1_{index}.gds").stat().st_size > 0 for index in range(4))
