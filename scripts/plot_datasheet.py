# ------------------------------------------------------------------
# plot_datasheet.py    main datasheet curves at typical
# ------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import NAMES as CHANNEL_NAMES, rising_edges
from measure import MeasureError, full_scale_v, nonlinearity_pct, read_wrdata

SIZE       = (5.5, 4)
DPI        = 90
PSRR_AT    = 500e3
PSRR_LIMIT = -20.0
NL_LIMIT   = 1.0
RESIDUAL_LIMIT  = 0.4
RESIDUAL_STRETCH = 0.2

PSRR_CASES = {"code63": "code 63, phi high", "code0": "code 0, phi low"}
LOOP_STATES = {
    "ca_op":   ("sam_ca", "operation"),
    "ca_rst":  ("sam_ca", "reset"),
    "int_op":  ("sam_integ", "lossy"),
    "int_rst": ("sam_integ", "reset"),
}
LOOP_COLOURS = {"sam_ca": "tab:blue", "sam_integ": "tab:red"}


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def log_interp(frequency, freq, value):
    return float(np.interp(np.log10(frequency), np.log10(freq), value))


# ------------------------------------------------------------------
# Supply gain of the charge amplifier
# ------------------------------------------------------------------

def psrr_cases(path):
    freq, curves = read_wrdata(path, list(PSRR_CASES))
    at = {name: log_interp(PSRR_AT, freq, gain) for name, gain in curves.items()}
    return freq, curves, at


def worst_supply_gain(at):
    """Case with the highest supply gain at the excitation frequency."""
    return max(at, key=at.get)


