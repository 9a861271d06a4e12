# ------------------------------------------------------------------
# test_channel_post.py    channel figures from a synthetic record
# ------------------------------------------------------------------
import json
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import channel_post
from measure import MeasureError

VDD = 1.8
TAU = 15.9e-6


TRIALS = [(30e-6, 32, 0.004), (48e-6, 48, -0.0104)]


def record(path, steps, code=37, offset=0.0, gain=0.45, bow=0.0, ripple_shift=(0.0, 0.0), done=140e-6,
           trials=TRIALS, tail=90e-6):
    """steps: list of (start time, segments of 4, ripple state); trials: (strobe time, code, residue)."""
    time = np.arange(0, steps[-1][0] + tail, 10e-9)
    segments = np.zeros_like(time)
    state = np.zeros_like(time)
    diff = np.zeros_like(time)
    level, previous = 0.0, 0.0
    for start, k, st in steps:
        x = k / 2 - 1
        target = offset + gain * x + bow * x * x + (ripple_shift[st - 1] if st else 0.0)
        at = time >= start
        segments[at] = k
        state[at] = st
        begin = max(start, done)
        after = time >= begin
        diff[after] = target + (previous - target) * np.exp(-(time[after] - begin) / TAU)
        previous = target
    diff += 0.02 * np.sin(2 * np.pi * 500e3 * time)
    bits = np.full_like(time, code)
    strobe = np.zeros_like(time)
    for number, (at, trial_code, residue) in enumerate(trials):
        begin = trials[number - 1][0] if number else 12e-6
        held = (time > begin) & (time <= at + 1e-6)
        diff[held] = residue
        bits[held] = trial_code
        strobe[(time > at) & (time <= at + 1e-6)] = VDD
    rst_n = np.where(time > 10e-6, VDD, 0.0)
    cal_done = np.where(time > done, VDD, 0.0)
    power = np.full_like(time, 0.6e-3)
    columns = []
    for wave in (diff, cal_done, rst_n, segments, state, power, bits, strobe):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def run(tmp_path, mode, capsys):
    channel_post.main([mode, "--segments", "4", "--data", str(tmp_path / "wave.dat"), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_channel_offset_power_and_time(tmp_path, capsys):
    record(tmp_path / "wave.dat", [(0, 2, 0), (240e-6, 4, 0)], code=37, offset=0.0009)
    got = run(tmp_path, "channel", capsys)
    assert got["offset_pct"] == pytest.approx(0.2, abs=0.005)
    # residue at code 32.5 in operation units: 0.004 - 0.5 * 0.0144 / 16, times Rint Cint / 16 us
    assert got["offset_before_pct"] == pytest.approx(100 * 0.00355 * (15.9 / 16) / 0.45, rel=0.01)
    assert got["rint_cint_us"] == pytest.approx(15.9, rel=0.01)
    assert got["full_scale_mv"] == pytest.approx(450, abs=0.1)
    assert got["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert got["cal_time_us"] == pytest.approx(130, abs=0.05)
    assert got["code"] == 37
    # 20 mV sine on the record
    assert got["out_ripple_mvpp"] == pytest.approx(40.0, rel=0.01)


def test_transfer_bow(tmp_path, capsys):
    steps = [(0, 0, 0), (240e-6, 1, 0), (330e-6, 2, 0), (420e-6, 3, 0), (510e-6, 4, 0)]
    record(tmp_path / "wave.dat", steps, bow=0.009)
    got = run(tmp_path, "transfer", capsys)
    assert got["nonlinearity_pct"] == pytest.approx(100 * 0.0045 / 0.459, rel=0.01)
    assert got["out_mv_xm1_000"] == pytest.approx(-450 + 9, abs=0.1)
    points = json.loads((tmp_path / "points.json").read_text())
    assert [p["x"] for p in points["points"]] == [-1, -0.5, 0, 0.5, 1]


@pytest.mark.parametrize("mode", ["channel", "ripple"])
@pytest.mark.parametrize("text", ["0 1 0 2 0 3\n", "0 1 0 2 0 3\n0 1 0 2 nan 3\n"])
def test_missing_and_garbled_records_fail(tmp_path, mode, text):
    with pytest.raises(MeasureError):
        channel_post.main([mode, "--segments", "4", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8"])
    (tmp_path / "wave.dat").write_text(text)
    with pytest.raises(MeasureError):
        channel_post.main([mode, "--segments", "4", "--data", str(tmp_path / "wave.dat"), "--vdd", "1.8"])


@pytest.mark.parametrize("trials", [TRIALS[:1], [(30e-6, 16, 0.004), (48e-6, 24, -0.01)]])
def test_a_search_that_does_not_start_at_mid_code_fails(tmp_path, trials):
    record(tmp_path / "wave.dat", [(0, 2, 0), (240e-6, 4, 0)], trials=trials)
    with pytest.raises(MeasureError):
        channel_post.main(["channel", "--segments", "4", "--data", str(tmp_path / "wave.dat"), "--vdd", "1.8"])


def test_a_calibration_that_never_ends_fails(tmp_path):
    record(tmp_path / "wave.dat", [(0, 2, 0), (240e-6, 4, 0)], done=1.0)
    with pytest.raises(MeasureError):
        channel_post.main(["channel", "--segments", "4", "--data", str(tmp_path / "wave.dat"), "--vdd", "1.8"])


def test_the_command_exits_non_zero_on_failure(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "channel_post.py"), "channel",
                             "--segments", "4", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8"],
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("error", [0.002, -0.002])
def test_windows_compare_the_fit_with_the_late_mean(tmp_path, error):
    # a step that comes after the first 65 us is missed by the fit and kept by the late mean
    steps = [(0, 0, 0), (300e-6, 2, 0), (470e-6, 4, 0)]
    record(tmp_path / "wave.dat", steps, gain=0.4, tail=160e-6)
    time, wave = channel_post.read_wrdata(str(tmp_path / "wave.dat"), channel_post.NAMES)
    wave["diff"] = wave["diff"] + np.where(time > 470e-6 + 70e-6, error, 0.0)
    rows, found = channel_post.window_check(time, wave, 4, 140e-6)
    assert [r["x"] for r in rows] == [-1, 0, 1]
    assert found["fit_error_x"] == 1
    # the late mean keeps about exp(-7) of the 0.2 V step, hence the tolerance
    assert found["fit_error_pct"] == pytest.approx(-100 * error / (0.4 + error), abs=0.05)
    assert found["full_scale_mv"] == pytest.approx(1e3 * (0.4 + error), abs=0.05)
    assert found["tau_max_us"] == pytest.approx(15.9, rel=0.02)


def test_windows_shorter_than_seven_tau_fail(tmp_path):
    record(tmp_path / "wave.dat", [(0, 2, 0), (220e-6, 4, 0)])
    time, wave = channel_post.read_wrdata(str(tmp_path / "wave.dat"), channel_post.NAMES)
    with pytest.raises(MeasureError):
        channel_post.window_check(time, wave, 4, 140e-6)


# ------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------
RIPPLE_TAU = 19.4e-6
RIPPLE_FS = 0.33


def ripple_record(path, shifts, spans, tail=-0.0005, done=152e-6, step=20e-9):
    """Exact first-order response with Rint Cint RIPPLE_TAU from calibration on.

    spans: (start, segments of 4, ripple state) with the last at x = 1. tail is the
    output's distance from the quiet x = 0 level when calibration ends. A 500 kHz tone
    rides on the output throughout, and under ripple a 100 kHz and a 3.3 MHz one, which
    vanish over whole 10 us periods only.
    """
    end = spans[-1][0] + 60e-6
    time = np.arange(0, end, step)
    segments, state, target = (np.zeros_like(time) for _ in range(3))
    for start, k, st in spans:
        at = time >= start
        segments[at] = k
        state[at] = st
        target[at] = RIPPLE_FS * (k / 2 - 1) + (shifts[st - 1] if st else 0.0)
    diff = np.zeros_like(time)
    decay = np.exp(-step / RIPPLE_TAU)
    level = tail
    for i, t in enumerate(time):
        if t >= done:
            level = target[i] + (level - target[i]) * decay
        diff[i] = level
    beat = 0.3e-3 * np.sin(2 * np.pi * 100e3 * time) + 20e-3 * np.sin(2 * np.pi * 3.3e6 * time)
    diff += 20e-3 * np.sin(2 * np.pi * 500e3 * time) + np.where(state > 0, beat, 0.0)
    zeros = np.zeros_like(time)
    cal_done = np.where(time > done, VDD, 0.0)
    rst_n = np.where(time > 20e-6, VDD, 0.0)
    columns = []
    for wave in (diff, cal_done, rst_n, segments, state, zeros, np.full_like(time, 40.0), zeros):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


BENCH_SPANS = [(0, 2, 0), (330e-6, 2, 1), (390e-6, 2, 2), (450e-6, 2, 0), (450.5e-6, 4, 0)]
EARLY_SPANS = [(0, 2, 0), (211.2e-6, 2, 1), (271.2e-6, 2, 2), (331.2e-6, 2, 0), (331.5e-6, 4, 0)]
LONG_SPANS = [(0, 2, 0), (330e-6, 2, 1), (500e-6, 2, 2), (670e-6, 2, 0), (670.5e-6, 4, 0)]


@pytest.mark.parametrize("mode, spans", [("ripple", BENCH_SPANS), ("ripple-settled", LONG_SPANS)])
@pytest.mark.parametrize("shifts", [(-0.0002, 0.0001), (0.0001, -0.0002)])
def test_ripple_shift_of_each_phase_and_the_worse(tmp_path, capsys, mode, spans, shifts):
    ripple_record(tmp_path / "wave.dat", shifts, spans)
    got = run(tmp_path, mode, capsys)
    worse = min(shifts)
    assert got["shift_phase1_pct"] == pytest.approx(100 * shifts[0] / RIPPLE_FS, abs=0.002)
    assert got["shift_phase2_pct"] == pytest.approx(100 * shifts[1] / RIPPLE_FS, abs=0.002)
    assert got["shift_pct"] == pytest.approx(100 * worse / RIPPLE_FS, abs=0.002)
    assert got["full_scale_mv"] == pytest.approx(1e3 * RIPPLE_FS, rel=0.002)
    assert got["rint_cint_us"] == pytest.approx(19.4, rel=0.01)


def test_ripple_reference_waits_out_the_calibration_tail(tmp_path, capsys):
    # 5 mV of tail at the end of calibration would read as 1.5 % FS; 4 uV are left at
    # 290 us, where the reference's four whole periods start
    ripple_record(tmp_path / "wave.dat", (0.0, 0.0), BENCH_SPANS, tail=-0.005)
    got = run(tmp_path, "ripple", capsys)
    assert got["shift_phase1_pct"] == pytest.approx(0.0, abs=0.002)
    assert got["shift_phase2_pct"] == pytest.approx(0.0, abs=0.002)
    assert got["spread_quiet_uv"] < 5.0
    assert got["fit_rms_phase1_uv"] < 3.0


@pytest.mark.parametrize("mode, spans", [("ripple", EARLY_SPANS), ("ripple-settled", BENCH_SPANS)])
def test_ripple_levels_need_seven_tau(tmp_path, mode, spans):
    ripple_record(tmp_path / "wave.dat", (0.0, 0.0), spans)
    with pytest.raises(MeasureError):
        channel_post.main([mode, "--segments", "4", "--data", str(tmp_path / "wave.dat"), "--vdd", str(VDD)])


@pytest.mark.parametrize("spans", [BENCH_SPANS[:2] + BENCH_SPANS[3:], BENCH_SPANS[:4]])
def test_ripple_record_without_a_phase_or_the_full_scale_fails(tmp_path, spans):
    ripple_record(tmp_path / "wave.dat", (0.0, 0.0), spans)
    with pytest.raises(MeasureError):
        channel_post.main(["ripple", "--segments", "4", "--data", str(tmp_path / "wave.dat"), "--vdd", str(VDD)])
