# ============================================================================
# test_blocks.py  model parameters from block benches
# ============================================================================
"""The extraction tests need ngspice and the kit under $PDK_ROOT; either
missing fails them."""

import importlib.util
import os
import pathlib
import shutil

import pytest

from fenland import blocks, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
LEAVES = ["bias", "clockgen", "insw", "ota1", "ota2", "comparator", "dacdrv"]


def log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Netlist values and capacitor reading
# ----------------------------------------------------------------------------
def test_spice_numbers():
    assert blocks.spice_number("36.46u") == pytest.approx(36.46e-6)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("2e-12") == pytest.approx(2e-12)
    assert blocks.spice_number("10M") == pytest.approx(10e-3)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("u36")


def test_expressions():
    parameters = {"a": "2u", "b": "{a*3}"}
    assert blocks.evaluate("{2*(a+0.34u)}", parameters) == pytest.approx(4.68e-6)
    assert blocks.evaluate("{b/2}", parameters) == pytest.approx(3e-6)
    assert blocks.evaluate("{-a}", parameters) == pytest.approx(-2e-6)
    with pytest.raises(blocks.BlockError):
        blocks.evaluate("{c*2}", parameters)
    with pytest.raises(blocks.BlockError):
        blocks.evaluate("{a**}", parameters)


LAYOUT = {"blocks_integrator.sp": {"cs": ("XCSP", "XCSN"), "cf": ("XCFP", "XCFN")}}


def test_capacitors_from_netlist():
    sizes = blocks.read_capacitors(CASES, ROOT, LAYOUT)
    assert sizes["cs"][0] == pytest.approx((36e-6, 36e-6))
    # continuation line, and an N side drawn at half the length
    assert sizes["cs"][1] == pytest.approx((36e-6, 18e-6))
    # sizes from the included file, one through another parameter
    assert sizes["cf"][0] == pytest.approx((50e-6, 50e-6))
    assert sizes["cf"][1] == pytest.approx((50e-6, 50e-6))


def test_missing_capacitor_fails():
    with pytest.raises(blocks.BlockError, match="XCGP"):
        blocks.read_capacitors(CASES, ROOT, {"blocks_integrator.sp": {"cg": ("XCGP", "XCGN")}})
    with pytest.raises(blocks.BlockError):
        blocks.read_capacitors(CASES, ROOT, {"no_such_file.sp": {"cs": ("XCSP", "XCSN")}})


def test_project_capacitors():
    sizes = blocks.read_capacitors()
    assert set(sizes) == {"cs1", "cf1", "cg", "cs2", "cf2", "cu", "cx1", "cx2"}
    assert sizes["cg"][0] == pytest.approx((1.14e-6, 1.14e-6))
    assert sizes["cs1"][1] == pytest.approx((36.46e-6, 36.46e-6))