def plot_psrr(run_dir, png):
    freq, curves, at = psrr_cases(os.path.join(run_dir, "psrr_ca.dat"))
    worst = worst_supply_gain(at)

    figure, axis = plt.subplots(figsize=SIZE)
    for (name, label), colour in zip(PSRR_CASES.items(), ("tab:blue", "tab:orange")):
        axis.semilogx(freq, curves[name], color=colour, label=f"{label}: {at[name]:.1f} dB at 500 kHz")
        axis.plot(PSRR_AT, at[name], "o", color=colour)
    axis.axhline(PSRR_LIMIT, color="tab:red", ls="--", lw=1, label="limit at 500 kHz, -20 dB")
    axis.axvline(PSRR_AT, color="grey", ls=":", lw=0.8)
    axis.annotate(f"worst {at[worst]:.1f} dB", (PSRR_AT, at[worst]), textcoords="offset points",
                  xytext=(8, 10), fontsize=8)
    axis.set_xlim(freq[0], freq[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ca_out / vdd (dB)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3, which="both")
    axis.set_title("sam_ca supply gain, extracted layout, tt\n"
                   "signoff sim samsync_ca psrr", fontsize=9)
    save(figure, png)


# ------------------------------------------------------------------
# Loop gain of both op-amps
# ------------------------------------------------------------------

def crossing(freq, gain_db, phase_deg):
    """Last falling unity-gain crossing and the phase margin there."""
    falling = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if len(falling) == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    i = falling[-1]
    log_f = np.log10(freq[i:i + 2])
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_fc = log_f[0] + share * (log_f[1] - log_f[0])
    phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
    return float(10 ** log_fc), float(180.0 + phase)


def loop_states(path):
    names = [f"{kind}_{state}" for state in LOOP_STATES for kind in ("db", "ph")]
    freq, columns = read_wrdata(path, names)
    states = {}
    for state in LOOP_STATES:
        gain, phase = columns[f"db_{state}"], columns[f"ph_{state}"]
        fc, margin = crossing(freq, gain, phase)
        states[state] = {"gain_db": gain, "phase_deg": phase, "fc": fc, "pm": margin}
    return freq, states


def worst_states(margins):
    """State of least phase margin for each op-amp."""
    worst = {}
    for state, margin in margins.items():
        amp = LOOP_STATES[state][0]
        if amp not in worst or margin < margins[worst[amp]]:
            worst[amp] = state
    return worst


def plot_loop_gain(run_dir, png):
    freq, states = loop_states(os.path.join(run_dir, "loop_gain.dat"))
    worst = worst_states({state: found["pm"] for state, found in states.items()})

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for state, found in states.items():
        amp, mode = LOOP_STATES[state]
        colour = LOOP_COLOURS[amp]
        if worst[amp] == state:
            style = {"color": colour, "lw": 1.4}
            label = f"{amp}, {mode}: {found['fc'] / 1e6:.2f} MHz, PM {found['pm']:.1f} deg"
        else:
            style = {"color": colour, "lw": 0.8, "ls": "--", "alpha": 0.6}
            label = f"{amp}, {mode}: PM {found['pm']:.1f} deg"
        gain_axis.semilogx(freq, found["gain_db"], label=label, **style)
        phase_axis.semilogx(freq, found["phase_deg"], **style)
    for state in worst.values():
        found = states[state]
        colour = LOOP_COLOURS[LOOP_STATES[state][0]]
        gain_axis.plot(found["fc"], 0, "o", color=colour, ms=4)
        phase_axis.vlines(found["fc"], -180, found["pm"] - 180, color=colour, lw=2)
    gain_axis.axhline(0, color="grey", lw=0.6)
    phase_axis.axhline(-180, color="grey", lw=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-40, 90)
    gain_axis.legend(fontsize=6.5, loc="lower left")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_ylim(-270, 0)
    phase_axis.set_yticks([-270, -180, -90, 0])
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(freq[0], freq[-1])
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.set_title("op-amp loop gains in the channel, tt (sam_ca extracted, integrator schematic)\n"
                        "signoff sim samsync stability", fontsize=8)
    save(figure, png)


# ------------------------------------------------------------------
# Calibration waveform of the whole channel
# ------------------------------------------------------------------

def calibration_events(time, wave, vdd):
    """Reset release, strobes of the search, end of calibration and final code."""
    level = vdd / 2
    release = rising_edges(time, wave["rst_n"], level)
    done = rising_edges(time, wave["cal_done"], level)
    if not release or not done:
        raise MeasureError("rst_n or cal_done never rises")
    release, done = release[0], done[0]
    if done <= release:
        raise MeasureError("cal_done rises before reset release")
    strobes = [t for t in rising_edges(time, wave["strobe"], level) if release < t <= done]
    if not strobes:
        raise MeasureError("no strobe between reset release and cal_done")
    return {"release": release, "done": done, "strobes": strobes,
            "code": int(round(wave["code"][-1]))}


def plot_calibration(run_dir, png, vdd=1.8):
    time, wave = read_wrdata(os.path.join(run_dir, "wave.dat"), CHANNEL_NAMES)
    events = calibration_events(time, wave, vdd)
    release, done, strobes = events["release"], events["done"], np.array(events["strobes"])

    # The window ends where the sensor leaves x = 0, and the output scale skips the
    # first microsecond after release, where the start-up swing (hundreds of mV)
    # would hide the trial residues.
    settled = np.interp(done, time, wave["segments"])
    steps = np.flatnonzero((time > done) & (np.abs(wave["segments"] - settled) > 0.5))
    stop = time[steps[0]] if len(steps) else time[-1]
    start = max(time[0], release - 5e-6)
    scaled = wave["diff"][(time > release + 1e-6) & (time < stop)]
    margin = 0.1 * (scaled.max() - scaled.min())
    residues = np.interp(strobes - 5e-9, time, wave["diff"])

    figure, (out_axis, code_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1]})
    out_axis.plot(1e6 * time, 1e3 * wave["diff"], color="tab:blue", lw=0.7)
    out_axis.plot(1e6 * strobes, 1e3 * residues, "o", color="tab:red", ms=3)
    code_axis.plot(1e6 * time, wave["code"], color="tab:green", lw=1)
    for axis in (out_axis, code_axis):
        for index, strobe in enumerate(strobes):
            axis.axvline(1e6 * strobe, color="tab:red", ls=":", lw=0.8,
                         label="strobe" if index == 0 else None)
        axis.axvline(1e6 * release, color="grey", lw=0.8, label="rst_n release")
        axis.axvline(1e6 * done, color="black", lw=0.8, label="cal_done")
        axis.grid(alpha=0.3)
    out_axis.set_ylim(1e3 * (scaled.min() - margin), 1e3 * (scaled.max() + margin))
    out_axis.set_ylabel("OUT - VCM (mV)")
    out_axis.legend(fontsize=7, loc="upper right")
    code_axis.set_ylabel("trim code")
    code_axis.set_ylim(-2, 66)
    code_axis.set_yticks([0, 16, 32, 48, 64])
    code_axis.set_xlabel("time (us)")
    code_axis.set_xlim(1e6 * start, 1e6 * stop)
    out_axis.set_title(f"calibration at tt, x = 0: code {events['code']} after "
                       f"{1e6 * (done - release):.1f} us (sam_ca extracted, other cells schematic)\n"
                       "signoff sim samsync channel", fontsize=8)
    save(figure, png)


# ------------------------------------------------------------------
# Linearity sweep of the channel model
# ------------------------------------------------------------------

