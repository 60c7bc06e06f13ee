#!/usr/bin/env python3
# ============================================================================
# settling_post.py  settling time of the first integrator step
# ============================================================================
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fenland import settling                       # noqa: E402
from fenland.waveform import WaveformError, read_wrdata  # noqa: E402

PERIOD     = 1 / 6e6
DELAY      = 10e-9
STEP_CYCLE = 24
HOLD       = 400e-9               # added to the integrating phase of the step cycle
TAIL       = 40e-9                # end of the held phase averaged for the settled value
STEP       = 0.3                  # V, differential, with the sign of edge
BAND       = 1e-3 * STEP
COLUMNS    = ["x1p", "x1n", "ph2e", "d"]


def held_phase(time, ph2e, vdd):
    """Start and end of the integrating phase of the step cycle."""
    cycle_start = DELAY + STEP_CYCLE * PERIOD
    rises = [t for t in settling.edges(time, ph2e, vdd / 2) if t > cycle_start]
    falls = [t for t in settling.edges(time, ph2e, vdd / 2, rising=False) if rises and t > rises[0]]
    if not rises or not falls:
        raise settling.SettleError("no integrating phase in the step cycle")
    start, stop = rises[0], falls[0]

    # An unheld phase ends before the step settles, so it gives no settled value.
    if stop - start < HOLD:
        raise settling.SettleError(f"the integrating phase lasts {(stop - start) * 1e9:.1f} ns, "
                                   f"not held for {HOLD * 1e9:.0f} ns more")
    return start, stop


def check_decision(time, decision, vdd, start, stop):
    changes = settling.edges(time, decision, vdd / 2) + settling.edges(time, decision, vdd / 2, rising=False)
    if any(start <= t <= stop for t in changes):
        raise settling.SettleError("D changes during the held integrating phase")


def check_step(size, edge):
    # A missing or reversed step would read as settled at once.
    wanted = math.copysign(STEP, edge)
    if abs(size - wanted) > 0.1 * STEP:
        raise settling.SettleError(f"a step of {size:.4f} V where {wanted:.1f} V is wanted")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge = float(os.environ["SIGNOFF_EDGE"])
    try:
        time, columns = read_wrdata(folder / "settling.txt", COLUMNS)
        x1 = [p - n for p, n in zip(columns["x1p"], columns["x1n"])]
        start, stop = held_phase(time, columns["ph2e"], vdd)
        check_decision(time, columns["d"], vdd, start, stop)
        step = settling.held_step(time, x1, BAND, start, stop, TAIL)
        check_step(step.size, edge)
    except (WaveformError, settling.SettleError) as error:
        sys.exit(f"settling_post: {error}")

    print(f"step_v = {step.size:.5f}")
    print(f"end_slope_mv_per_ns = {step.slope * 1e-6:.3e}")
    print(f"settle_ns = {step.settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
