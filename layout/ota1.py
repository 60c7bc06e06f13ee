# ============================================================================
# ota1.py  layout of ota1 with its CMFB
# ============================================================================
import json
import os
import subprocess
import sys
import tempfile

import gdstk

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each device is drawn as `units` kit PCells of w / units and ng / units.
# Dummies carry one net on every terminal, so LVS drops them.
DEVICES = {
    # name    model   w      l     ng  units  d       g       s       b
    "MT":    ("pmos", 120.0, 1.0,  24, 4,     "TAIL", "VBP",  "VDD",  "VDD"),
    "MSP":   ("pmos", 192.0, 1.0,  16, 8,     "AP",   "INP",  "TAIL", "TAIL"),
    "MSN":   ("pmos", 192.0, 1.0,  16, 8,     "AN",   "INN",  "TAIL", "TAIL"),
    "MCP":   ("pmos", 48.0,  1.0,  4,  2,     "BP",   "INP",  "TAIL", "TAIL"),
    "MCN":   ("pmos", 48.0,  1.0,  4,  2,     "BN",   "INN",  "TAIL", "TAIL"),
    "DUM":   ("pmos", 96.0,  1.0,  8,  4,     "TAIL", "TAIL", "TAIL", "TAIL"),
    "MBP":   ("nmos", 4.0,   0.5,  8,  2,     "BP",   "BP",   "VSS",  "VSS"),
    "MBN":   ("nmos", 4.0,   0.5,  8,  2,     "BN",   "BN",   "VSS",  "VSS"),
    "MDP":   ("nmos", 18.0,  0.5,  36, 6,     "AP",   "BN",   "VSS",  "VSS"),
    "MDN":   ("nmos", 18.0,  0.5,  36, 6,     "AN",   "BP",   "VSS",  "VSS"),
    "MAP":   ("nmos", 4.0,   0.4,  1,  1,     "AP",   "AP",   "VSS",  "VSS"),
    "MAN":   ("nmos", 4.0,   0.4,  1,  1,     "AN",   "AN",   "VSS",  "VSS"),
    "MOP":   ("nmos", 40.0,  0.4,  10, 10,    "OUTP", "AP",   "VSS",  "VSS"),
    "MON":   ("nmos", 40.0,  0.4,  10, 10,    "OUTN", "AN",   "VSS",  "VSS"),
    "MIP":   ("nmos", 8.0,   0.4,  2,  2,     "GN",   "AP",   "VSS",  "VSS"),
    "MIN":   ("nmos", 8.0,   0.4,  2,  2,     "GP",   "AN",   "VSS",  "VSS"),
    "MGP":   ("pmos", 2.0,   0.4,  1,  1,     "GP",   "GP",   "VDD",  "VDD"),
    "MGN":   ("pmos", 2.0,   0.4,  1,  1,     "GN",   "GN",   "VDD",  "VDD"),
    "MUP":   ("pmos", 12.0,  0.4,  6,  2,     "OUTP", "GP",   "VDD",  "VDD"),
    "MUN":   ("pmos", 12.0,  0.4,  6,  2,     "OUTN", "GN",   "VDD",  "VDD"),
    "MKP":   ("pmos", 6.0,   1.0,  1,  1,     "OUTP", "VBP",  "VDD",  "VDD"),
    "MKN":   ("pmos", 6.0,   1.0,  1,  1,     "OUTN", "VBP",  "VDD",  "VDD"),
    "MFP":   ("nmos", 12.0,  1.0,  6,  3,     "OUTP", "CMFB", "VSS",  "VSS"),
    "MFN":   ("nmos", 12.0,  1.0,  6,  3,     "OUTN", "CMFB", "VSS",  "VSS"),
    "MRUP":  ("pmos", 2.0,   0.4,  1,  1,     "VBC",  "GP",   "VDD",  "VDD"),
    "MRUN":  ("pmos", 2.0,   0.4,  1,  1,     "VBC",  "GN",   "VDD",  "VDD"),
    "MROP":  ("nmos", 6.667, 0.4,  1,  1,     "VBC",  "AP",   "VSS",  "VSS"),
    "MRON":  ("nmos", 6.667, 0.4,  1,  1,     "VBC",  "AN",   "VSS",  "VSS"),
    "MRK":   ("pmos", 2.0,   1.0,  1,  1,     "VBC",  "VBP",  "VDD",  "VDD"),
    "MRN":   ("nmos", 4.5,   1.0,  1,  1,     "VBC",  "VBC",  "VSS",  "VSS"),
    "N1":    ("nmos", 0.5,   0.5,  1,  1,     "LP",   "PH1",  "VCM",  "VSS"),
    "P1":    ("pmos", 1.0,   0.5,  1,  1,     "LP",   "PH1B", "VCM",  "VDD"),
    "N2":    ("nmos", 0.5,   0.5,  1,  1,     "RP",   "PH1",  "VBC",  "VSS"),
    "P2":    ("pmos", 1.0,   0.5,  1,  1,     "RP",   "PH1B", "VBC",  "VDD"),
    "N3":    ("nmos", 0.5,   0.5,  1,  1,     "LN",   "PH1",  "VCM",  "VSS"),
    "P3":    ("pmos", 1.0,   0.5,  1,  1,     "LN",   "PH1B", "VCM",  "VDD"),
    "N4":    ("nmos", 0.5,   0.5,  1,  1,     "RN",   "PH1",  "VBC",  "VSS"),
    "P4":    ("pmos", 1.0,   0.5,  1,  1,     "RN",   "PH1B", "VBC",  "VDD"),
    "N5":    ("nmos", 0.5,   0.5,  1,  1,     "LP",   "PH2",  "OUTP", "VSS"),
    "P5":    ("pmos", 1.0,   0.5,  1,  1,     "LP",   "PH2B", "OUTP", "VDD"),
    "N6":    ("nmos", 0.5,   0.5,  1,  1,     "RP",   "PH2",  "CMFB", "VSS"),
    "P6":    ("pmos", 1.0,   0.5,  1,  1,     "RP",   "PH2B", "CMFB", "VDD"),
    "N7":    ("nmos", 0.5,   0.5,  1,  1,     "LN",   "PH2",  "OUTN", "VSS"),
    "P7":    ("pmos", 1.0,   0.5,  1,  1,     "LN",   "PH2B", "OUTN", "VDD"),
    "N8":    ("nmos", 0.5,   0.5,  1,  1,     "RN",   "PH2",  "CMFB", "VSS"),
    "P8":    ("pmos", 1.0,   0.5,  1,  1,     "RN",   "PH2B", "CMFB", "VDD"),
}

