# ============================================================================
# settling.py  settling and start-up times from a transient
# ============================================================================
"""Time measurements on sampled waveforms.

settle_time returns the instant, counted from a start edge, after which a
waveform stays within a band about its final value up to a stop edge. The
final value is the waveform at the stop edge. held_step does the same for a
step held well past its settling, against the mean of the window's tail,
and fails when the tail itself is not yet inside the band.
"""

import bisect
import dataclasses
import math

from fenland.bitstream import interpolate  # noqa: F401  (re-exported)


class SettleError(ValueError):
    """A window outside the waveform, or a waveform that never settles."""


@dataclasses.dataclass
class Step:
    initial: float                # value at the start edge
    final: float                  # mean over the tail
    settle: float                 # s from the start edge to the last entry into the band
    slope: float                  # V/s, fitted over the tail

    @property
    def size(self):
        return self.final - self.initial


def check_waveform(time, values):
    """Fails unless time rises and both hold as many finite samples."""
    if len(time) != len(values):
        raise SettleError(f"{len(time)} instants against {len(values)} values")
    if len(time) < 2:
        raise SettleError("fewer than two samples")
    if not all(math.isfinite(value) for value in [*time, *values]):
        raise SettleError("a sample is not finite")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SettleError("time does not increase")


def window(time, values, start, stop):
    """(t, v) over [start, stop], the two ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise SettleError("the window lies outside the waveform")
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, interpolate(time, values, start))]
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((stop, interpolate(time, values, stop)))
    return points


def weights(points):
    """Trapezoid weight of every point, so uneven time steps count by the time they cover."""
    times = [t for t, _ in points]
    spans = [later - earlier for earlier, later in zip(times, times[1:])]
    return [((spans[index - 1] if index else 0.0) + (spans[index] if index < len(spans) else 0.0)) / 2
            for index in range(len(points))]


def mean(time, values, start, stop):
    """Time average over [start, stop]."""
    points = window(time, values, start, stop)
    return sum(w * v for w, (_, v) in zip(weights(points), points)) / (stop - start)


def slope(time, values, start, stop):
    """Least-squares slope over [start, stop], in units of values per second."""
    points = window(time, values, start, stop)
    spread = weights(points)
    total = sum(spread)
    t_mean = sum(w * t for w, (t, _) in zip(spread, points)) / total
    v_mean = sum(w * v for w, (_, v) in zip(spread, points)) / total
    covariance = sum(w * (t - t_mean) * (v - v_mean) for w, (t, v) in zip(spread, points))
    variance = sum(w * (t - t_mean) ** 2 for w, (t, _) in zip(spread, points))
    return covariance / variance


def last_outside(time, values, centre, band, start, stop):
    """Last instant in [start, stop] where |values - centre| exceeds band.

    Returns start when the waveform is inside the band over the whole
    window. The crossing is interpolated between samples.
    """
    points = window(time, values, start, stop)
    errors = [(t, abs(v - centre) - band) for t, v in points]
    if errors[-1][1] > 0:
        raise SettleError("the waveform is outside the band at the end of the window")
    for index in range(len(errors) - 1, 0, -1):
        t_in, e_in = errors[index]
        t_out, e_out = errors[index - 1]
        if e_out > 0:
            return t_out + (t_in - t_out) * e_out / (e_out - e_in)
    return start


def settle_time(time, values, band, start, stop):
    """Settling time from start to within band of the value at stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise SettleError("the window lies outside the waveform")
    final = interpolate(time, values, stop)
    return last_outside(time, values, final, band, start, stop) - start


def held_step(time, values, band, start, stop, tail):
    """Step from start, settled against the mean of its last tail seconds.

    The step must stay inside the band over the whole tail, otherwise the
    mean is no settled value and SettleError is raised.
    """
    check_waveform(time, values)
    if not 0 < tail < stop - start:
        raise SettleError(f"a tail of {tail:g} s does not fit the window")
    final = mean(time, values, stop - tail, stop)
    settled = last_outside(time, values, final, band, start, stop)
    if settled > stop - tail:
        raise SettleError(f"the waveform leaves the band {(stop - settled) * 1e9:.1f} ns before "
                          "the end of the window, so it has not settled")
    return Step(initial=interpolate(time, values, start), final=final, settle=settled - start,
                slope=slope(time, values, stop - tail, stop))


def edges(time, values, threshold, rising=True):
    """Instants where the waveform crosses the threshold in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        crossed = before < threshold <= after if rising else before > threshold >= after
        if crossed:
            fraction = (threshold - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found
