# ============================================================================
# test_model.py  behavioural loop model
# ============================================================================
import dataclasses
import math
import pathlib
import re
import time

import numpy as np
import pytest

from fenland import model, sndr

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCALE = 0.5


def with_stage(loop, which, **changes):
    stage = dataclasses.replace(getattr(loop, which), **changes)
    return dataclasses.replace(loop, **{which: stage})


def dc(loop, value, settle=64, count=512, seed=None):
    bits = model.run(loop, np.full(settle + count, value), seed)
    return model.mean_fs(bits, settle, count)


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------
def test_sizes_follow_the_cells():
    text = "".join((ROOT / "cells" / name).read_text()
                   for name in ("integrator1.sp", "integrator2.sp", "adder.sp"))
    params = {name: float(value) * 1e-6
              for name, value in re.findall(r"(\w+)\s*=\s*([\d.]+)u", text)}
    cells = {"cs1": "cs1", "cf1": "cf1", "cg": "cg", "cs2": "cs2", "cf2": "cf2",
             "cu": "cu", "cx1": "cx", "cx2": "cx"}
    for name, cell in cells.items():
        assert model.SIZES[name] == pytest.approx((params[cell + "_w"], params[cell + "_l"]))


def test_ideal_coefficients():
    loop = model.ideal()
    assert loop.first.ratio == loop.second.ratio == 0.5
    assert loop.adder == (1.0, 4.0, 4.0)
    # one 1.14 um cap_cmim against Cf1, about 1.26 times (pi/OSR)^2 / (3 k2)
    assert loop.resonator == pytest.approx(5.33e-4, rel=2e-3)
    assert loop.resonator / ((math.pi / 125) ** 2 / 1.5) == pytest.approx(1.265, abs=0.01)
    assert model.ideal(resonator=False).resonator == 0.0
    assert model.coefficients(loop.first, loop.resonator) == (1.0, 0.5, loop.resonator)


@pytest.mark.parametrize("resonator", [True, False])
@pytest.mark.parametrize("value", [-0.5, -0.25, 0.0, 0.25, 0.5])
def test_exact_dc_points(resonator, value):
    assert dc(model.ideal(resonator), value) == value


def test_dc_grid():
    # On this 0.001 FS grid the worst point is 0.519% at -0.362 FS. A 5e-5 FS
    # grid finds up to 0.589% (at -0.334 FS), and 0.630% for g = 0.
    loop = model.ideal()
    errors = [abs(dc(loop, value) - value) for value in np.linspace(-0.5, 0.5, 1001)]
    assert 0.5 < 100 * max(errors) <= 0.52


def test_state_ranges():
    _, x1, x2, _ = model.trace(model.ideal(), model.tone(65536))
    assert 0.85 < np.max(np.abs(x1)) <= 0.88
    assert 0.75 < np.max(np.abs(x2)) <= 0.80


def test_tone():
    signal = model.tone()
    assert signal.size == 65536
    assert signal[0] == 0.0 and signal[1] > 0
    assert np.max(signal) == pytest.approx(0.5, rel=1e-6)
    spectrum = np.abs(np.fft.rfft(signal))
    assert int(np.argmax(spectrum)) == 51


def test_tone_record_starts_at_zero_phase():
    loop = model.ideal()
    n = np.arange(-64, 65536)
    direct = model.run(loop, 0.5 * np.sin(2 * np.pi * 51 * n / 65536))[64:]
    record = model.tone_record(loop)
    assert record.size == 65536
    assert np.array_equal(record, direct)


@pytest.mark.parametrize("resonator, low, high", [(False, 83.2, 85.1), (True, 87.6, 88.6)])
def test_ideal_sndr(resonator, low, high):
    # 64 settling cycles give 85.43 dB for g = 0 and 88.16 dB with the
    # resonator; other settling lengths span 83.5 to 85.4 and 87.0 to 88.7 dB,
    # so each range is widened by 0.5 dB.
    figure = sndr.sndr_db(model.tone_record(model.ideal(resonator)))
    assert low - 0.5 <= figure <= high + 0.5


def test_resonator_sign():
    loop = model.ideal()
    crossed = dataclasses.replace(loop, resonator=-loop.resonator)
    right = sndr.sndr_db(model.tone_record(loop))
    assert sndr.sndr_db(model.tone_record(crossed)) < right - 5


