# ============================================================================
# test_sizing_ota.py  OTA sizing equations and their tables
# ============================================================================
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_ota():
    spec = importlib.util.spec_from_file_location("sizing_ota", ROOT / "sizing" / "ota.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ota = load_ota()
FIRST_CUT = ota.FIRST_CUT
CANDIDATE = ota.CANDIDATE


# pytest.approx alone would pass any noise power, which sits far below its
# default absolute tolerance of 1e-12.
def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


# ----------------------------------------------------------------------------
# Ratios and rest currents
# ----------------------------------------------------------------------------
def test_ratios_from_sizes():
    assert FIRST_CUT.pair_ratio == pytest.approx(4)
    assert FIRST_CUT.shunt_ratio == pytest.approx(4.5)
    assert FIRST_CUT.mirror_ratio == pytest.approx(10)
    assert FIRST_CUT.pull_up_ratio == pytest.approx(12)
    assert CANDIDATE.pair_ratio == pytest.approx(2)
    assert CANDIDATE.shunt_ratio == pytest.approx(2)
    assert CANDIDATE.mirror_ratio == pytest.approx(16)
    assert CANDIDATE.pull_up_ratio == pytest.approx(16)


def test_current_split():
    # r = 4: 50 uA of tail gives 20 uA of signal and 5 uA of control a side
    signal = ota.signal_current(FIRST_CUT, 50)
    assert signal == pytest.approx(20)
    assert ota.control_current(FIRST_CUT, signal) == pytest.approx(5)
    assert ota.mirror_current(0.07, signal) == pytest.approx(1.4)
    assert ota.shunt_current(0.07, signal) == pytest.approx(18.6)

    # r = 2: a third of each half reaches the control device
    signal = ota.signal_current(CANDIDATE, 90)
    assert signal == pytest.approx(30)
    assert ota.control_current(CANDIDATE, signal) == pytest.approx(15)


def test_control_diode_current():
    # no replica: the whole control current
    assert ota.control_diode_current(FIRST_CUT, 0.01, 20, 5) == pytest.approx(5)
    # replica at f = 7%, k = 2: the shunt's 27.9 uA over k
    assert ota.control_diode_current(CANDIDATE, 0.07, 30, 15) == pytest.approx(13.95)


def test_output_currents():
    assert ota.output_currents(FIRST_CUT, 0.5) == pytest.approx((5, 1, 6))
    assert ota.output_currents(CANDIDATE, 2) == pytest.approx((32, 4, 32))


# ----------------------------------------------------------------------------
# Supply current and slew ratio
# ----------------------------------------------------------------------------
def test_slew_formula():
    # (10 + 2) (1 - 0.01) 0.8 50 = 475.2 over 50 (1 + 12 0.01 0.8) = 54.8
    rise = ota.slew_rise(FIRST_CUT, 50, 0.01)
    quiescent = ota.core_quiescent(FIRST_CUT, 50, 0.01)
    assert rise == pytest.approx(475.2)
    assert quiescent == pytest.approx(54.8)
    assert ota.slew_ratio(rise, quiescent) == pytest.approx(8.6715, rel=1e-4)

    # (16 + 2) (1 - 0.07) (2/3) 90 = 1004.4 over 90 (1 + 18 0.07 (2/3)) = 165.6
    assert ota.slew_rise(CANDIDATE, 90, 0.07) == pytest.approx(1004.4)
    assert ota.core_quiescent(CANDIDATE, 90, 0.07) == pytest.approx(165.6)


def test_slew_falls_with_rest_share():
    def ratio(share):
        return ota.slew_ratio(ota.slew_rise(CANDIDATE, 90, share),
                              ota.core_quiescent(CANDIDATE, 90, share))

    assert ratio(0.10) < ratio(0.05)


def test_outside_current():
    # first cut: two rest-level pull-ups at 1/6 of a 12 I_A pull-up
    assert ota.outside_current(FIRST_CUT, 2, 1) == pytest.approx(4)
    # candidate: 6 tail units and two pull-ups at 1/8 of 16 I_A
    assert ota.outside_current(CANDIDATE, 2, 1) == pytest.approx(16)


def test_calibration():
    assert ota.slew_calibration([10, 5], [8, 5]) == pytest.approx(math.sqrt(0.8))
    assert ota.slew_calibration([5, 10], [5, 8]) == pytest.approx(math.sqrt(0.8))
    assert ota.slew_calibration([4], [2]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        ota.slew_calibration([4, 5], [2])
    with pytest.raises(ValueError):
        ota.slew_calibration([], [])


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------
def test_headroom():
    assert ota.peak_mirror_current(FIRST_CUT, 50) == pytest.approx(40)
    assert ota.peak_mirror_current(CANDIDATE, 90) == pytest.approx(60)
    assert ota.peak_over_rest(0.05) == pytest.approx(40)
    assert ota.headroom_margin(0.33, 0.35, 0.45) == pytest.approx(0.23)
    assert ota.headroom_margin(0.33, 0.35, 0.75) == pytest.approx(-0.07)


# ----------------------------------------------------------------------------
# Poles and phase
# ----------------------------------------------------------------------------
def test_pole_and_gate_capacitance():
    assert ota.pole_hz(2 * math.pi * 10, 100) == pytest.approx(1e8)
    assert ota.gate_capacitance_ff(2 * math.pi * 10, 1e8) == pytest.approx(100)


def test_control_weight():
    # 4.5 x 127.5 = 573.75 of 1083.75 uS
    assert ota.control_weight(FIRST_CUT, 510, 127.5) == pytest.approx(0.52941, rel=1e-4)
    assert ota.control_weight(CANDIDATE, 100, 50) == pytest.approx(0.5)


def test_phase_sum():
    # 90 - atan(0.2) - (atan(0.1) - atan(0.05)): zero at 200 MHz for w = 0.5
    assert ota.phase_margin_deg(10e6, 50e6, 100e6, 0.5) == pytest.approx(75.842, abs=1e-3)
    assert ota.pair_cost_deg(10e6, 100e6, 0.5) == pytest.approx(2.8482, abs=1e-3)
    assert ota.pair_cost_deg(10e6, 100e6, 0.0) == pytest.approx(0)
    # a pole at the crossover costs 45 degrees
    assert ota.phase_margin_deg(10e6, 10e6, 1e15, 0.5) == pytest.approx(45, abs=1e-6)


def test_phase_falls_as_poles_close_in():
    far = ota.phase_margin_deg(10e6, 50e6, 100e6, 0.5)
    near = ota.phase_margin_deg(10e6, 25e6, 100e6, 0.5)
    heavier = ota.phase_margin_deg(10e6, 50e6, 100e6, 0.8)
    assert near < far
    assert heavier < far


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_noise_referral():
    # k = 2, gm_S 100 uS, gm_C 50 uS: G = 200 uS, 4e-20 A^2 is 1e-12 V^2 direct
    powers = {role: 4e-20 for role in ota.ROLES}
    each, total = ota.referred_noise(CANDIDATE, 100, 50, powers)
    assert each["signal"] == near(1e-12)
    assert each["shunt"] == near(1e-12)
    assert each["mirror"] == near(1e-12)
    assert each["control"] == near(4e-12)
    assert each["control_diode"] == near(4e-12)
    assert total == near(22e-12)


def test_noise_gain_of_first_cut():
    assert ota.noise_gain(FIRST_CUT, "control_diode") == pytest.approx(4.5)
    assert ota.noise_gain(FIRST_CUT, "control") == pytest.approx(4.5)
    assert ota.noise_gain(FIRST_CUT, "shunt") == pytest.approx(1)
    assert ota.noise_gain(FIRST_CUT, "signal") == pytest.approx(1)


def test_noise_densities():
    device = ota.Device(10, 2, 1)
    assert ota.flicker_at_1hz(2e-10, 100, device) == near(1e-19)
    assert ota.thermal_density(1.0, 100, 27) == near(1.6576e-24, rel=1e-4)
    expected = 1e-20 * math.log(1200) + 1e-24 * (24e3 - 20)
    assert ota.inband_power(1e-20, 1e-24) == near(expected)


def test_noise_fit():
    frequency = np.logspace(0, 7, 36)
    flicker, white = ota.fit_noise(frequency, 3e-18 / frequency + 2e-24)
    assert flicker == near(3e-18)
    assert white == near(2e-24)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
def test_worst_in_both_orders():
    assert ota.worst({"tt": 1.0, "slow_hot": 2.0}) == ("tt", 1.0)
    assert ota.worst({"tt": 2.0, "slow_hot": 1.0}) == ("slow_hot", 1.0)
    assert ota.worst({"slow_hot": 2.0, "tt": 1.0}) == ("tt", 1.0)
    assert ota.worst({"tt": 1.0, "slow_hot": 2.0}, lowest=False) == ("slow_hot", 2.0)
    assert ota.worst({"tt": 2.0, "slow_hot": 1.0}, lowest=False) == ("tt", 2.0)


def test_nearest_length_in_both_orders():
    assert ota.nearest_length([0.13, 0.5, 1, 2, 4], 0.4) == 0.5
    assert ota.nearest_length([4, 2, 1, 0.5, 0.13], 0.4) == 0.5
    assert ota.nearest_length([1, 2], 1.5) == 2
    assert ota.nearest_length([2, 1], 1.3) == 1


# ----------------------------------------------------------------------------
# Kit geometry
# ----------------------------------------------------------------------------
# The first cut's drawn ad and pd, and the kit's own for three fingers
@pytest.mark.parametrize("device, area, perimeter", [
    (ota.Device(192, 1, 16), 36.48, 198.08),
    (ota.Device(48, 1, 4), 9.12, 49.52),
    (ota.Device(4, 0.5, 8), 0.76, 7.04),
    (ota.Device(18, 0.5, 36), 3.42, 31.68),
    (ota.Device(4, 0.4, 1), 1.36, 8.68),
    (ota.Device(3, 0.4, 3), 0.72, 5.44),
])
def test_drain_geometry(device, area, perimeter):
    assert ota.drain_area_um2(device) == pytest.approx(area)
    assert ota.drain_perimeter_um(device) == pytest.approx(perimeter)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
GMID_HEADER = "corner,l_um,gm_id,id_w_ua_um,vgs_v,gm_gds,ft_ghz"
GMID_POINTS = [(20, 0.1, 0.20, 20, 0.1), (10, 1.0, 0.30, 15, 1.0), (5, 10.0, 0.50, 10, 5.0)]


def gmid_text(corners=None, extra=""):
    lines = ["# test table", GMID_HEADER]
    for corner in corners or ota.CORNER_NAMES:
        for length in (0.5, 2):
            lines += [f"{corner},{length:g},{gm_id},{density},{vgs},{gain},{ft}"
                      for gm_id, density, vgs, gain, ft in GMID_POINTS]
        lines.append(f"{corner},0.5,26,,,,")
    return "\n".join(lines) + "\n" + extra


def write(path, text):
    path.write_text(text)
    return path


def test_gmid_lookup(tmp_path):
    table = ota.GmidTable(write(tmp_path / "gmid.csv", gmid_text()))
    point = table.at("tt", 0.5, 1.0)
    assert (point.gm_id, point.vgs_v, point.gm_gds) == pytest.approx((10, 0.30, 15))
    assert point.ft_hz == pytest.approx(1e9)

    # halfway in log density
    point = table.at("tt", 0.4, math.sqrt(10))
    assert point.vgs_v == pytest.approx(0.40)

    # weak inversion below the table: VGS falls by 1/(gm/ID) over a factor e
    point = table.at("slow_hot", 0.5, 0.1 / math.e)
    assert point.gm_id == pytest.approx(20)
    assert point.vgs_v == pytest.approx(0.20 - 1 / 20)
    assert point.ft_hz == pytest.approx(0.1e9 / math.e)

    with pytest.raises(ota.TableError):
        table.at("tt", 0.5, 20.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ota.TableError, match="cannot be read"):
        ota.GmidTable(tmp_path / "absent.csv")
    with pytest.raises(ota.TableError, match="cannot be read"):
        ota.DeviceTable(tmp_path / "absent.csv")
    with pytest.raises(ota.TableError, match="cannot be read"):
        ota.ThresholdTable(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "corner,l_um,gm_id,id_w_ua_um,vgs_v\n" + "tt,0.5,10,1,0.3\n",
    gmid_text(extra="tt,0.5,12,0.5,0.25,16\n"),
    gmid_text(extra="tt,0.5,12,0.5,,16,0.5\n"),
    gmid_text(extra="tt,0.5,12,0.5,x0.25,16,0.5\n"),
    gmid_text(extra="tt,0.5,12,0.5,nan,16,0.5\n"),
    gmid_text(extra="tt,0.5,12,1.0,0.25,16,0.5\n"),
    gmid_text(corners=["tt", "slow_cold", "slow_hot"]),
])
def test_garbled_gmid_table_fails(tmp_path, text):
    with pytest.raises(ota.TableError):
        ota.GmidTable(write(tmp_path / "gmid.csv", text))


def device_text(skip=None, flicker="2e-10"):
    lines = ["# test table", ",".join(ota.DEVICE_COLUMNS)]
    for corner in ota.CORNER_NAMES:
        rows = [("unit_current_ua", "tail", "5", "1", "2.4"), ("vcmi_v", "bias", "", "", "0.33"),
                ("first_cut_rest_share", "mirror", "4", "0.4", "0.01")]
        rows += [(quantity, kind, "10", "1", "0.5") for quantity in ota.JUNCTIONS
                 for kind in ("nmos", "pmos")]
        lines += [f"{corner},{quantity},{device},{width},{length},,{value}"
                  for quantity, device, width, length, value in rows
                  if (corner, quantity) != skip]
        for density, value in ((0.1, flicker), (10, "4e-10")):
            lines += [f"{corner},flicker_v2um2,nmos,0.5,0.5,{density},{value}",
                      f"{corner},thermal_gamma,nmos,0.5,0.5,{density},1"]
    return "\n".join(lines) + "\n"


def test_device_table(tmp_path):
    table = ota.DeviceTable(write(tmp_path / "devices.csv", device_text()))
    device = ota.Device(4, 0.5, 8)
    assert table.scalar("fast_hot", "vcmi_v", "bias") == pytest.approx(0.33)
    assert table.noise_figure("flicker_v2um2", "nmos", "tt", device, 1.0) == near(3e-10)
    assert table.noise_figure("flicker_v2um2", "nmos", "tt", device, 100) == near(4e-10)
    assert table.noise_figure("flicker_v2um2", "nmos", "tt", device, 0.01) == near(2e-10)

    # 0.5 fF/um2 x 0.76 + 0.5 fF/um x 3.04 + 1 fF/um x 4
    assert table.drain_capacitance_ff("nmos", "tt", device) == pytest.approx(5.9)

    with pytest.raises(ota.TableError, match="no flicker_v2um2"):
        table.noise_figure("flicker_v2um2", "nmos", "tt", ota.Device(3.2, 2, 16), 1.0)


@pytest.mark.parametrize("text", [
    device_text(skip=("slow_hot", "vcmi_v")),
    device_text(skip=("tt", "junction_area_ff_um2")),
    device_text(flicker="-2e-10"),
    device_text(flicker="none"),
    device_text() + "tt,vcmi_v,bias,,,0.3\n",
])
def test_garbled_device_table_fails(tmp_path, text):
    with pytest.raises(ota.TableError):
        ota.DeviceTable(write(tmp_path / "devices.csv", text))


def test_report_stops_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ota, "DEVICE_FILE", tmp_path / "absent.csv")
    with pytest.raises(SystemExit) as stop:
        ota.main([])
    assert "absent.csv cannot be read" in str(stop.value.code)
    assert "changed core" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Report on the project's tables
# ----------------------------------------------------------------------------
def test_report_on_project_tables(capsys):
    ota.main(["--feedback-ratio", "0.8"])
    output = capsys.readouterr().out
    for name in ("first cut", "changed core", "Slew calibration", "PM at 0.8 fc"):
        assert name in output
    for corner in ota.CORNER_NAMES:
        assert output.count(f"\n{corner} ") >= 10
