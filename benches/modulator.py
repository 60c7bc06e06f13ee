#!/usr/bin/env python3
# ============================================================================
# modulator.py  whole-modulator transient on one DC input
# ============================================================================
"""Command bench: the modulator on transistors at one DC input.

Fills benches/modulator_deck.sp, runs 32 cycles of settling and 512 cycles
of record in ngspice at the corner that signoff gives, with the restart
library in place of the kit's psp103.osdi (fenland/spice.py), then prints
error_pct (bit-stream mean against the input, in percent of full scale),
power_mw (mean power drawn from the supply and every bench source, over the
record; the IBIAS source and its 10 MOhm hang on the supply, so their share
counts too) and the restart library's restore counts. The block decks of
fenland/blocks.py then run at the same corner and input, and the model on
that input gives model_mean_fs and model_diff_pct, its difference from the
transistors' bit-stream mean in percent of full scale.

Without signoff, give the corner files by hand:
    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_VDD=1.2 \
    SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt SIGNOFF_VIN_FS=0.25 python3 benches/modulator.py

--cycles N runs N cycles in all and prints only the restore counts and the
time reached; --kit loads the kit's own psp103.osdi instead of the restart
library; --deck names another deck template. All three are for
tests/test_restart.py, never for sign-off.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np                                 # noqa: E402

from fenland import bitstream, blocks, model, spice  # noqa: E402
from fenland.waveform import read_wrdata           # noqa: E402

# ----------------------------------------------------------------------------
# Record and bench sources
# ----------------------------------------------------------------------------
PERIOD      = 1 / 6e6
DELAY       = 10e-9
RAMP        = 0.5e-6
STEP        = 10e-9               # largest time step; edges are refined by the error control
SETTLE      = 32                  # cycles; the startup bench settles in 3.6 us (22 cycles) at worst
CYCLES      = 512
FULL_SCALE  = 0.5                 # V, differential peak
VCM         = 0.54
REFP        = 0.79
REFN        = 0.29


# ----------------------------------------------------------------------------
# Model on the same input
# ----------------------------------------------------------------------------
def model_agreement(settings, vin_fs, transistor_mean):
    """(model mean, difference in % FS) on the DC input of the run.

    The block decks run at the same corner with the run's input, for the
    charge injection. The model runs noiseless and without mismatch, as the
    transistor transient does, for the same settling and record cycles.
    """
    loop = blocks.extract(settings, vin_fs=vin_fs)
    bits = model.run(loop, np.full(SETTLE + CYCLES, vin_fs))
    mean = model.mean_fs(bits, SETTLE, CYCLES)
    return mean, 100.0 * abs(mean - transistor_mean)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycles", type=int, help="cycles in all, for tests")
    parser.add_argument("--kit", action="store_true", help="kit's psp103.osdi, for tests")
    parser.add_argument("--deck", default="modulator_deck.sp", help="deck template, for tests")
    options = parser.parse_args()

    settings = spice.signoff_settings("modulator", "HEADER", "NETLIST", "DIR", "VDD", "VIN_FS")
    folder = pathlib.Path(settings["dir"])
    vdd = float(settings["vdd"])
    vin_fs = float(settings["vin_fs"])
    cycles = options.cycles or SETTLE + CYCLES
    restart = not options.kit

    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "modulator.txt"
    if data.exists():
        data.unlink()
    half = vin_fs * FULL_SCALE / 2
    try:
        counts = spice.simulate(
            folder, options.deck, settings["header"], restart=restart,
            netlist=settings["netlist"], vin_fs=vin_fs, vdd=vdd, vinp=VCM + half,
            vinn=VCM - half, refp=REFP, refn=REFN, vcm=VCM, delay=DELAY, ramp=RAMP,
            step=STEP, width=PERIOD / 2 - 0.2e-9, period=PERIOD,
            stop=DELAY + cycles * PERIOD, data=data)
    except spice.SimulationError as error:
        sys.exit(f"modulator: {error}")
    if counts is not None:
        print(f"restored_rejected = {counts['rejected']}")
        print(f"restored_iteration = {counts['iteration']}")

    time, columns = read_wrdata(data, ["clk", "bs", "power"])
    if options.cycles:
        print(f"stop_us = {time[-1] * 1e6:.4f}")
        return
    bits, start, stop = bitstream.sample_bits(time, columns["clk"], columns["bs"],
                                              vdd, skip=SETTLE, count=CYCLES)
    mean = bitstream.mean_fs(bits)
    power = bitstream.mean_power(time, columns["power"], start, stop)

    print(f"mean_fs = {mean:.6f}")
    print(f"error_pct = {bitstream.error_pct(bits, vin_fs):.4f}")
    print(f"power_mw = {power * 1e3:.5f}")

    settings.update(spice.signoff_settings("modulator", "TEMP", "CORNER"))
    try:
        model_mean, difference = model_agreement(settings, vin_fs, mean)
    except (blocks.BlockError, spice.SimulationError, model.ModelError) as error:
        sys.exit(f"modulator: model: {error}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"model_diff_pct = {difference:.4f}")


if __name__ == "__main__":
    main()
