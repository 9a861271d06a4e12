# ------------------------------------------------------------------
# measure.py    waveform measurements for the channel benches
# ------------------------------------------------------------------
import numpy as np
from scipy.optimize import minimize_scalar

PERIOD = 2e-6


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Input
# ------------------------------------------------------------------

def read_wrdata(path, names):
    """ngspice wrdata with one vector per name: columns are time, value pairs."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {raw.shape[1]}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite samples")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: raw[:, 2 * i + 1] for i, name in enumerate(names)}


# ------------------------------------------------------------------
# Cycle averages and settling
# ------------------------------------------------------------------

def whole_cycles(time, start, stop, period=PERIOD):
    """Number of whole excitation cycles in [start, stop], which must lie inside the record."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"window {start:.3g}..{stop:.3g} s holds no whole cycle")
    if start < time[0] or start + count * period > time[-1] + 1e-12:
        raise MeasureError("window lies outside the record")
    return count


def cycle_means(time, value, start, stop, period=PERIOD):
    """Mean of value over each whole excitation cycle inside [start, stop]."""
    count = whole_cycles(time, start, stop, period)
    edges = start + period * np.arange(count + 1)
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    wave = np.interp(grid, time, value)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(grid))))
    at_edges = np.interp(edges, grid, area)
    return edges[:-1] + period / 2, np.diff(at_edges) / period


def cycle_peak_to_peak(time, value, start, stop, period=PERIOD):
    """Largest peak-to-peak of value inside one whole excitation cycle of [start, stop]."""
    count = whole_cycles(time, start, stop, period)
    spans = []
    for edge in start + period * np.arange(count):
        inside = (time >= edge) & (time <= edge + period)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"fewer than ten samples in the cycle at {edge:.3g} s")
        spans.append(np.ptp(value[inside]))
    return float(max(spans))


def settled_value(time, value, start, stop, period=PERIOD, taus=None):
    """Final value of a first-order tail fitted to the cycle means of [start, stop].

    The output settles with the integrator's Rint*Cint, so a window of a few time constants
    still carries a tail; a + b*exp(-t/tau) is fitted over a grid of tau and the
    asymptote a is returned with the tau found.
    """
    centre, means = cycle_means(time, value, start, stop, period)
    if len(means) < 6:
        raise MeasureError("fewer than six cycles to fit")
    age = centre - centre[0]

    def misfit(log_tau):
        basis = np.column_stack([np.ones_like(age), np.exp(-age / np.exp(log_tau))])
        coef, *_ = np.linalg.lstsq(basis, means, rcond=None)
        return np.sum((basis @ coef - means) ** 2), coef[0]

    grid = np.log(np.geomspace(2e-6, 200e-6, 60))
    errors = [misfit(v)[0] for v in grid]
    best = int(np.argmin(errors))
    flat = np.sum((means - means.mean()) ** 2)
    if errors[best] >= flat:
        return means.mean(), np.inf
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(lambda v: misfit(v)[0], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-4})
    return misfit(found.x)[1], float(np.exp(found.x))


def level_behind_tail(time, value, start, stop, tau, period, skip=1):
    """Asymptote of a first-order tail with a known tau, from whole-period means.

    The means are taken over the whole periods from start, and the first 'skip' of them
    are left out, so that faster settling at the start of the window is not read as the
    tail. a + b*exp(-t/tau) is fitted to the rest; returns a, the tail's mean over the
    first period kept, and the rms residual.
    """
    if not tau > 0 or not np.isfinite(tau):
        raise MeasureError(f"no time constant to fit with (tau {tau:.3g} s)")
    count = whole_cycles(time, start, stop, period)
    if count < skip + 3:
        raise MeasureError(f"{count} whole periods from {start * 1e6:.1f} us; {skip + 3} are needed")
    begin = start + skip * period
    _, means = cycle_means(time, value, begin, begin + (count - skip) * period, period)
    basis = np.column_stack([np.ones_like(means), np.exp(-period * np.arange(len(means)) / tau)])
    coef, *_ = np.linalg.lstsq(basis, means, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ coef - means) ** 2)))
    return float(coef[0]), float(coef[1]), residual


def late_mean(time, value, start, stop, period, least=3):
    """Plain mean of the whole periods that fit between start and stop, counted back from stop.

    Returns the mean and the spread (largest less smallest) of the period means.
    """
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < least:
        raise MeasureError(f"{count} whole periods between {start * 1e6:.1f} and {stop * 1e6:.1f} us; "
                           f"{least} are needed")
    _, means = cycle_means(time, value, stop - count * period, stop, period)
    return float(means.mean()), float(np.ptp(means))


# ------------------------------------------------------------------
# Transfer figures
# ------------------------------------------------------------------

def nonlinearity_pct(x, y):
    """Largest deviation from the least-squares line, in % of the full scale y(1) - y(0)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("need at least three points")
    full_scale = full_scale_v(x, y)
    slope, offset = np.polyfit(x, y, 1)
    deviation = y - (slope * x + offset)
    worst = int(np.argmax(np.abs(deviation)))
    return 100.0 * abs(deviation[worst]) / full_scale, slope, offset


def full_scale_v(x, y):
    """Output change from x = 0 to x = +1, both measured."""
    x = list(np.asarray(x, dtype=float))
    try:
        zero, one = x.index(0.0), x.index(1.0)
    except ValueError as err:
        raise MeasureError("full scale needs x = 0 and x = 1") from err
    full_scale = y[one] - y[zero]
    if not full_scale > 0:
        raise MeasureError(f"full scale {full_scale:.4g} V is not positive")
    return full_scale


def windows(time, count, after):
    """Intervals of constant sensor step count after the time 'after'.

    count is the number of sensor segments switched to the positive arm, as a waveform;
    returns (k, start, stop) for each interval of constant k that ends after 'after'. Each
    interval ends at its own last sample, so a coarse record (the model's, one sample a
    half cycle) never lends an interval a sample of the next step.
    """
    state = np.rint(count).astype(int)
    change = np.flatnonzero(np.diff(state)) + 1
    firsts = np.concatenate(([0], change))
    lasts = np.concatenate((change - 1, [len(time) - 1]))
    found = []
    for first, last in zip(firsts, lasts):
        start, stop = max(time[first], after), time[last]
        if stop - start > 0:
            found.append((int(state[first]), start, stop))
    if not found:
        raise MeasureError("no sensor step after calibration")
    return found
