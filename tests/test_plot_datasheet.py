# ------------------------------------------------------------------
# test_plot_datasheet.py    datasheet curves: known answers, bad inputs
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet as sheet
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQ = np.geomspace(1e3, 1e9, 241)


def write_pairs(path, scale, columns):
    table = np.column_stack([v for column in columns for v in (scale, column)])
    np.savetxt(path, table)


def loop(fu, pole):
    """Integrator with one more pole: |T| = 1 at fc, phase -90 - atan(f / pole)."""
    gain = fu / (1j * FREQ) / (1 + 1j * FREQ / pole)
    return 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def is_small_png(path):
    data = open(path, "rb").read()
    return data[:4] == b"\x89PNG" and len(data) < 100_000


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def test_crossing_of_a_sixty_degree_loop():
    pole = 10e6
    fc = pole * np.tan(np.radians(30))
    gain, phase = loop(fc * np.sqrt(1 + np.tan(np.radians(30)) ** 2), pole)
    found_fc, margin = sheet.crossing(FREQ, gain, phase)
    assert found_fc == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.5)


def test_crossing_takes_the_last_falling_one():
    gain, phase = loop(1e6, 1e9)
    bump = gain + 50 * np.exp(-np.log10(FREQ / 1e8) ** 2 / 0.01)
    found_fc, _ = sheet.crossing(FREQ, bump, phase)
    assert found_fc > 1e8


def test_crossing_needs_a_crossing():
    with pytest.raises(MeasureError):
        sheet.crossing(FREQ, np.full_like(FREQ, 10.0), np.full_like(FREQ, -90.0))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_state_of_each_amplifier(swap):
    margins = {"ca_op": 69.7, "ca_rst": 64.0, "int_op": 80.1, "int_rst": 72.9}
    if swap:
        margins = {"ca_op": 64.0, "ca_rst": 69.7, "int_op": 72.9, "int_rst": 80.1}
    worst = sheet.worst_states(margins)
    assert worst == ({"sam_ca": "ca_op", "sam_integ": "int_op"} if swap
                     else {"sam_ca": "ca_rst", "sam_integ": "int_rst"})


def test_loop_gain_file_and_plot(tmp_path):
    columns = []
    for fu, pole in ((15e6, 40e6), (14e6, 40e6), (3e6, 20e6), (3.5e6, 10e6)):
        columns.extend(loop(fu, pole))
    write_pairs(tmp_path / "loop_gain.dat", FREQ, columns)
    _, states = sheet.loop_states(tmp_path / "loop_gain.dat")
    assert states["int_rst"]["pm"] < states["int_op"]["pm"]
    assert states["ca_op"]["fc"] > states["int_op"]["fc"]
    sheet.plot_loop_gain(tmp_path, tmp_path / "loop.png")
    assert is_small_png(tmp_path / "loop.png")


def test_loop_gain_file_with_missing_columns(tmp_path):
    write_pairs(tmp_path / "loop_gain.dat", FREQ, loop(1e6, 1e7))
    with pytest.raises(MeasureError):
        sheet.plot_loop_gain(tmp_path, tmp_path / "loop.png")


# ------------------------------------------------------------------
# Supply gain
# ------------------------------------------------------------------

def test_supply_gain_at_500k(tmp_path):
    freq = np.geomspace(1e4, 1e7, 61)
    rising = -40 + 10 * np.log10(freq / 1e4)
    write_pairs(tmp_path / "psrr_ca.dat", freq, [rising, rising - 3])
    _, _, at = sheet.psrr_cases(tmp_path / "psrr_ca.dat")
    assert at["code63"] == pytest.approx(-40 + 10 * np.log10(50), abs=1e-6)
    assert at["code0"] == pytest.approx(at["code63"] - 3, abs=1e-6)
    sheet.plot_psrr(tmp_path, tmp_path / "psrr.png")
    assert is_small_png(tmp_path / "psrr.png")


@pytest.mark.parametrize("first, second, worst", [(-36.3, -37.7, "code63"), (-37.7, -36.3, "code0")])
def test_worst_supply_gain_is_the_highest(first, second, worst):
    assert sheet.worst_supply_gain({"code63": first, "code0": second}) == worst


def test_missing_supply_gain_file(tmp_path):
    with pytest.raises(MeasureError):
        sheet.plot_psrr(tmp_path, tmp_path / "psrr.png")


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