def read_columns(path, names):
    """A text table: a header line of the given names, then rows of finite numbers."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    header = lines[0].split() if lines else []
    body = [line for line in lines[1:] if line.strip()]
    if header != names:
        raise MeasureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(names)!r}")
    if len(body) < 3:
        raise MeasureError(f"{path}: {len(body)} rows, at least three are needed")
    try:
        rows = np.loadtxt(body, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path}: {err}") from err
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns, expected {len(names)}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} must rise")
    return [rows[:, i] for i in range(len(names))]


def read_sweep(path):
    """Sweep file: a header line 'x out_v', then x and OUT - VCM in volts."""
    x, y = read_columns(path, ["x", "out_v"])
    if x[0] > 0 or x[-1] < 1:
        raise MeasureError(f"{path}: x must rise through 0 and 1")
    return np.round(x, 9), y


def deviation_pct(x, y):
    """Signed deviation from the least-squares line in % of the 0-to-1 full scale."""
    if 0.0 in x and 1.0 in x:
        _, slope, offset = nonlinearity_pct(x, y)
        full_scale = full_scale_v(x, y)
    else:
        slope, offset = np.polyfit(x, y, 1)
        full_scale = float(np.interp(1.0, x, y) - np.interp(0.0, x, y))
        if not full_scale > 0:
            raise MeasureError(f"full scale {full_scale:.4g} V is not positive")
    return 100.0 * (y - slope * x - offset) / full_scale, slope, offset, full_scale


def plot_linearity(sweep, png):
    x, y = read_sweep(sweep)
    deviation, slope, offset, full_scale = deviation_pct(x, y)
    worst = int(np.argmax(np.abs(deviation)))

    figure, (transfer_axis, deviation_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                           gridspec_kw={"height_ratios": [1, 2]})
    transfer_axis.plot(x, 1e3 * y, ".", color="tab:blue", ms=4)
    transfer_axis.plot(x[[0, -1]], 1e3 * (slope * x[[0, -1]] + offset), color="grey", lw=0.8)
    transfer_axis.set_ylabel("OUT - VCM (mV)", fontsize=8)
    deviation_axis.plot(x, deviation, "o-", color="tab:blue", ms=3, lw=1,
                        label=f"worst {deviation[worst]:+.3f} % FS at x = {x[worst]:+.2f}")
    for limit in (NL_LIMIT, -NL_LIMIT):
        deviation_axis.axhline(limit, color="tab:red", ls="--", lw=1)
    deviation_axis.axhline(0, color="grey", lw=0.5)
    span = max(1.2 * NL_LIMIT, 1.2 * float(np.max(np.abs(deviation))))
    deviation_axis.set_ylim(-span, span)
    deviation_axis.set_xlabel("x = (C1 - C2) / (C1 + C2) / 0.2")
    deviation_axis.set_ylabel("deviation (% FS)")
    deviation_axis.set_xlim(-1.05, 1.05)
    deviation_axis.legend(fontsize=8, loc="lower center")
    for axis in (transfer_axis, deviation_axis):
        axis.grid(alpha=0.3)
    run = os.path.relpath(os.path.dirname(os.path.abspath(sweep)))
    transfer_axis.set_title(f"channel model, {len(x)}-point sweep, FS {1e3 * full_scale:.1f} mV\n"
                            f"run {run}", fontsize=8)
    save(figure, png)


def read_offsets(path):
    """Offset sweep: a header line 'offset_lsb residual_pct', then one row per offset."""
    return read_columns(path, ["offset_lsb", "residual_pct"])


def plot_offsets(path, png):
    offset, residual = read_offsets(path)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(offset, residual, ".-", color="tab:blue", ms=3, lw=0.8,
              label=f"residual {residual.min():+.3f} to {residual.max():+.3f} % FS")
    for limit, style in ((RESIDUAL_LIMIT, "--"), (RESIDUAL_STRETCH, ":")):
        for sign in (1, -1):
            axis.axhline(sign * limit, color="tab:red", ls=style, lw=1)
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("channel offset before trim (LSB)")
    axis.set_ylabel("OUT - VCM after calibration (% FS)")
    axis.set_ylim(-1.2 * RESIDUAL_LIMIT, 1.2 * RESIDUAL_LIMIT)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    run = os.path.relpath(os.path.dirname(os.path.abspath(path)))
    axis.set_title(f"channel model, offset swept in {offset[1] - offset[0]:.2f} LSB steps\nrun {run}", fontsize=8)
    save(figure, png)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", choices=["psrr", "loop_gain", "calibration", "linearity", "offsets"])
    parser.add_argument("source", help="run folder, or the sweep file for linearity and offsets")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    draw = {"psrr": plot_psrr, "loop_gain": plot_loop_gain, "calibration": plot_calibration,
            "linearity": plot_linearity, "offsets": plot_offsets}[args.curve]
    draw(args.source, args.png)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"plot_datasheet: {err}", file=sys.stderr)
        sys.exit(1)
