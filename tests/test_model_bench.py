# ------------------------------------------------------------------
# test_model_bench.py    model parameters and model runs
# ------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_bench
from measure import MeasureError

VDD = 1.8
PERIOD = 2e-6


def square(amplitude, drift=0.0, swap=False, stop=20e-6):
    """ca_out as a square of +-amplitude about vcm, positive while dm is high."""
    time = np.arange(0, stop, 1e-9)
    phase = (time % PERIOD) < PERIOD / 2
    dm = np.where(phase, VDD, 0.0)
    dmb = VDD - dm
    vcm = np.full_like(time, 0.9)
    ca_out = vcm + np.where(phase, amplitude, -amplitude) + drift * time
    return (time, ca_out, vcm, dmb, dm) if swap else (time, ca_out, vcm, dm, dmb)


# ------------------------------------------------------------------
# Demodulation
# ------------------------------------------------------------------

def test_demodulated_amplitude_and_sign():
    assert model_bench.demodulated(*square(0.12), VDD, 4e-6, 12e-6) == pytest.approx(0.12, rel=2e-3)
    assert model_bench.demodulated(*square(0.12, swap=True), VDD, 4e-6, 12e-6) == pytest.approx(-0.12, rel=2e-3)


def test_demodulated_ignores_a_drift_of_the_mean():
    # a plain signed mean would read 0.05 + 5e3 * 2e-6 / 4 = 0.0525
    assert model_bench.demodulated(*square(0.05, drift=5e3), VDD, 4e-6, 12e-6) == pytest.approx(0.05, rel=2e-3)


def test_demodulated_window_outside_fails():
    with pytest.raises(MeasureError):
        model_bench.demodulated(*square(0.05), VDD, 4e-6, 19.5e-6)


def test_demodulated_without_commutation_fails():
    time, ca_out, vcm, dm, dmb = square(0.05)
    with pytest.raises(MeasureError):
        model_bench.demodulated(time, ca_out, vcm, dm * 0 + VDD, dmb * 0, VDD, 4e-6, 12e-6)


# ------------------------------------------------------------------
# Front-end parameters
# ------------------------------------------------------------------

def levels_of(cf_ff, unit_ff, cal_offset_ff, op_offset_ff, slew_v_us):
    k = VDD / (2 * cf_ff)
    b = 4 * k * k / (slew_v_us * 1e-3 * 2000.0)

    def u(charge):
        return k * charge - b * charge * abs(charge)
    return {"cal32": k * cal_offset_ff, "cal40": k * (cal_offset_ff + 8 * unit_ff),
            "zero": k * op_offset_ff, "half": u(op_offset_ff + 2000), "one": u(op_offset_ff + 4000)}


def test_front_end_recovers_known_parameters():
    found = model_bench.front_end(levels_of(11000.0, 8.5, -6.0, 1.5, 60.0), VDD)
    assert found["cf_ff"] == pytest.approx(11000.0, rel=1e-3)
    assert found["unit_ff"] == pytest.approx(8.5, rel=1e-3)
    assert found["cal_offset_ff"] == pytest.approx(-6.0, rel=1e-3)
    assert found["op_offset_ff"] == pytest.approx(1.5, rel=1e-2)
    assert found["slew_v_us"] == pytest.approx(60.0, rel=1e-2)


def test_front_end_offsets_keep_their_sign():
    found = model_bench.front_end(levels_of(10000.0, 8.0, 6.0, -3.0, 90.0), VDD)
    assert found["cal_offset_ff"] == pytest.approx(6.0, rel=1e-3)
    assert found["op_offset_ff"] == pytest.approx(-3.0, rel=1e-2)


def test_front_end_without_compression_has_no_slew_term():
    levels = levels_of(10000.0, 8.0, -4.0, 0.0, 1e12)
    levels["one"] *= 1.001
    assert model_bench.front_end(levels, VDD)["slew_v_us"] == np.inf


def test_front_end_with_inverted_gain_fails():
    levels = {key: -value for key, value in levels_of(10000.0, 8.0, -4.0, 0.0, 50.0).items()}
    with pytest.raises(MeasureError):
        model_bench.front_end(levels, VDD)


def test_edge_slew_of_a_trapezoid():
    time = np.arange(0, 10e-6, 1e-9)
    phase = (time % PERIOD) / (PERIOD / 2)
    rise = 0.6 / 30e6
    edge = np.clip((time % (PERIOD / 2)) / rise, 0, 1)
    up = np.floor(phase).astype(int) % 2 == 0
    wave = np.where(up, -0.3 + 0.6 * edge, 0.3 - 0.6 * edge)
    assert model_bench.edge_slew_v_us(time, wave, 2e-6, 8e-6) == pytest.approx(30.0, rel=0.05)


def test_edge_slew_without_edges_fails():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(MeasureError):
        model_bench.edge_slew_v_us(time, 0 * time, 2e-6, 8e-6)


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def test_echoed_reads_the_last_value_and_fails_on_missing_or_nan():
    text = "int_pole_hz = 1\nother = 2\nint_pole_hz = 8404.91\n"
    assert model_bench.echoed(text, "int_pole_hz") == pytest.approx(8404.91)
    with pytest.raises(MeasureError):
        model_bench.echoed(text, "int_gain_raw")
    with pytest.raises(MeasureError):
        model_bench.echoed("int_gain_raw = nan\n", "int_gain_raw")


def test_project_text_fills_root_and_inlines_includes():
    text = model_bench.project_text(os.path.join(model_bench.ROOT, "benches", "model_channel.sp"))
    assert "$ROOT" not in text
    assert os.path.join(model_bench.ROOT, "build", "rtl", "sam_ctrl.vvp") in text
    assert ".subckt samsync_analog" in text


