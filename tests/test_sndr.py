# ============================================================================
# test_sndr.py  SNDR of a coherent tone record
# ============================================================================
import math
import pathlib

import numpy as np
import pytest

from fenland import model, sndr

CASES = pathlib.Path(__file__).parent / "cases"
N = 65536


def sine(bin_, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(N) / N)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def expected_white(amplitude, sigma):
    """SNDR of a coherent tone in white noise, from the window's sums.

    The periodic Hann window has sum N/2 and sum of squares 3N/8, so its
    noise bandwidth is 1.5 bins, and the tone spreads over three bins with
    1.5 times the power of its centre bin. Noise falls in the 253 noise bins
    (3 to 262 less 48 to 54) and in the 7 signal bins.
    """
    total, squares = N / 2, 3 * N / 8
    assert N * squares / total ** 2 == 1.5
    tone = 1.5 * (amplitude * total / 2) ** 2
    per_bin = sigma ** 2 * squares
    return 10 * math.log10((tone + 7 * per_bin) / (253 * per_bin))


def mean_sndr(amplitude, sigma, seeds):
    # one record's noise power scatters by about 9% over 253 correlated
    # bins, so the noise-to-signal ratio is averaged over the seeds
    tone = sine(51, amplitude)
    ratios = []
    for seed in seeds:
        noise = sigma * np.random.default_rng(seed).standard_normal(N)
        ratios.append(10 ** (-sndr.sndr_db(tone + noise) / 10))
    return -10 * math.log10(np.mean(ratios))


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (1.0, 0.05)])
def test_white_noise(amplitude, sigma):
    expected = expected_white(amplitude, sigma)
    assert mean_sndr(amplitude, sigma, range(64)) == pytest.approx(expected, abs=0.2)


def test_white_noise_doubled():
    single = mean_sndr(0.5, 1e-3, range(64))
    double = mean_sndr(0.5, math.sqrt(2) * 1e-3, range(64))
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.05)
    assert double == pytest.approx(expected_white(0.5, math.sqrt(2) * 1e-3), abs=0.2)


def test_harmonic():
    record = sine(51, 0.5) + sine(153, 0.5e-4)
    assert sndr.sndr_db(record) == pytest.approx(80.0, abs=1e-6)
    record = sine(51, 0.5) + sine(153, 1e-4)
    assert sndr.sndr_db(record) == pytest.approx(20 * math.log10(5000), abs=1e-6)


@pytest.mark.parametrize("bin_, share", [
    (1, 0.0),         # DC bins 0 to 2
    (2, 1 / 6),       # bin 3 holds a side lobe
    (5, 1.0),
    (45, 1.0),
    (57, 1.0),
    (261, 1.0),
    (263, 1 / 6),     # bin 262 holds a side lobe
    (264, 0.0),
    (400, 0.0),
])
def test_band_edges(bin_, share):
    # a spur's three bins hold 1/6, 2/3 and 1/6 of its power
    record = sine(51, 0.5) + sine(bin_, 1e-4)
    figure = sndr.sndr_db(record)
    if share == 0.0:
        assert figure > 150
    else:
        assert figure == pytest.approx(20 * math.log10(5000) - 10 * math.log10(share), abs=1e-6)


def test_signal_edge():
    # a spur in bin 47 gives its upper side lobe to the signal bins
    record = sine(51, 0.5) + sine(47, 1e-4)
    expected = 10 * math.log10((0.5 ** 2 + 1e-4 ** 2 / 6) / (1e-4 ** 2 * 5 / 6))
    assert sndr.sndr_db(record) == pytest.approx(expected, abs=1e-6)


def test_ideal_loop_record():
    figure = sndr.sndr_db(model.tone_record(model.ideal()))
    assert 87.6 <= figure <= 88.6


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bin_", [60, 40, 47, 55])
def test_tone_in_wrong_bin(bin_):
    noise = 1e-3 * np.random.default_rng(1).standard_normal(N)
    with pytest.raises(ValueError):
        sndr.sndr_db(sine(bin_, 0.5) + noise)


@pytest.mark.parametrize("bin_", [48, 54])
def test_tone_at_signal_edge(bin_):
    # accepted, with one side lobe (1/6 of the power) outside the signal bins
    noise = 1e-9 * np.random.default_rng(1).standard_normal(N)
    assert sndr.sndr_db(sine(bin_, 0.5) + noise) == pytest.approx(10 * math.log10(5), abs=1e-6)


@pytest.mark.parametrize("points", [0, 1, N - 1, N + 1, 2 * N])
def test_wrong_length(points):
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones(points))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_not_finite(bad):
    record = sine(51, 0.5)
    record[1000] = bad
    with pytest.raises(ValueError):
        sndr.sndr_db(record)


def test_not_numeric():
    with pytest.raises(ValueError):
        sndr.sndr_db(["1"] * (N - 1) + ["one"])
    with pytest.raises(ValueError):
        sndr.sndr_db([None] * N)
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones((2, N // 2)))


def test_no_noise():
    with pytest.raises(ValueError):
        sndr.sndr_db(np.zeros(N))


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------
def test_record_round_trip(tmp_path):
    bits = model.tone_record(model.ideal())
    path = tmp_path / "record.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    read = sndr.read_record(path)
    assert np.array_equal(read, bits)
    assert sndr.sndr_db(read) == sndr.sndr_db(bits)


def test_short_record_reads_but_fails():
    values = sndr.read_record(CASES / "sndr_short.txt")
    assert values.tolist() == [1, -1, 1, 1, -1, 1, -1, -1]
    with pytest.raises(ValueError):
        sndr.sndr_db(values)


@pytest.mark.parametrize("name", ["sndr_missing.txt", "sndr_empty.txt", "sndr_garbled.txt",
                                  "sndr_nan.txt"])
def test_bad_record_file(name):
    with pytest.raises(ValueError):
        sndr.read_record(CASES / name)


def test_missing_file_is_missing():
    assert not (CASES / "sndr_missing.txt").exists()


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------
def test_worst_either_order():
    assert sndr.worst({"tt": 84.1, "fast_hot": 81.7}) == ("fast_hot", 81.7)
    assert sndr.worst({"fast_hot": 81.7, "tt": 84.1}) == ("fast_hot", 81.7)
    assert sndr.worst({"tt": 81.7, "fast_hot": 84.1}) == ("tt", 81.7)
    assert sndr.worst({"fast_hot": 84.1, "tt": 81.7}) == ("tt", 81.7)
    assert sndr.worst({"slow_cold": 90.0}) == ("slow_cold", 90.0)


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan, "fast_hot": 81.0},
                                     {"tt": "84", "fast_hot": 81.0}, {"tt": None}])
def test_worst_rejects(figures):
    with pytest.raises(ValueError):
        sndr.worst(figures)