# ----------------------------------------------------------------------------
# Integrator leakage
# ----------------------------------------------------------------------------
def charge_step(cs, cf, cp, cg, gain, offset, x, u, v, x2):
    """Output after PH2 from the node charge and the OTA equation, solved numerically."""
    # unknowns: output x' and virtual ground Vg'; Vg = offset - x / gain before
    ground = offset - x / gain
    before = cf * (ground - x) + cp * ground - cs * u + cg * x2
    matrix = np.array([[-cf, cf + cp + cs + cg],
                       [1.0, gain]])
    vector = np.array([before + cs * v, gain * offset])
    return np.linalg.solve(matrix, vector)[0]


@pytest.mark.parametrize("gain", [30.0, 300.0, 3000.0])
def test_coefficients_against_charge(gain):
    cs, cf, cp, cg, offset = 2e-12, 4e-12, 1.6e-12, 0.02e-12, 3e-3
    stage = model.Stage(ratio=cs / cf, parasitic=cp / cf, gain=gain, slew=math.inf,
                        tau=0.0, swing=math.inf, offset=offset)
    pole, k, g = model.coefficients(stage, cg / cf)
    for x, u, v, x2 in ((0.1, 0.2, 0.25, -0.15), (-0.2, -0.1, -0.25, 0.3)):
        expected = charge_step(cs, cf, cp, cg, gain, offset, x, u, v, x2)
        step = pole * x + k * (u - v + offset) + g * (offset - x2)
        assert step == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("gain", [100.0, 200.0])
def test_leakage_steady_state(gain):
    # a large comparator offset holds v at +1, so each integrator sees a constant input
    loop = dataclasses.replace(model.ideal(resonator=False), comparator_offset=1e9)
    for which in ("first", "second"):
        loop = with_stage(loop, which, gain=gain, parasitic=0.5)
    u = 0.3
    bits, x1, x2, _ = model.trace(loop, np.full(20000, u))
    assert np.all(bits == 1)

    p1, k1, _ = model.coefficients(loop.first)
    p2, k2, _ = model.coefficients(loop.second)
    first = k1 * (u - 1) / (1 - p1)
    second = k2 * first / (1 - p2)
    assert x1[-1] == pytest.approx(first, rel=1e-9)
    assert x2[-1] == pytest.approx(second, rel=1e-6)

    # 1 - p = alpha k_eff, so each steady state is the OTA gain times its input
    assert first == pytest.approx(gain * (u - 1), rel=1e-12)
    assert second == pytest.approx(gain * gain * (u - 1), rel=1e-12)


@pytest.mark.parametrize("resonator", [True, False])
def test_leaky_loop_mean(resonator):
    # the mean error of a leaky loop is what leaks from both states, plus
    # the change of x1 over the record; x2 stays bounded only while the mean
    # of x1 is x2 / A2
    count = 4096
    loop = model.ideal(resonator)
    for which in ("first", "second"):
        loop = with_stage(loop, which, gain=20.0, parasitic=0.5)
    bits, x1, x2, _ = model.trace(loop, np.full(64 + count + 1, 0.45))
    pole, k1, g = model.coefficients(loop.first, loop.resonator)
    first, second = np.mean(x1[64:64 + count]), np.mean(x2[64:64 + count])
    leak = ((1 - pole) * first + g * second) / k1
    drift = (x1[64 + count] - x1[64]) / (k1 * count)
    assert model.mean_fs(bits, 64, count) == pytest.approx(0.45 - leak - drift, abs=1e-9)
    assert (1 - pole) * first / k1 > 1e-4
    assert first == pytest.approx(second / 20.0, abs=2 * 0.8 / (0.5 * count))


# ----------------------------------------------------------------------------
# Slewing, settling and clipping
# ----------------------------------------------------------------------------
def test_settle_formula():
    window, tau = 74e-9, 10e-9
    # linear: the error left is d exp(-T/tau), either sign
    assert model.settle(0.01, 1e7, tau, window) == pytest.approx(0.01 * (1 - math.exp(-7.4)))
    assert model.settle(-0.01, 1e7, tau, window) == pytest.approx(-0.01 * (1 - math.exp(-7.4)))
    # slewing for t0 = d/SR - tau, then linear
    start = 0.125 / 2e6 - tau
    left = 2e6 * tau * math.exp(-(window - start) / tau)
    assert model.settle(0.125, 2e6, tau, window) == pytest.approx(0.125 - left, rel=1e-12)
    assert model.settle(-0.125, 2e6, tau, window) == pytest.approx(-0.125 + left, rel=1e-12)
    # slewing through the whole window
    assert model.settle(0.125, 1e6, tau, window) == pytest.approx(1e6 * window)
    assert model.settle(-0.125, 1e6, tau, window) == pytest.approx(-1e6 * window)
    # continuous where the slewing ends at the window
    edge = 2e6 * (window + tau)
    reached = model.settle(edge * (1 - 1e-9), 2e6, tau, window)
    assert reached == pytest.approx(2e6 * window, rel=1e-6)
    # ideal stage, and tau = 0 with a finite slew rate
    assert model.settle(0.3, math.inf, 0.0, window) == 0.3
    assert model.settle(0.3, 1e6, 0.0, window) == pytest.approx(1e6 * window)
    assert model.settle(0.01, 1e6, 0.0, window) == 0.01


