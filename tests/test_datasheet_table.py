# ------------------------------------------------------------------
# test_datasheet_table.py    characteristics table from run values
# ------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_table
from measure import MeasureError

CONFIG = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
[[corner]]
name = "fast_hot"
[[spec]]
name = "nonlinearity"
figure = "linearity.nonlinearity_pct"
max = 1.0
unit = "% FS"
about = "seven values of x"
[[spec]]
name = "offset"
figure = "channel.offset_pct"
min = -0.4
max = 0.4
unit = "% FS"
[[spec]]
name = "model_nonlinearity"
figure = "model.nonlinearity_pct"
max = 1.0
[[spec]]
name = "demod_ron"
figure = "demod.ron_max_ohm"
max = 2000
[[spec]]
name = "stretch_offset"
figure = "channel.offset_pct"
min = -0.2
max = 0.2
stretch = true
"""


def write(tmp_path, rows):
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    return str(config), str(values)


ROWS = ["nonlinearity,tt,0.03,% FS,schematic", "nonlinearity,slow_cold,0.088,% FS,schematic",
        "nonlinearity,fast_hot,0.05,% FS,schematic",
        "offset,tt,0.1,% FS,schematic", "offset,slow_cold/seed3,0.321,% FS,schematic",
        "offset,fast_hot,-0.2,% FS,schematic",
        "model_nonlinearity,tt,0.04,% FS,schematic", "demod_ron,slow_cold,1295,ohm,schematic",
        "stretch_offset,tt,0.1,% FS,schematic", "stretch_offset,slow_cold/seed3,0.321,% FS,schematic"]


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 8]]


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_either_order(tmp_path, order):
    text = datasheet_table.table([write(tmp_path, ROWS[::order])], "run A")
    assert cells(text, "nonlinearity")[1:5] == ["<= 1", "0.03", "0.03", "0.088"]
    assert cells(text, "offset")[2:5] == ["-0.2", "0.1", "0.321"]


def test_sources(tmp_path):
    text = datasheet_table.table([write(tmp_path, ROWS)], "run A")
    assert cells(text, "nonlinearity")[6:] == ["extracted core"]
    assert cells(text, "model_nonlinearity")[6:] == ["model"]
    assert cells(text, "demod_ron")[3] == "--" and cells(text, "demod_ron")[6] == "schematic"
    assert "run A" in text.splitlines()[0]


def test_missing_row_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet_table.table([write(tmp_path, [r for r in ROWS if not r.startswith("demod_ron")])], "r")


@pytest.mark.parametrize("bad", ["demod_ron,nowhere,1295,ohm,schematic", "demod_ron,tt,fast,ohm,schematic"])
def test_garbled_values_fail(tmp_path, bad):
    with pytest.raises(MeasureError):
        datasheet_table.table([write(tmp_path, ROWS + [bad])], "r")


def test_missing_values_file_fails(tmp_path):
    config, _ = write(tmp_path, ROWS)
    with pytest.raises(MeasureError):
        datasheet_table.table([(config, str(tmp_path / "none.csv"))], "r")


def model_runs(tmp_path, keys, skip=None, offset=0.0):
    for corner, scale in (("fast_hot", 0.5), ("tt", 0.0), ("slow_cold", 0.25)):
        folder = tmp_path / corner
        folder.mkdir(parents=True)
        text = "".join(f"{k} = {i + scale + offset}\n" for i, k in enumerate(keys) if (corner, k) != skip)
        (folder / "command.log").write_text("building the model\n" + text)
    return str(tmp_path)


def test_model_table_columns_follow_the_corners(tmp_path):
    keys = [key for key, _, _ in datasheet_table.MODEL_FIGURES]
    text = datasheet_table.model_table([model_runs(tmp_path, keys)], "run B")
    lines = text.splitlines()
    start = lines.index("   * - effective Cf")
    assert lines[start + 2:start + 5] == ["     - 0", "     - 0.25", "     - 0.5"]


def test_model_table_missing_figure_fails(tmp_path):
    keys = [key for key, _, _ in datasheet_table.MODEL_FIGURES]
    with pytest.raises(MeasureError):
        datasheet_table.model_table([model_runs(tmp_path, keys, skip=("slow_cold", "unit_ff"))], "r")


def test_model_table_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet_table.model_table([str(tmp_path)], "r")


def test_model_table_first_folder_wins_and_second_fills(tmp_path):
    keys = [key for key, _, _ in datasheet_table.MODEL_FIGURES]
    first = model_runs(tmp_path / "model", keys[:3])
    second = model_runs(tmp_path / "model_sweep", keys, offset=100.0)
    lines = datasheet_table.model_table([first, second], "r").splitlines()
    start = lines.index("   * - effective Cf")
    assert lines[start + 2] == "     - 0"
    start = lines.index("   * - offset in calibration, code 32")
    assert lines[start + 2] == "     - 103"
    lines = datasheet_table.model_table([second, first], "r").splitlines()
    start = lines.index("   * - effective Cf")
    assert lines[start + 2] == "     - 100"


def test_printed_row_without_limit(tmp_path):
    config, values = write(tmp_path, ROWS)
    with open(config, "a") as handle:
        handle.write('[[spec]]\nname = "before"\nfigure = "channel.offset_before_pct"\nunit = "% FS"\n')
    with open(values, "a") as handle:
        handle.write("before,tt sample 1,-0.36,% FS,schematic\nbefore,slow_cold sample 2,0.44,% FS,schematic\n")
    row = cells(datasheet_table.table([(config, values)], "r"), "before")
    assert row[1:5] == ["none", "-0.36", "--", "0.44"]


def test_cells_escape_rst_markup():
    assert datasheet_table.text_cell("|model - transistors| at x*2") == "\\|model - transistors\\| at x\\*2"


def channel_runs(tmp_path, skip=None, garble=None):
    figures = {"tt": (410.0, 16.0, 0.8, 0.5), "slow_cold": (330.0, 19.4, 0.47, 0.9),
               "fast_hot": (508.0, 13.3, 1.4, 0.6)}
    for corner, (full_scale, tau, power, ripple) in figures.items():
        folder = tmp_path / "channel" / corner
        folder.mkdir(parents=True)
        values = {"code": 32, "full_scale_mv": full_scale, "rint_cint_us": tau, "power_mw": power,
                  "out_ripple_mvpp": ripple}
        text = "".join(f"{k} = {v}\n" for k, v in values.items() if (corner, k) != skip)
        if garble and garble[0] == corner:
            text = text.replace(f"{garble[1]} = ", f"{garble[1]} = x")
        (folder / "post.log").write_text(text)
    return str(tmp_path / "channel")


def column(text, label, index):
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return lines[start + 2 + index]


def test_channel_table_derives_bandwidth_sensitivity_and_current(tmp_path):
    config = os.path.join(ROOT, "signoff", "samsync.toml")
    text = datasheet_table.channel_table(channel_runs(tmp_path), config, "r")
    # 1 / (2 pi 16 us) is 9.947 kHz; 19.4 us gives 8.204 kHz
    assert column(text, "bandwidth, 1 / (2 pi Rint Cint)", 0) == "     - 9.947"
    assert column(text, "bandwidth, 1 / (2 pi Rint Cint)", 1) == "     - 8.204"
    assert column(text, "sensitivity", 0) == "     - 102.5"
    # 0.47 mW at 1.62 V against 1.4 mW at 1.98 V
    assert column(text, "supply current", 1) == "     - 290.1"
    assert column(text, "supply current", 2) == "     - 707.1"
    assert column(text, "full scale over VDD", 2) == "     - 256.6"


def test_channel_table_missing_or_garbled_figure_fails(tmp_path):
    config = os.path.join(ROOT, "signoff", "samsync.toml")
    with pytest.raises(MeasureError):
        datasheet_table.channel_table(channel_runs(tmp_path / "a", skip=("fast_hot", "rint_cint_us")), config, "r")
    with pytest.raises(MeasureError):
        datasheet_table.channel_table(channel_runs(tmp_path / "b", garble=("tt", "power_mw")), config, "r")
    with pytest.raises(MeasureError):
        datasheet_table.channel_table(str(tmp_path / "none"), config, "r")
