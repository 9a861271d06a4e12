# ------------------------------------------------------------------
# channel_post.py    figures of the whole-channel benches
# ------------------------------------------------------------------
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (PERIOD, MeasureError, cycle_means, cycle_peak_to_peak, full_scale_v, late_mean,
                     level_behind_tail, nonlinearity_pct, read_wrdata, settled_value, windows)

NAMES = ["diff", "cal_done", "rst_n", "segments", "state", "power", "code", "strobe"]
TRIAL_LENGTH = 16e-6
SETTLE_SKIP = 4e-6
SHORTEST_STEP = 10e-6
SHORT_WINDOW = 35e-6
SETTLED_TAUS = 7
RIPPLE_CYCLES = 5
COMMON_PERIOD = 10e-6


def rising_edges(time, value, level):
    above = value > level
    first = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return [float(np.interp(level, value[i - 1:i + 1], time[i - 1:i + 1])) for i in first]


def rising_edge(time, value, level, name):
    edges = rising_edges(time, value, level)
    if not edges:
        raise MeasureError(f"{name} never rises")
    return edges[0]


def offset_before_trim(time, wave, level, release, done, tau, full_scale):
    """Offset at code 32 in operation, from the residues of the first two trials.

    Each trial integrates for TRIAL_LENGTH with both Rint open, so its residue is the
    lossy output times TRIAL_LENGTH / (Rint Cint). The half unit, on during calibration
    only, moves a trial by half a code, which the slope between the two trials gives.
    """
    strobes = [t for t in rising_edges(time, wave["strobe"], level) if release < t < done]
    if len(strobes) < 2:
        raise MeasureError(f"{len(strobes)} strobes in the search; two are needed")
    before = [t - 5e-9 for t in strobes[:2]]
    residue = np.interp(before, time, wave["diff"])
    code = np.rint(np.interp(before, time, wave["code"]))
    if code[0] != 32 or code[1] == code[0]:
        raise MeasureError(f"first trials at codes {code[0]:.0f} and {code[1]:.0f}")
    slope = (residue[1] - residue[0]) / (code[1] - code[0])
    operating = residue[0] + 0.5 * slope
    return 100.0 * operating * tau / TRIAL_LENGTH / full_scale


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


def window_check(time, wave, segment_count, done):
    """Each level fitted to its first SHORT_WINDOW against the plain mean after 7 tau."""
    rows = []
    for k, start, stop in windows(time, wave["segments"], done):
        fitted, tau = settled_value(time, wave["diff"], start + SETTLE_SKIP, start + SHORT_WINDOW)
        if not np.isfinite(tau):
            raise MeasureError(f"no settling found at {start * 1e6:.1f} us")
        late = start + SETTLED_TAUS * tau
        if stop - late < 5 * PERIOD:
            raise MeasureError(f"window at {start * 1e6:.1f} us ends before 7 tau and five cycles")
        _, means = cycle_means(time, wave["diff"], late, stop)
        rows.append({"x": round(2.0 * k / segment_count - 1.0, 6), "fitted_v": float(fitted),
                     "mean_v": float(means.mean()), "tau_us": tau * 1e6})
    x = [r["x"] for r in rows]
    fitted = [r["fitted_v"] for r in rows]
    means = [r["mean_v"] for r in rows]
    full_scale = full_scale_v(x, means)
    errors = [100.0 * (f - m) / full_scale for f, m in zip(fitted, means)]
    worst = int(np.argmax(np.abs(errors)))
    return rows, {"full_scale_mv": 1e3 * full_scale,
                  "fit_error_pct": errors[worst],
                  "fit_error_x": x[worst],
                  "nonlinearity_fitted_pct": nonlinearity_pct(x, fitted)[0],
                  "nonlinearity_settled_pct": nonlinearity_pct(x, means)[0],
                  "tau_max_us": max(r["tau_us"] for r in rows)}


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


def figures(mode, points, time, wave, level, release, done):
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
        tau = only(points, 1.0)["tau_us"] * 1e-6
        if not np.isfinite(tau):
            raise MeasureError("the full-scale step shows no settling to take Rint Cint from")
        result["offset_pct"] = 100.0 * zero["out_v"] / full_scale
        result["offset_before_pct"] = offset_before_trim(time, wave, level, release, done, tau, full_scale)
        result["rint_cint_us"] = tau * 1e6
        result["power_mw"] = power_mw(time, wave, zero["start_us"], zero["stop_us"])
        end = zero["stop_us"] * 1e-6 - 0.1e-6
        result["out_ripple_mvpp"] = 1e3 * cycle_peak_to_peak(time, wave["diff"], end - RIPPLE_CYCLES * PERIOD, end)
    return result