def lost_share(loop, which):
    """Share of an unsettled step lost with the capacitors leaving in PH1."""
    stage = getattr(loop, which)
    leaving = stage.ratio + (loop.resonator if which == "first" else 0.0)
    return leaving / (1.0 + leaving + stage.parasitic)


@pytest.mark.parametrize("slew", [2e6, 4e6])
def test_slewing_first_integrator(slew):
    # first cycle from zero states: u = -0.5 gives v = -1 and a 0.125 V step on x1
    window, tau = 74e-9, 10e-9
    loop = with_stage(model.ideal(), "first", slew=slew, tau=tau)
    loop = dataclasses.replace(loop, window=window)
    _, x1, _, _ = model.trace(loop, np.full(4, -0.5))
    start = 0.125 / slew - tau
    left = slew * tau * math.exp(-(window - start) / tau)
    assert x1[1] * SCALE == pytest.approx(0.125 - left * lost_share(loop, "first"), rel=1e-12)
    # left is 2.33 mV at 2 V/us and 0.21 mV at 4 V/us
    assert 1e-4 < left < 3e-3


def test_slewing_second_integrator():
    window, tau, slew = 74e-9, 10e-9, 1e6
    loop = with_stage(model.ideal(), "second", slew=slew, tau=tau)
    loop = dataclasses.replace(loop, window=window)
    _, x1, x2, _ = model.trace(loop, np.full(4, -0.5))
    assert x1[1] == 0.25
    start = 0.0625 / slew - tau
    left = slew * tau * math.exp(-(window - start) / tau)
    assert x2[2] * SCALE == pytest.approx(0.0625 - left * lost_share(loop, "second"),
                                          rel=1e-12)


def test_slewing_through_window():
    loop = with_stage(model.ideal(), "first", slew=1e6, tau=10e-9)
    loop = dataclasses.replace(loop, window=74e-9)
    _, x1, _, _ = model.trace(loop, np.full(4, -0.5))
    left = 0.125 - 1e6 * 74e-9
    assert x1[1] * SCALE == pytest.approx(0.125 - left * lost_share(loop, "first"), rel=1e-12)


@pytest.mark.parametrize("parasitic", [0.0, 0.5])
def test_linear_settling_error(parasitic):
    loop = with_stage(model.ideal(), "first", tau=20e-9, parasitic=parasitic)
    loop = dataclasses.replace(loop, window=74e-9)
    _, x1, _, _ = model.trace(loop, np.full(4, -0.5))
    # the share lost with Cs and Cg: (k + g) / (1 + k + g + c), 0.333 and 0.25
    share = (0.5 + loop.resonator) / (1.5 + loop.resonator + parasitic)
    assert share == pytest.approx(lost_share(loop, "first"))
    assert x1[1] * SCALE == pytest.approx(0.125 * (1 - share * math.exp(-74 / 20)),
                                          rel=1e-12)


@pytest.mark.parametrize("which, index", [("first", 1), ("second", 2)])
def test_clipping(which, index):
    free = model.trace(model.ideal(), model.tone(8192))[index]
    clipped = model.trace(with_stage(model.ideal(), which, swing=0.1), model.tone(8192))[index]
    assert np.max(np.abs(free)) > 0.5
    assert np.max(np.abs(clipped)) == pytest.approx(0.2, abs=1e-15)
    assert np.sum(np.abs(clipped) == 0.2) > 10


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
INPUT_OFFSETS = [("ota1", 2e-3), ("ota1", -2e-3), ("injection", 2e-3), ("injection", -2e-3)]


def with_offset(loop, where, offset):
    if where == "ota1":
        return with_stage(loop, "first", offset=offset)
    return dataclasses.replace(loop, injection=offset)


