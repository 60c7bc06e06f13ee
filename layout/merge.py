#!/usr/bin/env python3
# ============================================================================
# merge.py  parallel fingers of an extracted netlist merged
# ============================================================================
"""Merges the parallel MOS fingers of Magic's extracted netlist.

Magic writes every finger of a drawn device as its own MOS instance, so the
drawn ota1 of 48 schematic devices extracts to 237. Fingers with the same
model, gate, bulk, drain-source pair, length and finger width become one
instance with the summed width, finger count and junctions, each junction
kept on the node it sits on. Dummies with every terminal on one node carry
no current and no junction voltage, and are dropped. Every other line
(wiring capacitors, cap_cmim, the subcircuit lines) is copied unchanged, so
the wiring capacitance stays whole.

    python3 layout/merge.py build/extracted/ota1.spice build/merged/ota1.spice
"""

import collections
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(ValueError):
    """A line of the extracted netlist that cannot be read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Terminals, model and parameters of one MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS or not fields[0][0] in "Xx":
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unexpected field '{field}' in: {line.strip()}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": fields[5], "parameters": parameters}


def fingers(device):
    return int(value(device["parameters"].get("ng", "1")))


def merge(lines):
    """The merged netlist, as a list of lines, and the device counts."""
    groups = collections.OrderedDict()
    output = []
    before = dropped = 0
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line.rstrip("\n"))
            continue
        before += 1
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            dropped += 1
            continue
        count = fingers(device)
        width = value(device["parameters"]["w"]) / count
        key = (device["model"], device["gate"], device["bulk"],
               tuple(sorted((device["drain"], device["source"]))),
               device["parameters"]["l"], round(width * 1e9))
        if key not in groups:
            groups[key] = {"first": device, "width": 0.0, "fingers": 0,
                           "area": collections.Counter(), "perimeter": collections.Counter(),
                           "extra": {}}
            output.append(key)
        group = groups[key]
        group["width"] += value(device["parameters"]["w"])
        group["fingers"] += count
        for node, area, perimeter in ((device["drain"], "ad", "pd"),
                                      (device["source"], "as", "ps")):
            group["area"][node] += value(device["parameters"].get(area, "0"))
            group["perimeter"][node] += value(device["parameters"].get(perimeter, "0"))
        for name, text in device["parameters"].items():
            if name not in ("w", "l", "ng", "ad", "as", "pd", "ps"):
                if group["extra"].setdefault(name, text) != text:
                    raise NetlistError(f"fingers of {key} differ in {name}")

    merged = []
    number = 0
    for entry in output:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        first = group["first"]
        drain, source = first["drain"], first["source"]
        extra = " ".join(f"{name}={text}" for name, text in group["extra"].items())
        number += 1
        merged.append(
            f"XM{number} {drain} {first['gate']} {source} {first['bulk']} {first['model']}"
            f" w={group['width']:.6g} l={first['parameters']['l']} ng={group['fingers']}"
            f" ad={group['area'][drain]:.6g} pd={group['perimeter'][drain]:.6g}"
            f" as={group['area'][source]:.6g} ps={group['perimeter'][source]:.6g}"
            + (f" {extra}" if extra else ""))
    return merged, before, dropped, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    source, target = (pathlib.Path(name) for name in sys.argv[1:])
    if not source.is_file():
        sys.exit(f"merge: there is no file {source}")
    try:
        merged, before, dropped, after = merge(source.read_text().splitlines())
    except NetlistError as error:
        sys.exit(f"merge: {source}: {error}")
    if before == 0:
        sys.exit(f"merge: {source} holds no MOS instance")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* merged from {source} by layout/merge.py: {before} MOS fingers, " \
             f"{dropped} shorted dummies dropped, {after} devices"
    target.write_text(header + "\n" + "\n".join(merged) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
