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


def record(path, steps, code=37, offset=0.0, gain=0.45, bow=0.0, ripple_shift=(0.0, 0.0), done=140e-6):
    """steps: list of (start time, segments of 4, ripple state)."""
    time = np.arange(0, steps[-1][0] + 90e-6, 10e-9)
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
    rst_n = np.where(time > 10e-6, VDD, 0.0)
    cal_done = np.where(time > done, VDD, 0.0)
    power = np.full_like(time, 0.6e-3)
    bits = np.full_like(time, code)
    columns = []
    for wave in (diff, cal_done, rst_n, segments, state, power, bits):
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
    assert got["offset_before_pct"] == pytest.approx(0.2 - 5 * 0.2, abs=0.005)
    assert got["full_scale_mv"] == pytest.approx(450, abs=0.1)
    assert got["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert got["cal_time_us"] == pytest.approx(130, abs=0.05)
    assert got["code"] == 37


def test_transfer_bow(tmp_path, capsys):
    steps = [(0, 0, 0), (240e-6, 1, 0), (330e-6, 2, 0), (420e-6, 3, 0), (510e-6, 4, 0)]
    record(tmp_path / "wave.dat", steps, bow=0.009)
    got = run(tmp_path, "transfer", capsys)
    assert got["nonlinearity_pct"] == pytest.approx(100 * 0.0045 / 0.459, rel=0.01)
    assert got["out_mv_xm1_000"] == pytest.approx(-450 + 9, abs=0.1)
    points = json.loads((tmp_path / "points.json").read_text())
    assert [p["x"] for p in points["points"]] == [-1, -0.5, 0, 0.5, 1]


@pytest.mark.parametrize("shifts", [(0.0002, -0.0006), (-0.0006, 0.0002)])
def test_ripple_keeps_the_worse_phase_with_its_sign(tmp_path, capsys, shifts):
    steps = [(0, 2, 0), (200e-6, 2, 1), (290e-6, 2, 2), (380e-6, 4, 0)]
    record(tmp_path / "wave.dat", steps, ripple_shift=shifts)
    got = run(tmp_path, "ripple", capsys)
    assert got["shift_pct"] == pytest.approx(100 * -0.0006 / 0.45, abs=0.003)
    assert got["shift_phase1_pct"] == pytest.approx(100 * shifts[0] / 0.45, abs=0.003)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        channel_post.main(["channel", "--segments", "4", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8"])
    (tmp_path / "wave.dat").write_text("0 1 0 2 0 3\n")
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
