# ------------------------------------------------------------------
# test_ringing.py    known answers for the ringing measurement
# ------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ringing
from measure import MeasureError

TIME = np.arange(0, 6.4e-6, 0.25e-9)
FREQUENCY = 31e6


def ring(kick, amplitude, tau):
    age = TIME - kick
    wave = amplitude * np.exp(-np.clip(age, 0, None) / tau) * np.sin(2 * math.pi * FREQUENCY * age)
    return np.where(age > 0, wave, 0.0)


def record(out_tau, ca_taus):
    out = 0.81 + sum(ring(kick, 2e-3, out_tau) for kick, _ in ringing.KICKS)
    ca = 0.80 + sum(ring(kick, 5e-3, tau) for (kick, _), tau in zip(ringing.KICKS, ca_taus))
    return out, ca


def write(path, out, ca):
    np.savetxt(path, np.column_stack([TIME, out, TIME, ca]))
    return str(path)


def figures(capsys, path):
    assert ringing.main(["--data", path]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_damped_rings_pass(tmp_path, capsys):
    path = write(tmp_path / "ringing.dat", *record(50e-9, [50e-9] * 3))
    found = figures(capsys, path)
    assert found["ringing_undamped"] == 0
    assert found["ringing_decay_db"] < -60


def test_known_decay_over_one_microsecond(tmp_path, capsys):
    path = write(tmp_path / "ringing.dat", *record(0.5e-6, [50e-9] * 3))
    found = figures(capsys, path)
    expected = 20 * math.log10(math.exp(-2.0))
    assert found["int_lossy_decay_db"] == pytest.approx(expected, abs=1.0)
    assert found["ringing_undamped"] == 3


def test_sustained_oscillation_counts(tmp_path, capsys):
    path = write(tmp_path / "ringing.dat", *record(1.0, [50e-9] * 3))
    found = figures(capsys, path)
    assert found["int_lossy_decay_db"] == pytest.approx(0.0, abs=1.0)
    assert found["ca_reset_decay_db"] < -60
    assert found["ringing_undamped"] == 3


def test_slow_drift_is_not_ringing(tmp_path, capsys):
    out, ca = record(50e-9, [50e-9] * 3)
    drift = 0.05 * (1 - np.exp(-TIME / 15.9e-6)) + 2e8 * TIME ** 2 * 1e-3
    path = write(tmp_path / "ringing.dat", out + drift, ca - drift)
    assert figures(capsys, path)["ringing_undamped"] == 0


@pytest.mark.parametrize("taus", [[50e-9, 1.0, 50e-9], [50e-9, 50e-9, 1.0]])
def test_worst_kick_of_a_state_in_either_order(tmp_path, capsys, taus):
    path = write(tmp_path / "ringing.dat", *record(50e-9, taus))
    found = figures(capsys, path)
    assert found["ca_operation_decay_db"] == pytest.approx(0.0, abs=1.0)
    assert found["ca_reset_decay_db"] < -60
    assert found["ringing_undamped"] == 1


def test_kick_that_misses_fails(tmp_path):
    out, ca = record(50e-9, [50e-9] * 3)
    path = write(tmp_path / "ringing.dat", np.full_like(out, 0.81), ca)
    assert ringing.main(["--data", path]) == 1


def test_missing_record_fails(tmp_path):
    assert ringing.main(["--data", str(tmp_path / "absent.dat")]) == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ringing.dat"
    np.savetxt(path, np.column_stack([TIME, TIME]))
    assert ringing.main(["--data", str(path)]) == 1


def test_short_record_fails():
    with pytest.raises(MeasureError):
        ringing.residual_peak(TIME[:100], TIME[:100], 0.0, 1e-6)
