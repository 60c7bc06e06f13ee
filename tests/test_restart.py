# ============================================================================
# test_restart.py  the restart libraries around the kit's compiled models
# ============================================================================
"""The restart libraries (restart/restart.c) and their use by the benches.

- A short transient of two inverters and an rppd resistor is bit-identical
  with and without the libraries.
- The short modulator run at tt, -0.5 FS, 12 cycles (2 us) of the first-cut
  leaf cells (tests/cases/first_cut_cells.sp) and deck settings
  (tests/cases/first_cut_modulator_deck.sp), which stops with 'timestep
  too small' at 1.26 us on the kit's own psp103.osdi, completes with the
  library, which restores at least once at the end of iteration 101.
- The library stops loudly without the kit's path, and the log checks fail
  on a stopped transient or missing counts.
- Around a stand-in kit (tests/cases/restart_probe.c) whose first instance
  maps only low nodes, a rejected first time step and an attempt past the
  iteration limit restore every node, and a copy that misses a node stops
  the run instead of restoring part of the vector.

These tests need ngspice, the kit under $PDK_ROOT, a C compiler and `make
restart`; any of them missing fails the test.
"""

import os
import pathlib
import string
import subprocess
import sys

import pytest

from fenland import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
FIRST_CUT_DECK = CASES / "first_cut_modulator_deck.sp"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def tt_header(folder):
    """A header of the tt corner, as signoff writes one for a command bench."""
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 method=gear reltol=1e-4",
             ".temp 27",
             ".param vdd=1.2"]
    path = folder / "header.spice"
    path.write_text("* tt\n" + "\n".join(lines) + "\n")
    return path


def leaf_netlist(folder):
    """The first-cut leaf cells, whose short run is known to stop."""
    path = folder / "cells.spice"
    path.write_text((CASES / "first_cut_cells.sp").read_text())
    return path


def run_inverter(folder, restart):
    folder.mkdir()
    header = tt_header(folder)
    text = string.Template((CASES / "inverter.sp").read_text()).substitute(pdk=pdk_root())
    (folder / "inverter.sp").write_text(text)
    environment = spice.write_spiceinit(folder, header, restart=restart)
    counts = spice.run(folder, "inverter.sp", environment, restart=restart)
    return (folder / "inverter.txt").read_bytes(), counts


def test_inverter_bit_identical(tmp_path):
    kit, none = run_inverter(tmp_path / "kit", restart=False)
    wrapped, counts = run_inverter(tmp_path / "restart", restart=True)
    assert none is None
    assert counts["attempts"] > 1000
    assert counts["rejected"] == 0 and counts["iteration"] == 0
    assert "restart r3_cmc: " in (tmp_path / "restart" / "ngspice.log").read_text()
    assert len(kit) > 100_000
    assert kit == wrapped


def run_modulator(folder, *options):
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(tt_header(folder)),
                       SIGNOFF_NETLIST=str(leaf_netlist(folder)),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_VIN_FS="-0.5")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "modulator.py"),
                           "--cycles", "12", "--deck", str(FIRST_CUT_DECK), *options],
                          env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=1200)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_short_modulator_stops_without_library(tmp_path):
    result = run_modulator(tmp_path / "kit", "--kit")
    assert result.returncode != 0
    assert "the transient stopped" in result.stderr
    log = (tmp_path / "kit" / "ngspice.log").read_text()
    assert "Timestep too small; time = 1.26" in log


def test_short_modulator_completes_with_library(tmp_path):
    result = run_modulator(tmp_path / "restart")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["stop_us"] == pytest.approx(0.01 + 12 / 6, abs=1e-3)
    assert values["restored_iteration"] >= 1
    assert values["restored_rejected"] >= 1


def test_library_needs_the_kit_path(tmp_path):
    header = tt_header(tmp_path)
    environment = spice.write_spiceinit(tmp_path, header)
    del environment["FENLAND_KIT_OSDI"]
    text = string.Template((CASES / "inverter.sp").read_text()).substitute(pdk=pdk_root())
    (tmp_path / "inverter.sp").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "inverter.sp", environment)
    assert "FENLAND_KIT_OSDI" in (tmp_path / "ngspice.log").read_text()


def test_library_refuses_another_model(tmp_path):
    header = tt_header(tmp_path)
    environment = spice.write_spiceinit(tmp_path, header)
    environment["FENLAND_KIT_OSDI"] = environment["FENLAND_KIT_OSDI"].replace(
        "psp103.osdi", "r3_cmc.osdi")
    text = string.Template((CASES / "inverter.sp").read_text()).substitute(pdk=pdk_root())
    (tmp_path / "inverter.sp").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "inverter.sp", environment)
    assert "not PSP103VA" in (tmp_path / "ngspice.log").read_text()


def run_probe(folder, case, restore_from=101):
    """Build the stand-in kit and the driver, and run one case of the driver."""
    source = CASES / "restart_probe.c"
    kit = folder / "probe_kit.osdi"
    driver = folder / "restart_probe"
    compiler = [os.environ.get("CC", "gcc"), "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror",
                f"-I{ROOT / 'restart'}"]
    subprocess.run(compiler + ["-DPROBE_KIT", "-fPIC", "-shared", "-o", str(kit), str(source)],
                   check=True)
    subprocess.run(compiler + ["-o", str(driver), str(source), "-ldl"], check=True)
    assert spice.RESTART.is_file(), "run `make restart` first"
    environment = dict(os.environ, FENLAND_KIT_OSDI=str(kit),
                       FENLAND_RESTART_ITER=str(restore_from))
    return subprocess.run([str(driver), str(spice.RESTART), case], env=environment,
                          capture_output=True, text=True, timeout=60)


ACCEPTED = [0.25 * node for node in range(10)]


@pytest.mark.parametrize("case, restore_from", [
    ("rejected_first_step", 101),
    ("iteration_limit", 1),
])
def test_restore_covers_nodes_mapped_after_the_first_instance(tmp_path, case, restore_from):
    result = run_probe(tmp_path, case, restore_from)
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == ACCEPTED


def test_restore_from_a_short_copy_stops(tmp_path):
    result = run_probe(tmp_path, "node_after_first_pass")
    assert result.returncode != 0
    assert "shorter than the nodes mapped" in result.stderr


COUNTS = ("restart: 3110 attempts, 591 restored after a rejected step, "
          "2 restored at the end of iteration 101 or later\n"
          "restart r3_cmc: 3110 attempts, 591 restored after a rejected step, "
          "0 restored at the end of iteration 101 or later\n")
MOS_COUNTS = COUNTS.splitlines()[0] + "\n"


def test_log_counts_read():
    assert spice.check_log("ngspice-45 done\n" + COUNTS) == {
        "attempts": 3110, "rejected": 591, "iteration": 2, "from_iteration": 101}


@pytest.mark.parametrize("log", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.26361e-06\n" + COUNTS,
    "tran simulation(s) aborted\n" + COUNTS,
    "Warning: Transient op failed\n" + COUNTS,
    "ngspice-45 done\n",
    "ngspice-45 done\nrestart: 3110 attempts, garbled\n",
    "ngspice-45 done\n" + MOS_COUNTS,
])
def test_log_stopped_or_without_counts_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.check_log(log)


def test_log_without_library_needs_no_counts():
    assert spice.check_log("ngspice-45 done\n", restart=False) is None
