#!/usr/bin/env python3
# ============================================================================
# noise_post.py  in-band input noise of the first integrator
# ============================================================================
"""Reads the .noise density of ota1 and the measured Cs1, prints the total.

This is a .noise estimate: ngspice has no periodic noise analysis, so the
OTA density comes from a small-signal run in the integrating phase and the
switch noise is taken as kT/C of Cs1 at the corner's temperature.
"""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fenland import noise                          # noqa: E402
from fenland.waveform import read_wrdata           # noqa: E402

TOP = 5
FLOOR = 1e-30                     # V/sqrt(Hz), stands in for an exact zero
SUM_TOLERANCE = 1e-3


class ContributionError(ValueError):
    """A per-device noise file that is missing, malformed or incomplete."""


# ----------------------------------------------------------------------------
# Per-device contributions
# ----------------------------------------------------------------------------
def read_raw_ascii(path):
    """Return (names, columns) of an ASCII raw file of real vectors."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ContributionError(f"cannot read {path}: {error}") from error
    if "Values:\n" not in text:
        raise ContributionError(f"{path}: no Values section")
    head, body = text.split("Values:\n", 1)
    found = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.MULTILINE)
    if not found or int(found.group(1)) != len(names) or not names:
        raise ContributionError(f"{path}: the variable list does not match its count")

    fields = body.split()
    width = len(names) + 1
    if len(fields) % width:
        raise ContributionError(f"{path}: {len(fields)} values do not fill {len(names)} vectors")
    columns = [[] for _ in names]
    for start in range(0, len(fields), width):
        for index in range(len(names)):
            columns[index].append(float(fields[start + 1 + index]))
    return names, columns


def device_totals(names):
    """The onoise vectors that are a device's total, not one of its sources.

    ngspice names a source of a device by appending _SOURCE to the device's
    own vector, so a total is a vector that extends no other onoise vector.
    """
    output = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}

    def extends(name):
        cut = name.rfind("_")
        while cut > len("onoise_"):
            if name[:cut] in output:
                return True
            cut = name.rfind("_", 0, cut)
        return False

    return sorted(name for name in output if not extends(name))


def device_label(vector):
    """A flattened ngspice name as the instance path (onoise_n.xota.xm1.m -> xota.xm1.m)."""
    name = vector[len("onoise_"):]
    return re.sub(r"^[a-z]\.", "", name)


def contributions(names, columns, band=noise.BAND):
    """[(label, in-band input rms)] of every device, largest first."""
    index = {name: number for number, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise ContributionError(f"the noise file has no {needed}")
    frequency = columns[index["frequency"]]
    inoise = columns[index["inoise_spectrum"]]
    onoise = columns[index["onoise_spectrum"]]
    if any(value <= 0 for value in onoise):
        raise ContributionError("the output noise density is not positive")
    referral = [i / o for i, o in zip(inoise, onoise)]

    totals = device_totals(names)
    if not totals:
        raise ContributionError("the noise file holds no per-device vectors")

    # The devices must account for the whole output density.
    for point, total in enumerate(onoise):
        summed = math.fsum(columns[index[name]][point] ** 2 for name in totals)
        if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
            raise ContributionError(f"the devices give {summed:.4g} V^2/Hz of {total ** 2:.4g} "
                                    f"at {frequency[point]:g} Hz")

    ranked = []
    for name in totals:
        density = [max(value * scale, FLOOR) for value, scale in zip(columns[index[name]], referral)]
        ranked.append((device_label(name), noise.inband_rms(frequency, density, band)))
    ranked.sort(key=lambda item: -item[1])
    return ranked


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"])

    frequency, columns = read_wrdata(folder / "noise_density.txt", ["density"])
    log = (folder / "run.log").read_text()
    found = re.findall(r"^cs1_farad\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"noise_post: {len(found)} values of cs1_farad in run.log, expected one")
    capacitance = float(found[0])

    ota = noise.inband_rms(frequency, columns["density"])
    ktc = noise.ktc_rms(capacitance, temperature)
    try:
        ranked = contributions(*read_raw_ascii(folder / "noise_devices.raw"))
    except (ContributionError, noise.NoiseError) as error:
        sys.exit(f"noise_post: {error}")

    print("note: noise.input_uvrms is a .noise estimate of ota1 plus kT/C of Cs1")
    print(f"ota_uvrms = {ota * 1e6:.3f}")
    print(f"ktc_uvrms = {ktc * 1e6:.3f}")
    print(f"input_uvrms = {noise.total_rms(ota, ktc) * 1e6:.3f}")

    # names on plain lines, shares of the OTA's in-band power as figures
    for rank, (label, rms) in enumerate(ranked[:TOP], start=1):
        share = 100 * (rms / ota) ** 2
        print(f"noise contributor {rank}: {label}, {share:.1f} % of the OTA power, {rms * 1e6:.2f} uVrms")
    for rank, (label, rms) in enumerate(ranked[:TOP], start=1):
        print(f"noise_top{rank} = {100 * (rms / ota) ** 2:.2f}")


if __name__ == "__main__":
    main()