def test_schedules_run_forward():
    for _, ends, rows in (model_bench.sweep_schedule(19.0, 160.0), model_bench.offset_schedule(8.0)):
        times = [row[0] for row in rows]
        assert times == sorted(times)
        assert rows[-1][1] == -1 and times[-1] > ends[-1]


# ------------------------------------------------------------------
# Model with its logic
# ------------------------------------------------------------------

def test_model_calibrates_and_converts(tmp_path):
    binary = model_bench.build_model(str(tmp_path))
    flat = {"slew_v_us": 1e9}

    # design values: the search ends at code 32 and x = 0.5 gives 1.25 * 1.8 * 2 pF / 20 pF
    schedule = [(0.0, 0, 0.0, 0.0), (19.0, 1, 0.0, 0.0), (160.0, 1, 0.5, 0.0), (560.0, -1, 0.0, 0.0)]
    trace = model_bench.run_model(binary, str(tmp_path), "nominal", schedule, flat)
    assert int(trace["code"][-1]) == 32
    assert model_bench.value_before(trace, 559.0) == pytest.approx(0.225, rel=1e-4)

    # 18 fF of extra input: the search takes off 2 codes, leaving +2 fF
    schedule = [(0.0, 0, 0.0, 18.0), (19.0, 1, 0.0, 18.0), (560.0, -1, 0.0, 0.0)]
    trace = model_bench.run_model(binary, str(tmp_path), "offset", schedule, flat)
    assert int(trace["code"][-1]) == 30
    assert model_bench.value_before(trace, 559.0) == pytest.approx(1.25 * 1.8 * 2.0 / 20000.0, rel=1e-3)

    # the slew term of the plan at 40 V/us: 4 A^2 / (SR T) lost from A = 0.18 V
    trace = model_bench.run_model(binary, str(tmp_path), "slew", [(0.0, 0, 0.0, 0.0), (19.0, 1, 0.0, 0.0),
                                  (160.0, 1, 0.5, 0.0), (560.0, -1, 0.0, 0.0)], {"slew_v_us": 40.0})
    assert model_bench.value_before(trace, 559.0) == pytest.approx(1.25 * (0.18 - 4 * 0.18 ** 2 / 80.0), rel=1e-4)


def test_model_run_with_garbled_schedule_fails(tmp_path):
    binary = model_bench.build_model(str(tmp_path))
    with pytest.raises(MeasureError):
        model_bench.run_model(binary, str(tmp_path), "backwards", [(10.0, 0, 0.0, 0.0), (5.0, -1, 0.0, 0.0)], {})


# ------------------------------------------------------------------
# Integrator step
# ------------------------------------------------------------------

def integrator_record(path, gain, offset, tau=16e-6, amplitude=0.2, swap=False):
    """model_integ.dat: ca_out steps from vcm to a square of +-amplitude at 40 us, positive
    while dm is high unless swapped, and OUT rises by gain * amplitude."""
    time = np.arange(0, 82e-6, 1e-9)
    phase = (time % PERIOD) < PERIOD / 2
    dm = np.where(phase, VDD, 0.0)
    dmb = VDD - dm
    if swap:
        dm, dmb = dmb, dm
    vcm = np.full_like(time, 0.9)
    on = time >= 40e-6
    ca_out = vcm + np.where(on, np.where(phase, amplitude, -amplitude), 0.0)
    out = vcm + offset + np.where(on, gain * amplitude * (1 - np.exp(-(time - 40e-6) / tau)), 0.0)
    columns = [time, out, time, vcm, time, ca_out, time, dm, time, dmb]
    np.savetxt(path, np.column_stack(columns))


def test_integrator_gain_offset_and_tau(tmp_path):
    integrator_record(tmp_path / "i.dat", 1.25, -0.4e-3)
    found = model_bench.integrator(str(tmp_path / "i.dat"), VDD)
    assert found["gain_signed"] == pytest.approx(1.25, rel=2e-3)
    assert found["int_offset_v"] == pytest.approx(-0.4e-3, abs=2e-6)
    assert found["int_tau_ns"] == pytest.approx(16000, rel=0.02)


def test_integrator_gain_takes_the_demodulator_sign(tmp_path):
    integrator_record(tmp_path / "i.dat", 1.25, 0.0, swap=True)
    assert model_bench.integrator(str(tmp_path / "i.dat"), VDD)["gain_signed"] == pytest.approx(-1.25, rel=2e-3)


def test_integrator_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.integrator(str(tmp_path / "none.dat"), VDD)


def test_model_integrator_offset_in_reset_and_operation(tmp_path):
    binary = model_bench.build_model(str(tmp_path))
    offset = {"slew_v_us": 1e9, "int_offset_v": 2.25e-3}

    # in reset OUT follows Vos = 2.25 mV / (1 + 1.25); in operation the trim nulls it to
    # within half a code, 1.25 * 1.8 * 4 fF / 20 pF = 0.45 mV
    trace = model_bench.run_model(binary, str(tmp_path), "vos", [(0.0, 0, 0.0, 0.0), (19.0, 1, 0.0, 0.0),
                                  (560.0, -1, 0.0, 0.0)], offset)
    assert model_bench.value_before(trace, 18.0) == pytest.approx(1e-3, rel=1e-6)
    assert abs(model_bench.value_before(trace, 559.0)) <= 0.45e-3 + 1e-9
    assert int(trace["code"][-1]) != 32
