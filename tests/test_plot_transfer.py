# ------------------------------------------------------------------
# test_plot_transfer.py    transfer plot inputs and ideal line
# ------------------------------------------------------------------
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_transfer


def test_ideal_full_scale_at_typical():
    assert plot_transfer.ideal_v(1.0, 1.8) == pytest.approx(0.45)
    assert plot_transfer.ideal_v(-0.5, 1.8) == pytest.approx(-0.225)


def test_plot_writes_a_png(tmp_path):
    points = [{"x": x, "state": 0, "out_v": 0.44 * x + 0.001 * x * x} for x in (-1, -0.5, 0, 0.5, 1)]
    (tmp_path / "points.json").write_text(json.dumps({"code": 31, "points": points}))
    plot_transfer.plot(tmp_path, tmp_path / "t.png")
    assert (tmp_path / "t.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        plot_transfer.plot(tmp_path, tmp_path / "t.png")