# cap_cmim, top plate first. A capacitor of n units is drawn as n squares of
# w / sqrt(n), because the kit limits one MIM to 5625 um2.
CAPACITORS = {
    # name    w      l      units  top     bottom
    "CC1":   (104.0, 104.0, 4,     "OUTP", "OUTN"),
    "CC2":   (104.0, 104.0, 4,     "OUTN", "OUTP"),
    "CSP":   (16.2,  16.2,  1,     "OUTP", "CMFB"),
    "CSN":   (16.2,  16.2,  1,     "OUTN", "CMFB"),
    "CRP":   (8.1,   8.1,   1,     "RP",   "LP"),
    "CRN":   (8.1,   8.1,   1,     "RN",   "LN"),
}

PORTS = "VDD VSS VBP VCM INP INN OUTP OUTN PH1 PH1B PH2 PH2B CMFB".split()

# ----------------------------------------------------------------------------
# Placement rows, bottom to top
# ----------------------------------------------------------------------------
# Each entry takes the next unit of its device. The second field is the
# substrate or well net of the row.
def mirrored(half):
    swap = {"P": "N", "N": "P"}
    return half + [name[:-1] + swap[name[-1]] for name in reversed(half)]


ROWS = [
    ("nmos", "VSS",  mirrored(["MOP"] * 5 + ["MIP", "MAP", "MIP"] + ["MOP"] * 5)),
    ("nmos", "VSS",  mirrored(["MDP", "MDN", "MDP", "MBP", "MDN", "MBN", "MDP", "MDN"])),
    ("nmos", "VSS",  ["N1", "N5", "N2", "N6", "MROP", "MFP", "MFN", "MFP",
                      "MRN", "MFN", "MFP", "MFN", "MRON", "N8", "N4", "N7",
                      "N3"]),
    ("pmos", "VDD",  ["P1", "P5", "P2", "P6", "MKP", "MUP", "MGP", "MUP", "MRUP",
                      "MRK", "MRUN", "MUN", "MGN", "MUN", "MKN", "P8", "P4", "P7",
                      "P3"]),
    ("pmos", "VDD",  ["MT"] * 4),
    ("pmos", "TAIL", ["DUM", "MSP", "MSN", "MSP", "MSN", "MCP",
                      "MCN", "MSN", "MSP", "MSN", "MSP", "DUM"]),
    ("pmos", "TAIL", ["DUM", "MSN", "MSP", "MSN", "MSP", "MCN",
                      "MCP", "MSP", "MSN", "MSP", "MSN", "DUM"]),
    ("cap",  None,   ["CSP", "CRP", "CRN", "CSN"]),
    ("cap",  None,   ["CC1", "CC2"]),
    ("cap",  None,   ["CC2", "CC1"]),
    ("cap",  None,   ["CC1", "CC2"]),
    ("cap",  None,   ["CC2", "CC1"]),
]

