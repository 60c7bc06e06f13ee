#!/usr/bin/env python3
# ============================================================================
# model.py  SNDR of the loop model at the corner
# ============================================================================
"""Command bench: the Python model with parameters from block benches.

Runs the block decks of fenland/blocks.py at the corner that signoff gives,
applies one fixed cap_cmim mismatch draw at the kit's matching, runs the
model for 64 settling cycles and a 65,536-cycle record of a -6 dBFS tone
(51 periods, 4,669.19 Hz, zero start phase) with noise seed 1, and prints
sndr_db, and sndr_noiseless_db for the same loop without noise (quantization,
leakage, slewing, settling and mismatch alone). The record of seed 1 is
written to model_bits.txt. With SIGNOFF_SEEDS = N it also prints the SNDR for
noise seeds 1 to N and their spread. loop_sndr_db is the loop filter alone:
the drawn capacitor ratios with the same mismatch draw, ideal OTAs and
comparator, no noise. The noise figures are .noise estimates.

Without signoff, give the corner files by hand:
    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_VDD=1.2 \
    SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt python3 benches/model.py
"""

import dataclasses
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenland import blocks, model, sndr, spice      # noqa: E402

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
SETTLE         = 64
CYCLES         = 65536
PERIODS        = 51
AMPLITUDE_FS   = 0.5              # -6 dBFS
NOISE_SEED     = 1
MISMATCH_SEED  = 1


def record_bits(loop, seed):
    return model.tone_record(loop, seed=seed, settle_cycles=SETTLE, cycles=CYCLES,
                             periods=PERIODS, amplitude_fs=AMPLITUDE_FS)


def record_sndr(loop, seed):
    return sndr.sndr_db(record_bits(loop, seed))


def loop_filter(loop):
    """The loop with its drawn capacitor ratios and ideal OTAs and comparator."""
    ideal = dict(gain=math.inf, slew=math.inf, tau=0.0, swing=math.inf, offset=0.0)
    return dataclasses.replace(loop, first=dataclasses.replace(loop.first, **ideal),
                               second=dataclasses.replace(loop.second, **ideal),
                               comparator_offset=0.0, injection=0.0)


def report(loop, record):
    """Parameter lines of the run, none of them in figure form."""
    lines = ["parameters of the model (from block benches at this corner):"]
    # written as 'name: value', so that no parameter reads as a figure of the bench
    lines += ["  " + line.replace(" = ", ": ") for line in model.describe(loop).splitlines()]
    caps = record["capacitance"]
    lines.append("  capacitors at the corner, P and N side (F): " + ", ".join(
        f"{name} {p:.5g} {n:.5g}" for name, (p, n) in caps.items()))
    lines.append(f"  virtual-ground parasitics per side: ota1 {record['cp_ota1']:.4g} F, "
                 f"ota2 {record['cp_ota2']:.4g} F")
    for name in ("ota1", "ota2"):
        step = record["step"][name]
        lines.append(f"  {name} step: {step['change']:.5f} V of {step['wanted']:.5f} V reached in the "
                     f"window, tail time constant {step['tail_tau']:.4g} s")
    lines.append(f"  comparator trip point {record['comparator']['trip']:.4g} V "
                 f"(+/- {record['comparator']['resolution'] / 2:.2g} V)")
    lines.append(f"  cap_cmim matching {record['matching']:.4g} of a 1 um2 plate "
                 f"({record['matching_source']}), draw seed {MISMATCH_SEED}")
    lines.append("  CPU time of the block decks: " + ", ".join(
        f"{name} {seconds:.2f} s" for name, seconds in record["cpu"].items()))
    return "\n".join(lines)


def main():
    settings = spice.signoff_settings("model", "HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER")
    # signoff passes --at values as numbers, so 10 arrives as 10.0
    text = os.environ.get("SIGNOFF_SEEDS", "")
    try:
        seeds = float(text) if text else 0.0
    except ValueError:
        seeds = -1.0
    if seeds < 0 or not seeds.is_integer():
        sys.exit(f"model: SIGNOFF_SEEDS = {text} is not a count")
    seeds = int(seeds)

    record = {}
    try:
        nominal = blocks.extract(settings, record=record)
        loop = model.mismatch(nominal, record["matching"], MISMATCH_SEED, sizes=record["sizes"])
        bits = record_bits(loop, NOISE_SEED)
        figure = sndr.sndr_db(bits)
        noiseless = record_sndr(loop, None)
        filter_only = record_sndr(loop_filter(loop), None)
        spread = {seed: record_sndr(loop, seed) for seed in range(1, seeds + 1)}
    except (blocks.BlockError, spice.SimulationError, model.ModelError, sndr.RecordError) as error:
        sys.exit(f"model: {error}")

    print(report(loop, record))
    ktc, ota = model.noise_shares(loop)
    print("note: the OTA noise is a .noise estimate of ota1 referred to its input, "
          "and kT/C is 4kT/(Cs1 OSR) at the corner; the model spreads both white")
    print(f"ktc_uvrms = {ktc * 1e6:.3f}")
    print(f"ota_noise_uvrms = {ota * 1e6:.3f}")
    print(f"extraction_cpu_s = {sum(record['cpu'].values()):.2f}")
    print(f"sndr_db = {figure:.3f}")
    print(f"sndr_noiseless_db = {noiseless:.3f}")
    print(f"loop_sndr_db = {filter_only:.3f}")
    folder = pathlib.Path(settings["dir"])
    (folder / "model_bits.txt").write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    for seed, value in spread.items():
        print(f"sndr_seed_{seed}_db = {value:.3f}")
    if spread:
        print(f"sndr_seed_lowest_db = {min(spread.values()):.3f}")
        print(f"sndr_seed_highest_db = {max(spread.values()):.3f}")


if __name__ == "__main__":
    main()
