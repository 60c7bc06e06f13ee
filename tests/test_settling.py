# ============================================================================
# test_settling.py  settling and start-up time measurement
# ============================================================================
import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from fenland import settling


def exponential(step, tau, start, stop, points=4000):
    time = [start + (stop - start) * k / points for k in range(points + 1)]
    values = [0.0 if t < start else step * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, values


def test_single_pole_settling():
    # 0.1% of a 0.3 V step with tau = 8 ns settles in 8 ns * ln(1000) relative to the end value
    tau = 8e-9
    time, values = exponential(0.3, tau, 0.0, 200e-9)
    final = values[-1]
    expected = tau * math.log(0.3 / (0.3e-3 - (0.3 - final)))
    measured = settling.settle_time(time, values, 0.3e-3, 0.0, 200e-9)
    assert measured == pytest.approx(expected, rel=2e-3)
    assert measured == pytest.approx(55.3e-9, rel=0.01)


def test_falling_step_same_time():
    tau = 8e-9
    time, values = exponential(-0.3, tau, 0.0, 200e-9)
    rising_time, rising = exponential(0.3, tau, 0.0, 200e-9)
    assert settling.settle_time(time, values, 0.3e-3, 0.0, 200e-9) == pytest.approx(
        settling.settle_time(rising_time, rising, 0.3e-3, 0.0, 200e-9))


def test_slower_step_is_longer():
    fast = exponential(0.3, 5e-9, 0.0, 200e-9)
    slow = exponential(0.3, 10e-9, 0.0, 200e-9)
    assert settling.settle_time(*slow, 0.3e-3, 0.0, 200e-9) > 1.9 * settling.settle_time(*fast, 0.3e-3, 0.0, 200e-9)


def test_ringing_counts_the_last_excursion():
    time = [k * 1e-9 for k in range(101)]
    values = [1.0] * 101
    values[40] = 1.01
    assert settling.last_outside(time, values, 1.0, 1e-3, 0.0, 100e-9) == pytest.approx(40.9e-9, rel=1e-3)


def test_unsettled_end_fails():
    time = [k * 1e-9 for k in range(11)]
    values = [0.0] * 10 + [1.0]
    with pytest.raises(settling.SettleError):
        settling.last_outside(time, values, 0.0, 0.1, 0.0, 10e-9)
    with pytest.raises(settling.SettleError):
        settling.settle_time(time, values, 0.1, 0.0, 20e-9)


def test_edges():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert settling.edges(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert settling.edges(time, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


# ----------------------------------------------------------------------------
# Held step
# ----------------------------------------------------------------------------
def held(step, tau, start=100e-9, stop=580e-9, base=0.15, drift=0.0, spacing=0.1e-9):
    count = round((stop + 10e-9) / spacing)
    time = [k * spacing for k in range(count + 1)]
    values = [base if t < start else
              base + step * (1 - math.exp(-(t - start) / tau)) + drift * (t - start) for t in time]
    return time, values


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_held_step_known_time(step):
    time, values = held(step, 9e-9)
    found = settling.held_step(time, values, 0.3e-3, 100e-9, 580e-9, 40e-9)
    assert found.settle == pytest.approx(9e-9 * math.log(1000), rel=2e-3)
    assert found.settle == pytest.approx(62.2e-9, rel=0.01)
    assert found.size == pytest.approx(step, rel=1e-6)
    assert found.initial == pytest.approx(0.15)
    assert found.final == pytest.approx(0.15 + step, rel=1e-6)
    assert abs(found.slope) < 1.0


def test_held_step_reads_past_the_phase():
    # the value at the end of a 78 ns phase is 3.8 mV short, against which the step seems settled
    time, values = held(0.3, 14e-9)
    assert settling.settle_time(time, values, 0.3e-3, 100e-9, 178e-9) < 78e-9
    found = settling.held_step(time, values, 0.3e-3, 100e-9, 580e-9, 40e-9)
    assert found.settle == pytest.approx(14e-9 * math.log(1000), rel=2e-3)


def test_held_step_drift_slope():
    time, values = held(0.3, 9e-9, drift=2e3)
    found = settling.held_step(time, values, 0.3e-3, 100e-9, 580e-9, 40e-9)
    assert found.slope == pytest.approx(2e3, rel=1e-3)
    assert found.slope * 1e-6 == pytest.approx(0.002)


def test_held_step_still_moving():
    slow = held(0.3, 100e-9)
    with pytest.raises(settling.SettleError):
        settling.held_step(*slow, 0.3e-3, 100e-9, 580e-9, 40e-9)
    drifting = held(-0.3, 9e-9, drift=-20e3)
    with pytest.raises(settling.SettleError):
        settling.held_step(*drifting, 0.3e-3, 100e-9, 580e-9, 40e-9)


def test_held_step_window():
    time, values = held(0.3, 9e-9)
    for start, stop, tail in [(580e-9, 100e-9, 40e-9), (100e-9, 700e-9, 40e-9),
                              (100e-9, 580e-9, 480e-9), (100e-9, 580e-9, 0.0)]:
        with pytest.raises(settling.SettleError):
            settling.held_step(time, values, 0.3e-3, start, stop, tail)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_held_step_garbled(time, values):
    with pytest.raises(settling.SettleError):
        settling.held_step(time, values, 0.1, 0.0, 1.0, 0.5)


def test_uneven_samples():
    # dense samples in the first tenth would pull an unweighted mean and fit down
    time = [k * 1e-3 for k in range(100)] + [0.1 + k * 0.1 for k in range(10)]
    values = [3.0 * t + 1.0 for t in time]
    assert settling.mean(time, values, 0.0, 1.0) == pytest.approx(2.5)
    assert settling.slope(time, values, 0.0, 1.0) == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# Bench post script
# ----------------------------------------------------------------------------
ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "settling_post.py"
CASES = ROOT / "tests" / "cases"
VDD = 1.2

spec = importlib.util.spec_from_file_location("settling_post", POST)
settling_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settling_post)


def bench_file(folder, step, tau, held_ns=None, toggle=False):
    """settling.txt as the bench writes it, x1 from 0.15 V at the rise of PH2E."""
    rise = settling_post.DELAY + settling_post.STEP_CYCLE * settling_post.PERIOD + 88e-9
    fall = rise + (78e-9 + settling_post.HOLD if held_ns is None else held_ns * 1e-9)
    time = [k * 10e-9 for k in range(round(rise / 10e-9) - 2)]
    time += [time[-1] + 10e-9 + k * 0.1e-9 for k in range(round((fall + 2e-9 - time[-1]) / 0.1e-9))]
    lines = []
    for t in time:
        x1 = 0.15 + (step * (1 - math.exp(-(t - rise) / tau)) if t > rise else 0.0)
        ph2e = VDD * min(max(0.5 + min(t - rise, fall - t) / 0.2e-9, 0.0), 1.0)
        d = VDD if toggle and t > rise + 200e-9 else 0.0
        lines.append(f"{t:.10e} {0.54 + x1 / 2:.10e} {t:.10e} {0.54 - x1 / 2:.10e} "
                     f"{t:.10e} {ph2e:.10e} {t:.10e} {d:.10e}\n")
    (folder / "settling.txt").write_text("".join(lines))


def post(folder, edge=1):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD),
                       SIGNOFF_EDGE=str(edge))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_post_known_step(tmp_path, step):
    bench_file(tmp_path, step, 9e-9)
    result, figures = post(tmp_path, edge=round(step / 0.3))
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(9 * math.log(1000), rel=1e-3)
    assert figures["step_v"] == pytest.approx(step, rel=1e-3)
    assert abs(figures["end_slope_mv_per_ns"]) < 1e-5


def test_post_slow_step_reads_long(tmp_path):
    bench_file(tmp_path, 0.3, 14e-9)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(14 * math.log(1000), rel=1e-3)
    assert figures["settle_ns"] > 90


@pytest.mark.parametrize("step, edge, change", [
    (0.3, 1, dict(tau=100e-9)),
    (0.3, 1, dict(tau=9e-9, held_ns=78)),
    (0.3, 1, dict(tau=9e-9, toggle=True)),
    (0.3, -1, dict(tau=9e-9)),
    (-0.3, 1, dict(tau=9e-9)),
    (0.15, 1, dict(tau=9e-9)),
    (0.0, 1, dict(tau=9e-9)),
])
def test_post_fails(tmp_path, step, edge, change):
    bench_file(tmp_path, step, **change)
    result, figures = post(tmp_path, edge)
    assert result.returncode != 0
    assert "settling_post:" in result.stderr
    assert "settle_ns" not in figures


def test_post_bad_file(tmp_path):
    result, _ = post(tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
    shutil.copy(CASES / "settling_garbled.txt", tmp_path / "settling.txt")
    result, figures = post(tmp_path)
    assert result.returncode != 0 and "settling_post:" in result.stderr
    assert not figures
