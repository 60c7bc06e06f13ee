# ============================================================================
# waveform.py  reader for ngspice wrdata files
# ============================================================================
"""Reads the column files that ngspice's wrdata command writes."""

import math


class WaveformError(ValueError):
    """A waveform file that is missing, empty or not in wrdata form."""


def read_wrdata(path, names, either_way=False):
    """Return (time, {name: values}) from a wrdata file of the given vectors.

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2 n columns per line. Every line must parse, and every scale column
    must equal the first one. The scale must rise, or with either_way (a DC
    sweep run outwards from its operating point) move one way.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    width = 2 * len(names)
    time = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        scale = values[0]
        if any(values[2 * index] != scale for index in range(len(names))):
            raise WaveformError(f"{path}:{number}: the scale columns differ")
        time.append(scale)
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])

    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    steps = [later - earlier for earlier, later in zip(time, time[1:])]
    if not all(step > 0 for step in steps) and not (
            either_way and all(step < 0 for step in steps)):
        raise WaveformError(f"{path}: the scale does not move one way" if either_way
                            else f"{path}: time does not increase")
    return time, columns