def crossing(time, value, level, low, high):
    """First time in [low, high] at which value passes level, interpolated."""
    keep = np.flatnonzero((time >= low) & (time <= high))
    side = value[keep] > level
    flips = np.flatnonzero(side[1:] != side[:-1])
    if not len(flips):
        raise MeasureError(f"no crossing of {level:g} between {low * 1e6:.3f} and {high * 1e6:.3f} us")
    i = keep[flips[0]]
    return float(np.interp(level, *((value[i:i + 2], time[i:i + 2]) if value[i + 1] > value[i]
                                     else (value[i:i + 2][::-1], time[i:i + 2][::-1]))))


def ripple_spans(time, wave, segment_count, done, shortest=1e-6):
    """(x, ripple state, start, stop) of each interval, each ending where the next starts.

    Intervals shorter than 'shortest' (a gate or sensor edge) join the one before, and a
    change of ripple state is placed where the state passes the middle of its two values,
    so both edges of a window fall at the same point of their gate ramps.
    """
    key = wave["segments"] + (segment_count + 1) * np.rint(wave["state"])
    found = [w for w in windows(time, key, done) if w[2] - w[1] >= shortest]
    spans = []
    for number, (combined, start, stop) in enumerate(found):
        k, state = combined % (segment_count + 1), combined // (segment_count + 1)
        spans.append([round(2.0 * k / segment_count - 1.0, 6), int(state), start, stop])
    for before, after in zip(spans[:-1], spans[1:]):
        if before[1] != after[1]:
            middle = 0.5 * (before[1] + after[1])
            after[2] = crossing(time, wave["state"], middle, before[3] - shortest, after[2] + shortest)
        before[3] = after[2]
    return [tuple(span) for span in spans]


def ripple_figures(mode, time, wave, segment_count, done):
    """Shift of x = 0 under each ripple phase, in % FS.

    The record must run: x = 0 quiet from calibration, x = 0 with each ripple phase, and
    later x = 1 quiet. Levels are read over whole common periods of ripple and clock. The
    reference is the plain mean of the periods that start 7 tau or more after calibration.
    In mode ripple each phase is the asymptote of a tail with Rint Cint from the x = 1
    step, fitted from its second period on; in mode ripple-settled it is the plain mean of
    the periods that start 7 tau or more after its window opens.
    """
    spans = ripple_spans(time, wave, segment_count, done)
    if len(spans) < 3 or [s[:2] for s in spans[:3]] not in ([(0.0, 0), (0.0, 1), (0.0, 2)],
                                                             [(0.0, 0), (0.0, 2), (0.0, 1)]):
        raise MeasureError("expected x = 0 quiet, then x = 0 under both ripple phases")
    steps = [s for s in spans[3:] if s[:2] == (1.0, 0)]
    if len(steps) != 1:
        raise MeasureError(f"expected one quiet window at x = 1; found {len(steps)}")
    _, _, start, stop = steps[0]
    top, tau = settled_value(time, wave["diff"], start + SETTLE_SKIP, stop)
    if not np.isfinite(tau):
        raise MeasureError("the full-scale step shows no settling to take Rint Cint from")

    late = SETTLED_TAUS * tau
    quiet, spread = late_mean(time, wave["diff"], done + late, spans[0][3], COMMON_PERIOD)
    result = {"rint_cint_us": tau * 1e6, "spread_quiet_uv": spread * 1e6}
    ripple = [None, None]
    for _, state, begin, end in spans[1:3]:
        name = f"phase{state}"
        if mode == "ripple":
            ripple[state - 1], tail, residual = level_behind_tail(time, wave["diff"], begin, end, tau,
                                                                  COMMON_PERIOD)
            result[f"tail_{name}_uv"] = tail * 1e6
            result[f"fit_rms_{name}_uv"] = residual * 1e6
        else:
            ripple[state - 1], spread = late_mean(time, wave["diff"], begin + late, end, COMMON_PERIOD)
            result[f"spread_{name}_uv"] = spread * 1e6

    full_scale = top - quiet
    if not full_scale > 0:
        raise MeasureError(f"full scale {full_scale:.4g} V is not positive")
    shifts = [100.0 * (level - quiet) / full_scale for level in ripple]
    result["full_scale_mv"] = 1e3 * full_scale
    result["shift_phase1_pct"], result["shift_phase2_pct"] = shifts
    result["shift_pct"] = max(shifts, key=abs)
    result["time_points"] = len(time)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["transfer", "linearity", "channel", "ripple", "ripple-settled", "windows"])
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

    result = {"cal_time_us": 1e6 * (done - release), "code": code}
    if args.mode == "windows":
        points, found = window_check(time, wave, args.segments, done)
    elif args.mode.startswith("ripple"):
        points, found = [], ripple_figures(args.mode, time, wave, args.segments, done)
    else:
        points = settled_points(time, wave, args.segments, done)
        found = figures(args.mode, points, time, wave, args.vdd / 2, release, done)
    result.update(found)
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