@pytest.mark.parametrize("where, offset", INPUT_OFFSETS)
@pytest.mark.parametrize("resonator", [True, False])
@pytest.mark.parametrize("value", [0.1, -0.3, 0.37])
def test_input_offset(where, offset, resonator, value):
    count = 8192
    loop = with_offset(model.ideal(resonator), where, offset)
    bits, x1, x2, _ = model.trace(loop, np.full(64 + count + 1, value))
    mean = model.mean_fs(bits, 64, count)

    # bits alone: 0.4% FS within two bits, because a finite record also
    # carries the change of x1 over it, (x1 change) / (k1 N), up to 1.76 bits
    assert mean - value == pytest.approx(offset / SCALE, abs=2 * 2 / count)

    # with that change and the resonator's charge taken out the shift is exact;
    # the OTA offset also reaches the node through Cg
    k1, g = loop.first.ratio, loop.resonator
    through = (1 + g / k1) if where == "ota1" else 1.0
    drift = (x1[64 + count] - x1[64]) / (k1 * count) + g * np.mean(x2[64:64 + count]) / k1
    assert mean == pytest.approx(value + through * offset / SCALE - drift, abs=1e-9)


def test_input_offset_sign():
    low = dc(with_offset(model.ideal(), "ota1", -2e-3), 0.2, count=8192)
    high = dc(with_offset(model.ideal(), "ota1", 2e-3), 0.2, count=8192)
    assert high - low == pytest.approx(0.008, abs=4 / 8192)


@pytest.mark.parametrize("offset", [10e-3, -10e-3])
@pytest.mark.parametrize("value", [0.1, -0.3])
def test_second_offset(offset, value):
    # x2 stays bounded, so x1 settles about -o2, and the first integrator
    # keeps the bit-stream mean
    count = 8192
    loop = with_stage(model.ideal(resonator=False), "second", offset=offset)
    bits, x1, _, _ = model.trace(loop, np.full(64 + count, value))
    assert np.mean(x1[64:]) == pytest.approx(-offset / SCALE, abs=2 * 0.8 / (0.5 * count))
    assert model.mean_fs(bits, 64, count) == pytest.approx(value, abs=2 * 2 / count)


@pytest.mark.parametrize("offset", [0.1, -0.1])
@pytest.mark.parametrize("resonator", [True, False])
@pytest.mark.parametrize("value", [0.1, -0.3, 0.37])
def test_comparator_offset(offset, resonator, value):
    # the integrators move the comparator input by -offset on average
    count = 8192
    base = model.ideal(resonator)
    _, _, _, free = model.trace(base, np.full(64 + count, value))
    bits, _, _, sums = model.trace(dataclasses.replace(base, comparator_offset=offset),
                                   np.full(64 + count, value))
    assert np.mean(sums[64:]) - np.mean(free[64:]) == pytest.approx(-offset, abs=0.025)
    if not resonator:
        assert model.mean_fs(bits, 64, count) == pytest.approx(value, abs=2 * 2 / count)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def recovered_noise(loop, seed, cycles=65536):
    # with ideal integrators x1' - x1 - k1 (u - v) + g x2 is k1 times the noise
    inputs = np.full(cycles + 1, 0.1)
    bits, x1, x2, _ = model.trace(loop, inputs, seed)
    k1, g = loop.first.ratio, loop.resonator
    step = x1[1:] - x1[:-1] - k1 * (inputs[:-1] - bits[:-1]) + g * x2[:-1]
    return step / k1 * SCALE


@pytest.mark.parametrize("cs1, kelvin, ota", [(2e-12, 300.15, 0.0), (1.8e-12, 398.15, 0.0),
                                              (2e-12, 300.15, 5e-6)])
def test_noise_variance(cs1, kelvin, ota):
    loop = dataclasses.replace(model.ideal(), cs1=cs1, temperature=kelvin, ota_noise=ota)
    noise = recovered_noise(loop, seed=3)
    expected = 4 * 1.380649e-23 * kelvin / cs1 + ota ** 2 * 125
    assert np.var(noise) == pytest.approx(expected, rel=0.03)
    assert abs(np.mean(noise)) < 4 * math.sqrt(expected / noise.size)


def test_noise_in_band():
    # kT/C of 2 pF at 300.15 K is 8.14 uVrms in band, as the noise budget has it
    ktc, ota = model.noise_shares(dataclasses.replace(model.ideal(), ota_noise=5e-6))
    assert ktc == pytest.approx(8.14e-6, rel=2e-3)
    assert ota == 5e-6

    # a tone record with 50 uVrms of OTA noise: the SNDR follows its in-band power
    loop = dataclasses.replace(model.ideal(), ota_noise=50e-6)
    ktc, ota = model.noise_shares(loop)
    # white noise in the 253 noise bins of 2^15
    measured_share = 253 / (65536 / 2) * 125
    expected = 10 * math.log10(0.125 / ((ktc ** 2 + ota ** 2) * measured_share / SCALE ** 2))
    ratios = [10 ** (-sndr.sndr_db(model.tone_record(loop, seed)) / 10) for seed in range(1, 5)]
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.6)


