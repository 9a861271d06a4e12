# ------------------------------------------------------------------
# plot_transfer.py    transfer plot of the whole channel
# ------------------------------------------------------------------
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

GAIN_RINT_RIN = 1.25
FS_CAP = 4e-12
CF = 10e-12


def ideal_v(x, vdd):
    """OUT - VCM of the nominal chain: 1.25 vdd (4 pF x) / (2 Cf)."""
    return GAIN_RINT_RIN * vdd * FS_CAP * np.asarray(x) / (2 * CF)


def plot(run_dir, png, vdd=1.8):
    with open(os.path.join(run_dir, "points.json")) as handle:
        record = json.load(handle)
    points = sorted((p for p in record["points"] if p["state"] == 0), key=lambda p: p["x"])
    if len(points) < 3:
        raise ValueError(f"{run_dir}: fewer than three points")
    x = np.array([p["x"] for p in points])
    y = np.array([p["out_v"] for p in points])
    slope, offset = np.polyfit(x, y, 1)
    full_scale = y[list(x).index(1.0)] - y[list(x).index(0.0)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(-1, 1, 3)
    top.plot(line, 1e3 * ideal_v(line, vdd), "--", color="grey", label="ideal, nominal chain")
    top.plot(line, 1e3 * (slope * line + offset), "-", color="tab:blue", lw=0.8, label="least-squares line")
    top.plot(x, 1e3 * y, "o", color="tab:red", label=f"extracted core, tt (code {record['code']})")
    top.set_ylabel("OUT - VCM (mV)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(x, 100 * (y - slope * x - offset) / full_scale, "o-", color="tab:red")
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_xlabel("x = (C1 - C2) / (C1 + C2) / 0.2")
    bottom.set_ylabel("deviation (% FS)")
    bottom.grid(alpha=0.3)
    figure.suptitle("samsync transfer after calibration", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py RUN_DIR PNG")
    plot(sys.argv[1], sys.argv[2])
