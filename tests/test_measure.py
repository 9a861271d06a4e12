# ------------------------------------------------------------------
# test_measure.py    known answers for the waveform measurements
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from measure import (PERIOD, MeasureError, cycle_means, cycle_peak_to_peak, full_scale_v, late_mean,
                     level_behind_tail, nonlinearity_pct, read_wrdata, settled_value, windows)


def square(time, mean, amplitude):
    phase = np.mod(time, PERIOD) < PERIOD / 2
    return mean + np.where(phase, amplitude, -amplitude)


def test_cycle_means_reject_the_square_wave():
    time = np.linspace(0, 40e-6, 40001)
    _, means = cycle_means(time, square(time, 0.25, 0.3), 4e-6, 20e-6)
    assert len(means) == 8
    assert np.allclose(means, 0.25, atol=1e-4)


def test_cycle_means_need_a_whole_cycle():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        cycle_means(time, time, 1e-6, 2.5e-6)


def test_cycle_peak_to_peak_takes_the_largest_cycle():
    time = np.linspace(0, 20e-6, 20001)
    amplitude = np.where(time < 10e-6, 0.002, 0.005)
    wave = 0.3 + amplitude * np.sin(2 * np.pi * time / PERIOD)
    assert cycle_peak_to_peak(time, wave, 0.0, 20e-6) == pytest.approx(0.010, rel=1e-3)
    assert cycle_peak_to_peak(time, wave[::-1], 0.0, 20e-6) == pytest.approx(0.010, rel=1e-3)
    assert cycle_peak_to_peak(time, wave, 0.0, 10e-6) == pytest.approx(0.004, rel=1e-3)


def test_cycle_peak_to_peak_outside_the_record_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        cycle_peak_to_peak(time, time, 6e-6, 12e-6)
    with pytest.raises(MeasureError):
        cycle_peak_to_peak(time, time, 1e-6, 2.5e-6)


def test_settled_value_extrapolates_the_tail():
    time = np.linspace(0, 120e-6, 120001)
    final, step, tau = 0.2125, -0.05, 15.9e-6
    wave = final + step * np.exp(-time / tau) + square(time, 0, 0.01)
    level, found = settled_value(time, wave, 20e-6, 100e-6)
    assert abs(level - final) < 2e-5
    assert found == pytest.approx(tau, rel=0.05)


def test_settled_value_on_a_flat_record():
    time = np.linspace(0, 60e-6, 6001)
    level, _ = settled_value(time, np.full_like(time, -0.031), 10e-6, 50e-6)
    assert level == pytest.approx(-0.031, abs=1e-9)


def test_nonlinearity_of_a_known_bow():
    x = [-1, -0.5, 0, 0.5, 1]
    y = [0.45 * v + 0.009 * v * v for v in x]
    worst, slope, offset = nonlinearity_pct(x, y)
    assert worst == pytest.approx(100 * 0.0045 / 0.459, rel=1e-6)
    assert slope == pytest.approx(0.45)
    assert offset == pytest.approx(0.0045)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_nonlinearity_picks_the_larger_deviation_in_either_order(order, sign):
    x = np.array([-1, -0.5, 0, 0.5, 1])
    bump = sign * np.array([0, 0.002, 0, -0.004, 0])
    worst, _, _ = nonlinearity_pct(x[::order], (0.4 * x + bump)[::order])
    assert worst == pytest.approx(100 * 0.003 / 0.4, rel=1e-6)


def test_full_scale_must_be_positive():
    with pytest.raises(MeasureError):
        full_scale_v([-1, 0, 1], [0.45, 0, -0.45])
    with pytest.raises(MeasureError):
        full_scale_v([-1, -0.5, 0.5], [0, 1, 2])


def test_windows_follow_the_sensor_steps():
    time = np.linspace(0, 100e-6, 1001)
    count = np.where(time < 40e-6, 2, np.where(time < 70e-6, 4, 0)).astype(float)
    found = windows(time, count, 30e-6)
    assert [k for k, _, _ in found] == [2, 4, 0]
    assert found[0][1] == pytest.approx(30e-6)
    assert found[1][1] == pytest.approx(40e-6)


def test_windows_end_at_their_own_last_sample():
    time = 1e-6 * np.arange(50) + 1e-9
    count = np.where(time < 20.5e-6, 2, 4).astype(float)
    found = windows(time, count, 0.0)
    assert found[0][2] == pytest.approx(20e-6, abs=2e-9)
    assert found[1][1] == pytest.approx(21e-6, abs=2e-9)
    assert found[1][2] == pytest.approx(49e-6, abs=2e-9)


def test_read_wrdata_rejects_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 2\n1e-6 1.5 1e-6 2.5\n")
    time, wave = read_wrdata(good, ["a", "b"])
    assert list(wave["b"]) == [2, 2.5]
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 2\n1e-6 x 1e-6 2.5\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, ["a", "b"])
    with pytest.raises(MeasureError):
        read_wrdata(good, ["a", "b", "c"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", ["a", "b"])


# ------------------------------------------------------------------
# Levels of a first-order record
# ------------------------------------------------------------------
def relaxing(levels, tau=19.4e-6, start=-0.4e-3, step=10e-9):
    """(time, value) for levels: (level, duration) from the state 'start' at t = 0."""
    pieces, state, origin = [], start, 0.0
    for level, duration in levels:
        t = np.arange(0, duration, step)
        pieces.append((origin + t, level + (state - level) * np.exp(-t / tau)))
        state = level + (state - level) * np.exp(-duration / tau)
        origin += duration
    return np.concatenate([p[0] for p in pieces]), np.concatenate([p[1] for p in pieces])


def test_level_behind_tail_skips_the_first_period():
    # a fast 5 us step in the first period, then the 19.4 us tail
    time, value = relaxing([(1.2e-3, 60e-6)], start=1e-3)
    value = value - 0.1e-3 * np.exp(-time / 2e-6)
    level, tail, residual = level_behind_tail(time, value, 0, 60e-6 - 10e-9, 19.4e-6, 10e-6)
    assert level == pytest.approx(1.2e-3, abs=2e-7)
    # the tail's mean over the second period
    assert tail == pytest.approx(-0.2e-3 * 19.4 / 10 * (np.exp(-10 / 19.4) - np.exp(-20 / 19.4)), abs=1e-6)
    assert residual < 1e-7


def test_level_behind_tail_with_twice_the_tau_misreads_the_level():
    time, value = relaxing([(1.2e-3, 60e-6)], start=1e-3)
    level, _, residual = level_behind_tail(time, value, 0, 60e-6 - 10e-9, 38.8e-6, 10e-6)
    assert abs(level - 1.2e-3) > 10e-6
    assert residual > 1e-7


def test_level_behind_tail_needs_a_time_constant_and_four_periods():
    time, value = relaxing([(1e-3, 60e-6)])
    with pytest.raises(MeasureError):
        level_behind_tail(time, value, 0, 59e-6, 0.0, 10e-6)
    with pytest.raises(MeasureError):
        level_behind_tail(time, value, 0, 39e-6, 19.4e-6, 10e-6)


def test_late_mean_counts_back_from_the_end_and_needs_three_periods():
    time = np.arange(0, 100e-6, 10e-9)
    value = np.where(time < 60e-6, 1.0, 2.0) + 0.1 * np.sin(2 * np.pi * 100e3 * time)
    mean, spread = late_mean(time, value, 65e-6, 99.9e-6, 10e-6)
    assert mean == pytest.approx(2.0, abs=1e-6)
    assert spread < 1e-6
    with pytest.raises(MeasureError):
        late_mean(time, value, 75e-6, 99.9e-6, 10e-6)