def test_noise_seed():
    loop = dataclasses.replace(model.ideal(), ota_noise=5e-6)
    inputs = model.tone(4096)
    first = model.run(loop, inputs, seed=1)
    assert np.array_equal(first, model.run(loop, inputs, seed=1))
    assert not np.array_equal(first, model.run(loop, inputs, seed=2))
    quiet = model.run(loop, inputs)
    assert np.array_equal(quiet, model.run(model.ideal(), inputs))
    assert not np.array_equal(first, quiet)


def test_describe_says_noise_estimate():
    text = model.describe(dataclasses.replace(model.ideal(), ota_noise=5e-6))
    assert ".noise estimate" in text
    assert "kT/C = 8.14" in text


# ----------------------------------------------------------------------------
# Capacitor mismatch
# ----------------------------------------------------------------------------
def test_mismatch_draw():
    loop = model.ideal()
    assert model.mismatch(loop, 0.0, 5) == loop
    assert model.mismatch(loop, 0.01, 5) == model.mismatch(loop, 0.01, 5)
    assert model.mismatch(loop, 0.01, 5) != model.mismatch(loop, 0.01, 6)


def test_mismatch_spread():
    # each plate of area A gets matching / sqrt(A / 1 um2), and the
    # differential ratio averages both sides
    loop = model.ideal()
    draws = [model.mismatch(loop, 0.01, seed) for seed in range(3000)]
    first = np.array([draw.first.ratio for draw in draws]) / loop.first.ratio
    resonator = np.array([draw.resonator for draw in draws]) / loop.resonator
    adder = np.array([draw.adder[0] for draw in draws])

    def sigma(*names):
        return math.sqrt(sum((0.01 / (model.SIZES[name][0] * 1e6)) ** 2 for name in names) / 2)

    assert np.std(first) == pytest.approx(sigma("cs1", "cf1"), rel=0.06)
    assert np.std(resonator) == pytest.approx(sigma("cg", "cf1"), rel=0.06)
    assert np.std(adder) == pytest.approx(sigma("cu"), rel=0.06)
    assert abs(np.mean(first) - 1) < 4 * sigma("cs1", "cf1") / math.sqrt(3000)


def test_mismatch_keeps_measured_values():
    loop = with_stage(model.ideal(), "first", ratio=0.48, parasitic=0.3, gain=400.0)
    drawn = model.mismatch(loop, 0.01, 2)
    assert drawn.first.gain == 400.0
    assert drawn.first.ratio == pytest.approx(0.48, rel=2e-3)
    assert drawn.first.parasitic == pytest.approx(0.3, rel=2e-3)
    assert drawn.cs1 == pytest.approx(loop.cs1, rel=2e-3)


# ----------------------------------------------------------------------------
# Inputs and speed
# ----------------------------------------------------------------------------
def test_bad_inputs():
    loop = model.ideal()
    with pytest.raises(model.ModelError):
        model.run(loop, [0.1, math.nan])
    with pytest.raises(model.ModelError):
        model.run(loop, [])
    with pytest.raises(model.ModelError):
        model.run(with_stage(loop, "first", gain=0.0), [0.1])
    with pytest.raises(model.ModelError):
        model.run(dataclasses.replace(loop, resonator=3.0), np.zeros(4000))
    with pytest.raises(model.ModelError):
        model.mean_fs(np.ones(10), 5, 6)
    with pytest.raises(model.ModelError):
        model.mean_fs(np.zeros(10), 0, 10)
    assert model.mean_fs(np.array([1, 1, -1, 1], dtype=np.int8), 1, 3) == pytest.approx(1 / 3)


def test_every_effect_within_time():
    first = model.Stage(ratio=0.49, parasitic=0.4, gain=400.0, slew=10e6, tau=10e-9,
                        swing=0.45, offset=1e-3)
    second = model.Stage(ratio=0.51, parasitic=0.3, gain=300.0, slew=5e6, tau=8e-9,
                         swing=0.45, offset=-2e-3)
    loop = dataclasses.replace(model.ideal(), first=first, second=second, window=76e-9,
                               comparator_offset=5e-3, injection=0.3e-3, cs1=1.8e-12,
                               temperature=398.15, ota_noise=5e-6)
    loop = model.mismatch(loop, 0.01, 1)
    inputs = np.concatenate((model.tone()[-64:], model.tone()))
    start = time.process_time()
    bits = model.run(loop, inputs, seed=1)
    elapsed = time.process_time() - start
    assert elapsed < 5.0
    assert bits.dtype == np.int8 and bits.size == 65600
    assert 70 < sndr.sndr_db(bits[64:]) < 88
