# ============================================================================
# sndr.py  SNDR of a coherent tone record
# ============================================================================
"""SNDR of a 65,536-point bit stream with a 51-period tone.

The record is weighted by a periodic Hann window, so a coherent tone falls
in exactly three bins. The signal is the power of bins 48 to 54, and the
noise and distortion are the rest of bins 3 to 262 (24 kHz at OSR 125).
"""

import math
import pathlib

import numpy as np

POINTS      = 65536
SIGNAL      = (48, 54)
FIRST_BIN   = 3
LAST_BIN    = 262


class RecordError(ValueError):
    """A record that is missing, garbled, or not a tone in its bin."""


def _values(bits):
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"the record is not numeric: {error}") from error
    if values.ndim != 1 or values.size != POINTS:
        raise RecordError(f"the record has shape {values.shape}, {POINTS} points needed")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record has a value that is not finite")
    return values


def window(points=POINTS):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def spectrum(bits):
    """Power of every bin from 0 to N/2 of the windowed record."""
    values = _values(bits)
    return np.abs(np.fft.rfft(window() * values)) ** 2


def sndr_db(bits):
    """SNDR of the record in dB."""
    power = spectrum(bits)
    band = power[FIRST_BIN:LAST_BIN + 1]
    peak = FIRST_BIN + int(np.argmax(band))
    low, high = SIGNAL
    if not low <= peak <= high:
        raise RecordError(f"the largest in-band bin is {peak}, not in {low} to {high}")

    signal = float(power[low:high + 1].sum())
    noise = float(band.sum()) - signal
    if not noise > 0:
        raise RecordError("no noise in band: the record cannot be judged")
    return 10 * math.log10(signal / noise)


def read_record(path):
    """One value per line; every line must parse to a finite number."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines:
        raise RecordError(f"{path} is empty")

    values = []
    for number, line in enumerate(lines, start=1):
        try:
            value = float(line)
        except ValueError as error:
            raise RecordError(f"{path}:{number}: cannot parse {line!r}") from error
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {line.strip()} is not finite")
        values.append(value)
    return np.array(values)


def worst(figures):
    """(name, figure) of the lowest SNDR in a mapping of name to figure."""
    if not figures:
        raise RecordError("no figures")
    for name, figure in figures.items():
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) \
                or not math.isfinite(figure):
            raise RecordError(f"{name}: {figure!r} is not a finite figure")
    name = min(figures, key=figures.get)
    return name, figures[name]