# Spines join the channels of a net, nearest first. The P half of the
# mirrored rows is wired to the left, so its high-impedance nets stay short.
SPINES = "AP AN BP BN GP GN TAIL VBC LP LN RP RN CMFB OUTP OUTN INP INN".split()
LEFT_SPINES = "AP BP GP LP RP OUTP INP VBC VDD PH1 PH1B VCM".split()

# ----------------------------------------------------------------------------
# Layers and pitches (um)
# ----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_PIN = (30, 2)

UNIT_GAP     = 0.6     # between unit extents in a row
TRACK_WIDTH  = 0.3
TRACK_PITCH  = 1.0
STUB_WIDTH   = 0.3
SPINE_PITCH  = 0.8
ROW_GAP      = 1.2     # from the last track to the next row
TAP_LENGTH   = 1.0
CAP_GAP      = 4.0
RING_MARGIN  = 2.0
KIT_PYTHON   = os.environ.get("PYTHON_EXE", "")


# ----------------------------------------------------------------------------
# Kit PCells, one at a time in KLayout's Python
# ----------------------------------------------------------------------------
PCELL_SCRIPT = r"""
import json, os, sys
root = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [root, root + '/pycell4klayout-api/source/python']
import klayout.db as db
sys.modules['pya'] = db
import sg13g2_pycell_lib
specs, path = json.loads(sys.argv[1]), sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
for name, pcell, params in specs:
    variant = layout.create_cell(pcell, 'SG13_dev', params)
    if variant is None:
        sys.exit('no PCell ' + pcell)
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    for index in layout.layer_indexes():
        texts = [shape for shape in static.shapes(index).each() if shape.is_text()]
        for shape in texts:
            static.shapes(index).erase(shape)
    if static.bbox().empty():
        sys.exit('empty PCell ' + name)
layout.cleanup()
keep = [cell for cell in layout.each_cell() if cell.name in {s[0] for s in specs}]
options = db.SaveLayoutOptions()
options.select_all_layers()
options.clear_cells()
for cell in keep:
    options.add_cell(cell.cell_index())
layout.write(path, options)
"""


def kit_cells(specs):
    if not KIT_PYTHON:
        sys.exit("ota1.py: PYTHON_EXE must name KLayout's Python")
    # The kit's PCell library writes its preprocessed modules under a fixed
    # name in the temporary folder and deletes them after import, so two
    # layouts drawn at once race on that file. Each run gets its own TMPDIR.
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "kit.gds")
        environment = dict(os.environ, TMPDIR=folder)
        subprocess.run([KIT_PYTHON, "-c", PCELL_SCRIPT, json.dumps(specs), path],
                       check=True, env=environment)
        library = gdstk.read_gds(path, unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name, _, _ in specs if name not in cells]
    if missing:
        sys.exit("ota1.py: PCells not written: " + " ".join(missing))
    return cells


def shapes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, bottom, top):
    """Vias of 0.19 um from metal `bottom` to metal `top` (1 to 5), 0.4 um pads."""
    metals = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [None, VIA1, VIA2, VIA3, VIA4]
    for level in range(bottom, top):
        square(cell, vias[level], x, y, 0.095)
    for level in range(bottom, top + 1):
        square(cell, metals[level], x, y, 0.2)


# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# A MOS unit has its S strips brought down to an M2 bar under the gate strap,
# its D strips up to an M2 bar above the device, and the poly fingers joined by
# a strap under the device with one contact at its left end. Each terminal then
# leaves on its own M3 stub, listed as (terminal, x, y).
def mos_unit(name, kit):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit))
    strips = shapes(kit, METAL1)
    fingers = shapes(kit, GATPOLY)
    active = max(shapes(kit, ACTIV), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
    width = active[3] - active[1]
    centres = [0.5 * (s[0] + s[2]) for s in strips]
    centres = sorted(set(round(c, 3) for c in centres))

    strap_y0, strap_y1 = -0.62, -0.32
    gate_x = active[0] - 0.45
    for finger in fingers:
        box(cell, GATPOLY, finger[0], strap_y0, finger[2], finger[1] + 0.01)
    box(cell, GATPOLY, gate_x - 0.15, strap_y0, fingers[-1][2], strap_y1)
    square(cell, CONT, gate_x, -0.47, 0.08)
    box(cell, METAL1, gate_x - 0.15, strap_y0, gate_x + 0.15, strap_y1)
    via_stack(cell, gate_x, -0.47, 1, 3)

    source_y, drain_y = -1.1, width + 0.6
    for index, x in enumerate(centres):
        if index % 2 == 0:
            box(cell, METAL1, x - 0.08, source_y - 0.145, x + 0.08, 0.0)
            square(cell, METAL1, x, source_y, 0.145)
            square(cell, VIA1, x, source_y, 0.095)
        else:
            box(cell, METAL1, x - 0.08, width, x + 0.08, drain_y + 0.145)
            square(cell, METAL1, x, drain_y, 0.145)
            square(cell, VIA1, x, drain_y, 0.095)
    sources, drains = centres[0::2], centres[1::2]
    # single-strip bars are lengthened to the M2 minimum area
    box(cell, METAL2, sources[0] - 0.15, source_y - 0.15, max(sources[-1] + 0.15, sources[0] + 0.4), source_y + 0.15)
    box(cell, METAL2, drains[0] - 0.15, drain_y - 0.15, max(drains[-1] + 0.15, drains[0] + 0.4), drain_y + 0.15)
    square(cell, VIA2, sources[0], source_y, 0.095)
    square(cell, VIA2, drains[0], drain_y, 0.095)
    box(cell, METAL3, sources[0] - 0.15, source_y - 0.15, sources[0] + 0.15, source_y + 0.15)
    box(cell, METAL3, drains[0] - 0.15, drain_y - 0.15, drains[0] + 0.15, drain_y + 0.15)

    pins = [("g", gate_x, -0.47), ("s", sources[0], source_y), ("d", drains[0], drain_y)]
    extent = (gate_x - 0.2, source_y - 0.2, active[2] + 0.1, drain_y + 0.2)
    return cell, pins, extent, width


# The top plate leaves on a TopMetal1 tab below the bottom plate and comes
# down to M3 beside the bottom plate's own M5 tab.
def cap_unit(name, kit, w):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit))
    bottom_x, bottom_y = 0.6, -1.6
    box(cell, METAL5, bottom_x - 0.5, bottom_y - 0.3, bottom_x + 0.5, 0.0)
    via_stack(cell, bottom_x, bottom_y, 3, 5)
    top_x, top_y = min(w - 1.2, bottom_x + 2.6), -3.8
    box(cell, TOPMETAL1, top_x - 0.82, top_y - 0.82, top_x + 0.82, 1.0)
    square(cell, TOPVIA1, top_x, top_y, 0.21)
    square(cell, METAL5, top_x, top_y, 0.5)
    via_stack(cell, top_x, top_y, 3, 5)
    pins = [("top", top_x, top_y), ("bottom", bottom_x, bottom_y)]
    extent = (-0.6, top_y - 0.82, w + 0.6, w + 0.6)
    return cell, pins, extent, w


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def build(devices, capacitors, rows, ports, top_name, path):
    # kit cells, one for each unit size
    specs, units = [], {}
    for name, (model, w, l, ng, count, *_nets) in devices.items():
        key = f"{model}_w{w / count:g}_l{l:g}_ng{ng // count}".replace(".", "p")
        units[name] = key
        if key not in [s[0] for s in specs]:
            specs.append((key, model, {"w": w / count * 1e-6, "l": l * 1e-6, "ng": ng // count}))
    for name, (w, l, count, *_nets) in capacitors.items():
        side = round(count ** 0.5)
        if side * side != count:
            sys.exit(f"ota1.py: {name} needs a square number of units")
        w, l = round(w / side, 3), round(l / side, 3)
        key = f"cmim_w{w:g}_l{l:g}".replace(".", "p")
        units[name] = key
        if key not in [s[0] for s in specs]:
            specs.append((key, "cmim", {"w": w * 1e-6, "l": l * 1e-6}))

    # unit cells
    kit = kit_cells(specs)
    drawn = {}
    for name, key in units.items():
        if key in drawn:
            continue
        if name in capacitors:
            drawn[key] = cap_unit("u_" + key, kit[key], kit[key].bounding_box()[1][0] - 0.6)
        else:
            drawn[key] = mos_unit("u_" + key, kit[key])

    # rows: unit positions, stubs and channels
    placed, channels, wells, taps = [], [], [], []
    right, y = 0.0, 0.0
    for kind, well, entries in rows:
        cells = [drawn[units[entry]] for entry in entries]
        row_width = sum(c[2][2] - c[2][0] for c in cells) + UNIT_GAP * (len(cells) - 1)
        x = -0.5 * row_width
        low = min(c[2][1] for c in cells)
        tap_y = y
        if kind != "cap":
            y = y + TAP_LENGTH + 0.6
        base = y - low
        row_stubs = []
        for entry, (cell, pins, extent, _) in zip(entries, cells):
            origin = (x - extent[0], base)
            placed.append((cell, origin))
            if entry in capacitors:
                nets = {"top": capacitors[entry][3], "bottom": capacitors[entry][4]}
            else:
                model, *_sizes, d, g, s, b = devices[entry]
                if kind != model or b != well:
                    sys.exit(f"ota1.py: {entry} does not belong in a {kind} row on {well}")
                nets = {"d": d, "g": g, "s": s}
            for terminal, px, py in pins:
                row_stubs.append((nets[terminal], origin[0] + px, origin[1] + py))
            x += extent[2] - extent[0] + UNIT_GAP
        row_left, row_right = -0.5 * row_width, 0.5 * row_width
        right = max(right, row_right + 2.6)
        top = base + max(c[2][3] for c in cells)
        if kind != "cap":
            tap_x = row_right + 0.8
            taps.append((kind, well, row_left - 0.6, tap_y, row_right + 1.4, tap_y + TAP_LENGTH))
            row_stubs.append((well, tap_x, tap_y + 0.5))
            if kind == "pmos":
                wells.append((well, row_left - 1.0, tap_y - 0.5, row_right + 2.0, top - 0.2))
        nets = []
        for net, _, _ in row_stubs:
            if net not in nets:
                nets.append(net)
        track_y = {net: top + 0.6 + TRACK_PITCH * i for i, net in enumerate(nets)}
        channels.append((track_y, row_left, row_stubs))
        y = top + 0.6 + TRACK_PITCH * len(nets) + ROW_GAP

    # spines for ports and nets that join channels, nearest first
    uses = {}
    for track_y, _, _ in channels:
        for net in track_y:
            uses[net] = uses.get(net, 0) + 1
    joined = [net for net in uses if uses[net] > 1 or net in ports]
    order = [net for net in SPINES if net in joined] + sorted(net for net in joined if net not in SPINES)
    left_nets = [net for net in order if net in LEFT_SPINES]
    right_nets = [net for net in order if net not in LEFT_SPINES]
    spine_x = {net: right + SPINE_PITCH * i for i, net in enumerate(right_nets)}
    spine_x.update({net: -right - SPINE_PITCH * i for i, net in enumerate(left_nets)})
    missing = [net for net in ports if net not in uses]
    if missing:
        sys.exit("ota1.py: ports with no device: " + " ".join(missing))

    top_cell = gdstk.Cell(top_name)
    for cell, origin in placed:
        top_cell.add(gdstk.Reference(cell, origin))

    # stubs up to their tracks, tracks out to their spines
    for track_y, row_left, row_stubs in channels:
        for net, sx, sy in row_stubs:
            ty = track_y[net]
            box(top_cell, METAL3, sx - STUB_WIDTH / 2, sy - 0.15, sx + STUB_WIDTH / 2, ty + 0.15)
            square(top_cell, VIA2, sx, ty, 0.095)
        for net, ty in track_y.items():
            xs = [sx for n, sx, _ in row_stubs if n == net]
            if net in spine_x:
                xs.append(spine_x[net])
                square(top_cell, VIA2, spine_x[net], ty, 0.095)
            box(top_cell, METAL2, min(xs) - 0.15, ty - TRACK_WIDTH / 2, max(xs) + 0.15, ty + TRACK_WIDTH / 2)

    # substrate and well taps, sized to their rows
    tap_specs = []
    for kind, well, x0, y0, x1, y1 in taps:
        model = "ptap1" if kind == "nmos" else "ntap1"
        tap_specs.append((f"{model}_{len(tap_specs)}", model, {"w": (x1 - x0) * 1e-6, "l": (y1 - y0) * 1e-6}))

    # guard ring around everything drawn so far. The side strips stop short of
    # the corners, because abutting strips can bring contacts too close.
    (bx0, by0), (bx1, by1) = top_cell.bounding_box()
    bx0, bx1 = min(bx0, min(spine_x.values()) - 0.15), max(bx1, max(spine_x.values()) + 0.15)
    rx0, ry0 = bx0 - RING_MARGIN - TAP_LENGTH, by0 - RING_MARGIN - TAP_LENGTH
    rx1, ry1 = bx1 + RING_MARGIN + TAP_LENGTH, by1 + RING_MARGIN + TAP_LENGTH
    ring = [(rx0, ry0, rx1, ry0 + TAP_LENGTH), (rx0, ry1 - TAP_LENGTH, rx1, ry1),
            (rx0, ry0 + TAP_LENGTH + 0.5, rx0 + TAP_LENGTH, ry1 - TAP_LENGTH - 0.5),
            (rx1 - TAP_LENGTH, ry0 + TAP_LENGTH + 0.5, rx1, ry1 - TAP_LENGTH - 0.5)]
    for x0, y0, x1, y1 in ring:
        tap_specs.append((f"ptap1_{len(tap_specs)}", "ptap1", {"w": (x1 - x0) * 1e-6, "l": (y1 - y0) * 1e-6}))
    tap_cells = kit_cells(tap_specs)
    origins = [(t[2], t[3]) for t in taps] + [(r[0], r[1]) for r in ring]
    for (cellname, _, _), origin in zip(tap_specs, origins):
        top_cell.add(gdstk.Reference(tap_cells[cellname], origin))
    for kind, well, x0, y0, x1, y1 in taps:
        square(top_cell, METAL1, x1 - 0.6, y0 + 0.5, 0.2)
        via_stack(top_cell, x1 - 0.6, y0 + 0.5, 1, 3)
    # one M1 ring over the strips' own M1 closes the corners without a notch
    inner, outer = TAP_LENGTH - 0.03, 0.03
    box(top_cell, METAL1, rx0 + outer, ry0 + outer, rx1 - outer, ry0 + inner)
    box(top_cell, METAL1, rx0 + outer, ry1 - inner, rx1 - outer, ry1 - outer)
    box(top_cell, METAL1, rx0 + outer, ry0 + outer, rx0 + inner, ry1 - outer)
    box(top_cell, METAL1, rx1 - inner, ry0 + outer, rx1 - outer, ry1 - outer)
    for well, x0, y0, x1, y1 in wells:
        box(top_cell, NWELL, x0, y0, x1, y1)

    # spines, the substrate spine down to the ring, and port labels
    for net, sx in spine_x.items():
        ys = [t[net] for t, _, _ in channels if net in t]
        low = ry0 + TAP_LENGTH / 2 if net == "VSS" else min(ys)
        box(top_cell, METAL3, sx - 0.15, low - 0.15, sx + 0.15, max(ys) + 2.0)
        if net == "VSS":
            via_stack(top_cell, sx, low, 1, 3)
        if net in ports:
            box(top_cell, METAL3_PIN, sx - 0.15, max(ys) + 1.4, sx + 0.15, max(ys) + 2.0)
            top_cell.add(gdstk.Label(net, (sx, max(ys) + 1.7), layer=METAL3_PIN[0],
                                     texttype=METAL3_PIN[1]))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top_cell, *top_cell.dependencies(True))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    return top_cell


if __name__ == "__main__":
    build(DEVICES, CAPACITORS, ROWS, PORTS, "ota1", sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota1.gds")