# ----------------------------------------------------------------------------
# Kit matching
# ----------------------------------------------------------------------------
MISMATCH = """
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param cap_carea_mm='agauss(1, {sigma}, 1)'
C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


def test_matching_read():
    assert blocks.cmim_matching(MISMATCH.format(sigma="0.01")) == pytest.approx(0.01)
    assert blocks.cmim_matching(MISMATCH.format(sigma="0.02")) == pytest.approx(0.02)


def test_matching_without_area_scaling_fails():
    text = MISMATCH.format(sigma="0.01").replace("/sqrt(l*w*1e12)", "")
    with pytest.raises(blocks.BlockError):
        blocks.cmim_matching(text)
    with pytest.raises(blocks.BlockError):
        blocks.cmim_matching(".subckt other A B\n.ends\n")


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def test_printed_values():
    values = blocks.printed(log("blocks_ota.log"), ["vod", "vid", "held"])
    assert values["vod"] == pytest.approx(-9.99001e-4)
    assert values["vid"] == pytest.approx(9.99001e-4)


def test_printed_missing_or_garbled_fails():
    with pytest.raises(blocks.BlockError, match="0 values"):
        blocks.printed(log("blocks_ota.log"), ["gain"])
    with pytest.raises(blocks.BlockError, match="2 values"):
        blocks.printed("vod = 1.0\nvod = 2.0\n", ["vod"])
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.printed("vod = 1.0e+0x\n", ["vod"])
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.printed("vod = nan\n", ["vod"])


@pytest.mark.parametrize("text", [
    "Error: RHS \"v(outp) - v(outn)\" invalid\n",
    "Warning: gmin stepping failed\nNote: Transient op started\n",
    "doAnalyses: TRAN:  Timestep too small\n",
    "Warning from checkvalid: vector trip is not available or has zero length.\n",
    "simulation(s) aborted\n",
])
def test_failed_logs(text):
    with pytest.raises(blocks.BlockError):
        blocks.check_log("Circuit: deck\n" + text)


def test_clean_log():
    blocks.check_log(log("blocks_ota.log"))
    blocks.check_log(log("blocks_comparator.log"))


# ----------------------------------------------------------------------------
# OTA deck
# ----------------------------------------------------------------------------
def ota_case():
    logged = log("blocks_ota.log")
    operating = blocks.printed(logged, ["vout_p", "vout_n", "vcm_set", "vod", "vid"])
    capacitance = blocks.printed(logged, ["c_gate_p", "c_gate_n", "c_node_p", "c_node_n", "held"])
    sweeps = []
    for name in ("blocks_ota_rising.txt", "blocks_ota_falling.txt"):
        _, columns = blocks.read_sweep(CASES / name, ["vod", "vid"])
        sweeps.append(list(zip(columns["vod"], columns["vid"])))
    return operating, capacitance, sweeps


def test_ota_figures():
    # the sweeps are of an OTA with gain 1000, +1 mV offset and a 1 V tanh output
    operating, capacitance, sweeps = ota_case()
    figures = blocks.ota_figures(operating, capacitance, *sweeps)
    assert figures["gain"] == pytest.approx(1000, rel=1e-3)
    assert figures["offset"] == pytest.approx(1e-3, rel=1e-3)
    # the incremental gain halves where tanh reaches 1/sqrt(2)
    assert 0.68 < figures["swing"] < 0.73
    assert figures["c_gate"] == pytest.approx([3.8e-12, 3.9e-12])
    assert figures["c_node"] == pytest.approx([6.7e-12, 6.8e-12])


def test_ota_offset_sign():
    operating, capacitance, sweeps = ota_case()
    flipped = [[(-vod, -vid) for vod, vid in sweep] for sweep in reversed(sweeps)]
    operating = dict(operating, vod=-operating["vod"], vid=-operating["vid"])
    figures = blocks.ota_figures(operating, capacitance, *flipped)
    assert figures["offset"] == pytest.approx(-1e-3, rel=1e-3)
    assert figures["gain"] == pytest.approx(1000, rel=1e-3)


def test_ota_far_from_vcm_fails():
    operating, capacitance, sweeps = ota_case()
    with pytest.raises(blocks.BlockError, match="from VCM"):
        blocks.ota_figures(dict(operating, vout_p=0.57), capacitance, *sweeps)
    with pytest.raises(blocks.BlockError, match="AC run"):
        blocks.ota_figures(operating, dict(capacitance, held=0.1), *sweeps)


def test_ota_unsaturated_sweep_fails():
    operating, capacitance, sweeps = ota_case()
    with pytest.raises(blocks.BlockError, match="saturate"):
        blocks.ota_figures(operating, capacitance, sweeps[0][:20], sweeps[1])


def test_sweep_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 0.1 1.1 0.1 2.1\n 0.05 1.2 0.05 2.2\n")
    with pytest.raises(blocks.BlockError, match="one way"):
        blocks.read_sweep(path, ["a", "b"])
    path.write_text(" 0.0 1.0 0.0 2.0\n 0.1 1.1 0.1\n 0.2 1.2 0.2 2.2\n")
    with pytest.raises(blocks.BlockError, match="columns"):
        blocks.read_sweep(path, ["a", "b"])
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(tmp_path / "missing.txt", ["a", "b"])


# ----------------------------------------------------------------------------
# Step deck
# ----------------------------------------------------------------------------
def test_step_figures():
    # ota1 slews at 1e7 V/s and settles with 10 ns, ota2 at 5e6 V/s and 20 ns, 0.375 V
    time, columns = blocks.read_wrdata(CASES / "blocks_step.txt", ["ota1", "ota2"])
    window = 77e-9
    first = blocks.step_figures(time, columns["ota1"], 5e-9, window)
    second = blocks.step_figures(time, columns["ota2"], 5e-9, window)
    assert first["slew"] == pytest.approx(1e7, rel=1e-3)
    assert second["slew"] == pytest.approx(5e6, rel=1e-3)
    assert first["tail_tau"] == pytest.approx(10e-9, rel=0.02)
    assert second["tail_tau"] == pytest.approx(20e-9, rel=0.02)
    tau1 = blocks.matched_tau(0.375, first["change"], first["slew"], window)
    tau2 = blocks.matched_tau(0.375, second["change"], second["slew"], window)
    assert tau1 == pytest.approx(10e-9, rel=0.01)
    assert tau2 == pytest.approx(20e-9, rel=0.01)


def test_step_outside_model_fails():
    with pytest.raises(blocks.BlockError):
        blocks.matched_tau(0.375, 0.38, 1e7, 77e-9)
    with pytest.raises(blocks.BlockError):
        blocks.matched_tau(0.375, -0.1, 1e7, 77e-9)
    time, columns = blocks.read_wrdata(CASES / "blocks_step.txt", ["ota1", "ota2"])
    with pytest.raises(blocks.BlockError, match="cover"):
        blocks.step_figures(time, columns["ota1"], 5e-9, 120e-9)


# ----------------------------------------------------------------------------
# Clock deck
# ----------------------------------------------------------------------------
CLOCK = ["clk", "ph1", "ph1e", "ph2", "ph2e", "pcr", "pcl", "ncr", "ncl"]


def test_clock_figures():
    # PH2E falls 1 ns after CLK rises, PH2 rises 6.67 ns after CLK falls;
    # the held plates carry 1 mV more than a 0.25 V input
    time, columns = blocks.read_wrdata(CASES / "blocks_clock.txt", CLOCK)
    figures = blocks.clock_figures(time, columns, 1.2, 1 / 6e6, 0.25)
    assert figures["window"] == pytest.approx(1 / 12e6 + 1e-9 - (92e-9 - 2e-9 - 1 / 12e6), rel=1e-4)
    assert figures["window"] == pytest.approx(77.667e-9, rel=1e-4)
    assert figures["injection"] == pytest.approx(1e-3, rel=1e-6)
    assert 86.1e-9 < figures["read"] < 88e-9


def test_clock_injection_sign():
    time, columns = blocks.read_wrdata(CASES / "blocks_clock.txt", CLOCK)
    swapped = dict(columns, pcr=columns["ncr"], pcl=columns["ncl"], ncr=columns["pcr"], ncl=columns["pcl"])
    figures = blocks.clock_figures(time, swapped, 1.2, 1 / 6e6, -0.25)
    assert figures["injection"] == pytest.approx(-1e-3, rel=1e-6)


def test_clock_read_before_ph1e_off_fails():
    time, columns = blocks.read_wrdata(CASES / "blocks_clock.txt", CLOCK)
    with pytest.raises(blocks.BlockError, match="PH1E"):
        blocks.clock_figures(time, dict(columns, ph1e=columns["ph1"]), 1.2, 1 / 6e6, 0.25)
    with pytest.raises(blocks.BlockError):
        blocks.clock_figures(time, dict(columns, ph2=[0.0] * len(time)), 1.2, 1 / 6e6, 0.25)


# ----------------------------------------------------------------------------
# Comparator and caps decks
# ----------------------------------------------------------------------------
COMPARATOR = ["d_plus", "d_minus", "trip", "resolution", "unresolved"]


def test_comparator_trip():
    values = blocks.printed(log("blocks_comparator.log"), COMPARATOR)
    assert blocks.comparator_figures(values)["trip"] == pytest.approx(97.656e-6)


def test_comparator_failures():
    values = blocks.printed(log("blocks_comparator.log"), COMPARATOR)
    with pytest.raises(blocks.BlockError, match="D is"):
        blocks.comparator_figures(dict(values, d_plus=values["d_minus"], d_minus=values["d_plus"]))
    with pytest.raises(blocks.BlockError, match="resolve"):
        blocks.comparator_figures(dict(values, unresolved=1.0))
    with pytest.raises(blocks.BlockError):
        blocks.printed(log("blocks_comparator.log").replace("trip = ", "trip: "), COMPARATOR)


def test_capacitances():
    sizes = {"cs": None, "cf": None}
    names = [f"cap_{name}_{side}" for name in sizes for side in "pn"]
    caps = blocks.capacitances(blocks.printed(log("blocks_caps.log"), names), sizes)
    assert caps["cs"] == pytest.approx((2.0e-12, 2.1e-12))
    assert caps["cf"][0] / caps["cs"][0] == pytest.approx(2.0)
    with pytest.raises(blocks.BlockError):
        blocks.printed(log("blocks_caps.log"), names + ["cap_cg_p"])


# ----------------------------------------------------------------------------
# Extraction at tt with the leaf schematics
# ----------------------------------------------------------------------------
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def tt_settings(folder, kit="ihp-sg13g2"):
    models = f"{pdk_root()}/{kit}/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* tt\n" + "\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{leaf}.sp").read_text() for leaf in LEAVES))
    return {"header": str(header), "netlist": str(netlist), "dir": str(folder),
            "vdd": "1.2", "temp": "27", "corner": "tt"}


def test_extraction_at_tt(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    record = {}
    loop = blocks.extract(tt_settings(tmp_path), vin_fs=0.5, record=record)
    assert loop.first.ratio == pytest.approx(0.5, abs=0.002)
    assert loop.second.ratio == pytest.approx(0.5, abs=0.002)
    assert loop.resonator == pytest.approx(5.3e-4, rel=0.05)
    assert loop.adder[1] / loop.adder[0] == pytest.approx(4.0, rel=0.01)
    assert loop.cs1 == pytest.approx(2.0e-12, rel=0.02)
    assert loop.temperature == pytest.approx(300.15)
    assert loop.first.gain > 200 and loop.second.gain > 200
    assert 0.1 < loop.first.parasitic < 2
    assert 1e6 < loop.first.slew < 1e9 and 1e-9 < loop.first.tau < 60e-9
    assert 70e-9 < loop.window < 83.4e-9
    assert abs(loop.injection) < 5e-3 and abs(loop.comparator_offset) < 5e-3
    assert 1e-7 < loop.ota_noise < 1e-3
    assert record["matching"] == pytest.approx(0.01)
    assert set(record["cpu"]) == {"caps", "ota1", "ota2", "clock", "step", "comparator", "noise"}

    # the model part of the modulator bench on the same input, against a
    # transistor mean one bit above and one bit below its own
    spec = importlib.util.spec_from_file_location("modulator_bench", ROOT / "benches" / "modulator.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    mean, difference = bench.model_agreement(tt_settings(tmp_path / "again"), 0.5, 0.5 + 2 / 512)
    bits = model.run(loop, [0.5] * 576)
    assert mean == pytest.approx(model.mean_fs(bits, 64, 512), abs=2 / 512)
    assert difference == pytest.approx(100 * abs(mean - 0.5 - 2 / 512))


def test_extraction_without_kit_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.extract(tt_settings(tmp_path, kit="nokit"))