def calibration_wave(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    step = lambda at: np.where(time > at, 1.8, 0.0)
    strobe = sum(step(t) - step(t + 1e-6) for t in (5e-6, 30e-6, 50e-6, 70e-6))
    code = np.where(time < 20e-6, 0, np.where(time < 55e-6, 32, 40))
    wave = {"diff": 0.01 * np.sin(time * 1e6), "cal_done": step(75e-6), "rst_n": step(10e-6),
            "segments": np.where(time > 90e-6, 2.0, 1.0), "state": 0 * time,
            "power": 1e-3 + 0 * time, "code": code.astype(float), "strobe": strobe}
    write_pairs(tmp_path / "wave.dat", time, [wave[name] for name in sheet.CHANNEL_NAMES])
    return time, wave


def test_calibration_events(tmp_path):
    time, wave = calibration_wave(tmp_path)
    events = sheet.calibration_events(time, wave, 1.8)
    assert events["release"] == pytest.approx(10e-6, abs=2e-8)
    assert events["done"] == pytest.approx(75e-6, abs=2e-8)
    assert events["strobes"] == pytest.approx([30e-6, 50e-6, 70e-6], abs=2e-8)
    assert events["code"] == 40
    sheet.plot_calibration(tmp_path, tmp_path / "cal.png")
    assert is_small_png(tmp_path / "cal.png")


def test_calibration_without_cal_done(tmp_path):
    time, wave = calibration_wave(tmp_path)
    wave["cal_done"] = 0 * time
    with pytest.raises(MeasureError):
        sheet.calibration_events(time, wave, 1.8)


def test_garbled_channel_wave(tmp_path):
    (tmp_path / "wave.dat").write_text("0 0 0\n1e-6 0.1 nan\n")
    with pytest.raises(MeasureError):
        sheet.plot_calibration(tmp_path, tmp_path / "cal.png")


# ------------------------------------------------------------------
# Model linearity
# ------------------------------------------------------------------

@pytest.mark.parametrize("bow", [0.004, -0.004])
def test_deviation_of_a_known_bow(bow):
    # on the 41-point grid the mean of x^2 is 0.35, so x = +-1 deviates by 0.65 bow
    x = np.round(np.linspace(-1, 1, 41), 9)
    deviation, slope, _, full_scale = sheet.deviation_pct(x, 0.002 + 0.41 * x + bow * x * x)
    assert full_scale == pytest.approx(0.41 + bow)
    assert slope == pytest.approx(0.41)
    assert deviation[-1] == pytest.approx(100 * 0.65 * bow / (0.41 + bow), rel=1e-6)
    assert deviation[20] == pytest.approx(-100 * 0.35 * bow / (0.41 + bow), rel=1e-6)


def test_full_scale_interpolated_off_the_grid():
    x = np.linspace(-1, 1, 40)
    _, _, _, full_scale = sheet.deviation_pct(x, 0.41 * x)
    assert full_scale == pytest.approx(0.41, rel=1e-9)


def test_case_sweep_plots():
    x, y = sheet.read_sweep(os.path.join(CASES, "model_sweep.txt"))
    assert len(x) == 41 and x[20] == 0.0 and x[-1] == 1.0
    deviation, *_ = sheet.deviation_pct(x, y)
    assert deviation[-1] == pytest.approx(-100 * 0.65 * 0.0006 / 0.4094, rel=1e-6)


def test_case_sweep_png(tmp_path):
    sheet.plot_linearity(os.path.join(CASES, "model_sweep.txt"), tmp_path / "lin.png")
    assert is_small_png(tmp_path / "lin.png")


@pytest.mark.parametrize("text", [
    "",
    "x out\n0 0\n0.5 0.2\n1 0.4\n",
    "x out_v\n0 0\n0.5 oops\n1 0.4\n",
    "x out_v\n0 0 0\n0.5 0.2 0\n1 0.4 0\n",
    "x out_v\n-1 -0.4\n0 0\n0.5 0.2\n",
    "x out_v\n0 0\n1 0.4\n0.5 0.2\n",
])
def test_garbled_sweep(tmp_path, text):
    (tmp_path / "sweep.dat").write_text(text)
    with pytest.raises(MeasureError):
        sheet.read_sweep(tmp_path / "sweep.dat")


def test_missing_sweep(tmp_path):
    with pytest.raises(MeasureError):
        sheet.plot_linearity(tmp_path / "sweep.dat", tmp_path / "lin.png")


def test_offset_sweep_reads_and_plots(tmp_path):
    offset = np.round(np.arange(-3, 3.001, 0.05), 3)
    residual = 0.23 * (np.ceil(offset - 0.5) - offset)
    path = tmp_path / "offsets.dat"
    path.write_text("offset_lsb residual_pct\n" + "".join(f"{o} {r}\n" for o, r in zip(offset, residual)))
    read_offset, read_residual = sheet.read_offsets(path)
    assert len(read_offset) == 121 and read_residual[0] == pytest.approx(residual[0])
    sheet.plot_offsets(path, tmp_path / "offsets.png")
    assert is_small_png(tmp_path / "offsets.png")


@pytest.mark.parametrize("text", [
    "",
    "offset residual\n0 0\n1 0\n2 0\n",
    "offset_lsb residual_pct\n0 0\n1 nan\n2 0\n",
    "offset_lsb residual_pct\n0 0\n2 0\n1 0\n",
])
def test_garbled_offset_sweep(tmp_path, text):
    (tmp_path / "offsets.dat").write_text(text)
    with pytest.raises(MeasureError):
        sheet.read_offsets(tmp_path / "offsets.dat")
