#!/usr/bin/env python3
# ============================================================================
# startup.py  power-up time of the modulator
# ============================================================================
"""Command bench: power-up of the whole modulator from every node at zero.

Fills benches/startup_deck.sp and runs it at the corner that signoff gives,
with the restart library in place of the kit's psp103.osdi (fenland/spice.py).
Prints cm_settle_us, the instant from which both integrator output common
modes hold within 30 mV of VCM (read once per cycle on the rising edge of
CLK), settle_us, the first toggle of BS after that, and the restart library's
restore counts. A run whose common modes end outside the band, or whose BS
stops toggling, gives the run's length (21 us) as its figure.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenland import settling, spice                # noqa: E402
from fenland.waveform import read_wrdata           # noqa: E402

VCM = 0.54
BAND = 0.03
TOGGLES = 4


def main():
    settings = spice.signoff_settings("startup", "HEADER", "NETLIST", "DIR", "VDD")
    folder = pathlib.Path(settings["dir"])
    vdd = float(settings["vdd"])

    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "startup.txt"
    if data.exists():
        data.unlink()
    try:
        counts = spice.simulate(folder, "startup_deck.sp", settings["header"],
                                netlist=settings["netlist"], data=data)
    except spice.SimulationError as error:
        sys.exit(f"startup: {error}")
    print(f"restored_rejected = {counts['rejected']}")
    print(f"restored_iteration = {counts['iteration']}")

    names = ["x1p", "x1n", "x2p", "x2n", "bs", "clk"]
    time, columns = read_wrdata(data, names)

    # Both output common modes inside 30 mV of VCM from some cycle to the end,
    # read once per cycle on the rising edge of CLK, after both phases settled
    edges = settling.edges(time, columns["clk"], vdd / 2)
    if len(edges) < 2:
        sys.exit("startup: the clock never ran")
    held = []
    settled = True
    for first, second in (("x1p", "x1n"), ("x2p", "x2n")):
        common = [(p + n) / 2 for p, n in zip(columns[first], columns[second])]
        samples = [settling.interpolate(time, common, edge) for edge in edges]
        print(f"{first[:2]}_cm_end_mv = {(samples[-1] - VCM) * 1e3:.1f}")
        if abs(samples[-1] - VCM) > BAND:
            settled = False
            continue
        outside = [index for index, value in enumerate(samples) if abs(value - VCM) > BAND]
        held.append(edges[outside[-1] + 1] if outside else edges[0])

    # A run that never settles reads as the run's length, a failing figure
    # rather than none.
    if not settled:
        print(f"startup: a common mode ends outside {BAND * 1e3:.0f} mV of VCM, "
              f"so the run's length stands as the figure", file=sys.stderr)
        print(f"cm_settle_us = {time[-1] * 1e6:.3f}")
        print(f"settle_us = {time[-1] * 1e6:.3f}")
        return
    common_mode = max(held)

    # then the bit stream toggles
    toggles = sorted(settling.edges(time, columns["bs"], vdd / 2) +
                     settling.edges(time, columns["bs"], vdd / 2, rising=False))
    after = [t for t in toggles if t > common_mode]
    print(f"cm_settle_us = {common_mode * 1e6:.3f}")
    if len(after) < TOGGLES:
        print(f"startup: BS toggles {len(after)} times after the common modes settle, "
              f"so the run's length stands as the figure", file=sys.stderr)
        print(f"settle_us = {time[-1] * 1e6:.3f}")
        return
    print(f"settle_us = {after[0] * 1e6:.3f}")

if __name__ == "__main__":
    main()
