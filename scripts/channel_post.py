# ------------------------------------------------------------------
# channel_post.py    figures of the whole-channel benches
# ------------------------------------------------------------------
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, full_scale_v, nonlinearity_pct, read_wrdata, settled_value, windows

NAMES = ["diff", "cal_done", "rst_n", "segments", "state", "power", "code"]
UNIT_FF = 8.0
SENSOR_FS_FF = 4000.0
SETTLE_SKIP = 4e-6
SHORTEST_STEP = 10e-6


def rising_edge(time, value, level, name):
    above = np.flatnonzero(value > level)
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"{name} never rises")
    first = above[0]
    return float(np.interp(level, value[first - 1:first + 1], time[first - 1:first + 1]))


def settled_points(time, wave, segment_count, done):
    """Settled OUT - VCM in each interval of constant sensor value and ripple state."""
    key = wave["segments"] + (segment_count + 1) * np.rint(wave["state"])
    points = []
    for combined, start, stop in windows(time, key, done):
        if stop - start < SHORTEST_STEP:
            continue
        k, state = combined % (segment_count + 1), combined // (segment_count + 1)
        level, tau = settled_value(time, wave["diff"], start + SETTLE_SKIP, stop)
        points.append({"x": round(2.0 * k / segment_count - 1.0, 6), "state": int(state),
                       "out_v": float(level), "tau_us": float(tau * 1e6),
                       "start_us": start * 1e6, "stop_us": stop * 1e6})
    return points


def power_mw(time, wave, start_us, stop_us):
    keep = (time >= start_us * 1e-6) & (time <= stop_us * 1e-6)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("power window too short")
    return 1e3 * np.trapezoid(wave["power"][keep], time[keep]) / (time[keep][-1] - time[keep][0])


def only(points, x, state=0):
    found = [p for p in points if p["x"] == x and p["state"] == state]
    if len(found) != 1:
        raise MeasureError(f"expected one window at x = {x}, state {state}; found {len(found)}")
    return found[0]


def figures(mode, points, code, time, wave):
    quiet = [p for p in points if p["state"] == 0]
    x = [p["x"] for p in quiet]
    y = [p["out_v"] for p in quiet]
    if len(set(x)) != len(x):
        raise MeasureError("a sensor value was visited twice")
    full_scale = full_scale_v(x, y)
    result = {"full_scale_mv": 1e3 * full_scale}

    if mode in ("transfer", "linearity"):
        worst, slope, offset = nonlinearity_pct(x, y)
        result["nonlinearity_pct"] = worst
        for p in sorted(quiet, key=lambda p: p["x"]):
            tag = f"{p['x']:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
            result[f"out_mv_x{tag}"] = 1e3 * p["out_v"]
            result[f"line_mv_x{tag}"] = 1e3 * (slope * p["x"] + offset)
    elif mode == "channel":
        zero = only(points, 0.0)
        result["offset_pct"] = 100.0 * zero["out_v"] / full_scale
        result["offset_before_pct"] = result["offset_pct"] - 100.0 * (code - 32) * UNIT_FF / SENSOR_FS_FF
        result["power_mw"] = power_mw(time, wave, zero["start_us"], zero["stop_us"])
    elif mode == "ripple":
        quiet_zero = only(points, 0.0)["out_v"]
        shifts = [100.0 * (only(points, 0.0, state)["out_v"] - quiet_zero) / full_scale for state in (1, 2)]
        result["shift_phase1_pct"], result["shift_phase2_pct"] = shifts
        result["shift_pct"] = max(shifts, key=abs)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["transfer", "linearity", "channel", "ripple"])
    parser.add_argument("--segments", type=int, required=True)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd):
        raise MeasureError("supply voltage unknown (SIGNOFF_VDD or --vdd)")

    time, wave = read_wrdata(args.data, NAMES)
    release = rising_edge(time, wave["rst_n"], args.vdd / 2, "rst_n")
    done = rising_edge(time, wave["cal_done"], args.vdd / 2, "cal_done")
    code = int(round(wave["code"][-1]))
    if not 0 <= code <= 63:
        raise MeasureError(f"trim code {code} out of range")

    points = settled_points(time, wave, args.segments, done)
    result = {"cal_time_us": 1e6 * (done - release), "code": code}
    result.update(figures(args.mode, points, code, time, wave))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    out = os.path.join(os.path.dirname(os.path.abspath(args.data)), "points.json")
    with open(out, "w") as handle:
        json.dump({"mode": args.mode, "code": code, "points": points, "figures": result}, handle, indent=1)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"channel_post: {err}", file=sys.stderr)
        sys.exit(1)
