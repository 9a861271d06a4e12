# ------------------------------------------------------------------
# model_bench.py    channel model against the transistors at one corner
# ------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import NAMES, rising_edge, settled_points
from measure import PERIOD, MeasureError, full_scale_v, nonlinearity_pct, read_wrdata, settled_value

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/sam_ctrl.sv", "rtl/sam_channel.sv", "rtl/sam_model_run.sv"]
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

# front-end states of model_ca.sp: start of each state and its settings
STATE_START_US = {"cal32": 11.0, "cal40": 21.0, "zero": 31.0, "half": 41.0, "one": 51.0}
STATE_WINDOW_US = (5.0, 9.0)
SENSOR_FS_FF = 4000.0

# integrator step of model_integ.sp: rest, settling step, and its drive
INTEG_REST_S = (8e-6, 40e-6)
INTEG_STEP_S = (44e-6, 80e-6)
INTEG_DRIVE_S = (62e-6, 80e-6)

# sensor steps of model_channel.sp
CHANNEL_STEPS_US = [(181.5, 0.5), (211.5, 1.0)]
CHANNEL_END_US = 241.5

# model-only sweeps
SWEEP_POINTS = 41
SWEEP_HOLD_US = 250.0
OFFSET_STEP_LSB = 0.05
OFFSET_RANGE_LSB = 3.0
OFFSET_BLOCK_US = 400.0


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def project_text(path):
    """A project deck with $ROOT filled in and the project's own includes inlined, because
    ngspice reads $ROOT from the environment but leaves it unset inside model strings."""
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and found.group(1).startswith(ROOT + "/"):
            lines.append(project_text(found.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(body, name, work, header, netlist):
    """A deck of the project with the corner's models and cells in front."""
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write(f"* model bench: {body}\n.include {header}\n.include {netlist}\n"
                     f"{project_text(os.path.join(ROOT, body))}\n")
    return path


def run_ngspice(deck, work):
    log = deck[:-3] + ".log"
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=work,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {os.path.basename(deck)} (see {log})")
    return text


def echoed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{name} not printed")
    value = float(found[-1])
    if not np.isfinite(value):
        raise MeasureError(f"{name} = {found[-1]}")
    return value


# ------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------

def demodulated(time, ca_out, vcm, dm, dmb, vdd, start, stop, period=PERIOD):
    """Mean of (ca_out - vcm) with the sign of the closed demodulator pair over [start, stop].

    After each ca_rst the square wave's own mean relaxes with Rf Cf, and a drift d gives
    d T / 4 of false signal per cycle. The one-cycle moving mean, which holds that drift
    and none of the square wave, is taken off first.
    """
    step = 0.5e-9
    if start - period / 2 < time[0] or stop + period / 2 > time[-1]:
        raise MeasureError("demodulation window lies outside the record")
    grid = np.arange(start - period / 2, stop + period / 2, step)
    signal = np.interp(grid, time, ca_out) - np.interp(grid, time, vcm)
    span = int(round(period / step))
    area = np.concatenate(([0.0], np.cumsum(signal)))
    moving = (area[span:] - area[:-span]) / span
    centre = slice(span // 2, span // 2 + len(moving))
    grid, signal = grid[centre], signal[centre] - moving
    keep = (grid >= start) & (grid < stop)
    grid, signal = grid[keep], signal[keep]
    closed = np.interp(grid, time, dm) > vdd / 2
    crossed = np.interp(grid, time, dmb) > vdd / 2
    sign = np.where(closed & ~crossed, 1.0, np.where(crossed & ~closed, -1.0, 0.0))
    if not (sign > 0).any() or not (sign < 0).any():
        raise MeasureError("the demodulator does not commute in the window")
    return float(np.mean(signal * sign))


def front_end(levels, vdd):
    """Model parameters from the demodulated front-end levels (volts) of the five states.

    u = k Q - b Q^2 for Q >= 0, with k = VDD / (2 Cf) and b = 4 k^2 / (SR T), fitted exactly
    through x = 0.5 and x = 1; the small states use u = k Q.
    """
    offset_ff = 0.0
    for _ in range(4):
        charge = np.array([offset_ff + 0.5 * SENSOR_FS_FF, offset_ff + SENSOR_FS_FF])
        solve = np.column_stack([charge, -charge ** 2])
        k, b = np.linalg.solve(solve, [levels["half"], levels["one"]])
        if not k > 0:
            raise MeasureError(f"front-end gain {k:.4g} V/fF is not positive")
        offset_ff = levels["zero"] / k
    slew = 4.0 * k * k / (b * 1e-3 * PERIOD * 1e9) if b > 0 else np.inf
    return {"cf_ff": vdd / (2.0 * k),
            "unit_ff": (levels["cal40"] - levels["cal32"]) / (8.0 * k),
            "cal_offset_ff": levels["cal32"] / k,
            "op_offset_ff": offset_ff,
            "slew_v_us": slew}


def edge_slew_v_us(time, ca_out, start, stop):
    """Mean 80 % to 20 % slope of ca_out over the edges inside [start, stop]."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], ca_out[keep]
    edges = start + PERIOD / 2 * np.arange(1, int((stop - start) / (PERIOD / 2)))
    slopes = []
    for edge in edges:
        before = np.interp(edge - 0.1e-6, t, v)
        after = np.interp(edge + 0.6e-6, t, v)
        near = (t > edge - 0.1e-6) & (t < edge + 0.6e-6)
        swing = after - before
        if abs(swing) < 0.05 or np.count_nonzero(near) < 4:
            continue
        high = before + 0.8 * swing
        low = before + 0.2 * swing
        level = (v[near] - before) / swing
        tn = t[near]
        first = tn[np.argmax(level > 0.2)]
        last = tn[np.argmax(level > 0.8)]
        if last > first:
            slopes.append(abs(high - low) / (last - first))
    if not slopes:
        raise MeasureError("no full-scale edge of ca_out found")
    return 1e-6 * float(np.mean(slopes))


def integrator(path, vdd):
    """Gain, time constant and offset of the lossy integrator from its step in model_integ.sp.

    The gain keeps the sign that the demodulator's dm phase gives it.
    """
    time, wave = read_wrdata(path, ["out", "vcm", "ca_out", "dm", "dmb"])
    output = wave["out"] - wave["vcm"]
    rest, _ = settled_value(time, output, *INTEG_REST_S)
    level, tau = settled_value(time, output, *INTEG_STEP_S)
    if not np.isfinite(tau):
        raise MeasureError("the integrator step shows no settling")
    drive = demodulated(time, wave["ca_out"], wave["vcm"], wave["dm"], wave["dmb"], vdd, *INTEG_DRIVE_S)
    gain = (level - rest) / drive
    if not 0.5 < abs(gain) < 5.0:
        raise MeasureError(f"integrator gain {gain:.4g} is out of range")
    return {"gain_signed": gain, "int_gain": abs(gain), "int_tau_ns": 1e9 * tau, "int_offset_v": rest}


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------

def build_model(work):
    obj = os.path.join(work, "verilated")
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "sam_model_run", "-Mdir", obj, "-j", "1"] + [os.path.join(ROOT, f) for f in RTL]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    binary = os.path.join(obj, "Vsam_model_run")
    if result.returncode != 0 or not os.path.exists(binary):
        raise MeasureError(f"verilator failed: {result.stderr[-2000:]}")
    return binary


def run_model(binary, work, name, schedule, parameters):
    schedule_path = os.path.join(work, f"{name}.schedule")
    trace_path = os.path.join(work, f"{name}.trace")
    with open(schedule_path, "w") as handle:
        for at_us, level, x, offset in schedule:
            handle.write(f"{at_us:.4f} {level} {x:.6f} {offset:.6f}\n")
    plusargs = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    result = subprocess.run([binary, f"+schedule={schedule_path}", f"+trace={trace_path}"] + plusargs,
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"model run {name} failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    trace = np.loadtxt(trace_path, ndmin=2)
    if trace.shape[0] < 10 or trace.shape[1] != 7:
        raise MeasureError(f"model trace {name} is malformed")
    names = ["time", "out", "code", "cal_done", "strobe", "x", "rst_n"]
    result = {n: trace[:, i] for i, n in enumerate(names)}
    result["time"] = result["time"] * 1e-6
    return result


def value_before(trace, at_us):
    """Model output at the last clock edge before at_us."""
    before = np.flatnonzero(trace["time"] < at_us * 1e-6 - 1e-9)
    if len(before) == 0:
        raise MeasureError(f"no model sample before {at_us} us")
    return float(trace["out"][before[-1]])


def model_points(trace):
    """The model's record in the channel bench's terms, fitted with the same windows."""
    wave = {"diff": trace["out"], "segments": 2.0 * (trace["x"] + 1.0), "state": 0 * trace["out"]}
    done = rising_edge(trace["time"], trace["cal_done"], 0.5, "model cal_done")
    return settled_points(trace["time"], wave, 4, done), int(trace["code"][-1])


def sweep_schedule(release_us, calibrated_us):
    values = np.round(np.linspace(-1.0, 1.0, SWEEP_POINTS), 6)
    rows = [(0.0, 0, 0.0, 0.0), (release_us, 1, 0.0, 0.0)]
    ends = []
    for i, x in enumerate(values):
        start = calibrated_us + i * SWEEP_HOLD_US
        rows.append((start, 1, float(x), 0.0))
        ends.append(start + SWEEP_HOLD_US)
    rows.append((ends[-1] + 1.0, -1, 0.0, 0.0))
    return values, ends, rows


def offset_schedule(unit_ff):
    offsets = np.round(np.arange(-OFFSET_RANGE_LSB, OFFSET_RANGE_LSB + 1e-9, OFFSET_STEP_LSB), 6)
    rows, ends = [(0.0, 0, 0.0, 0.0)], []
    for i, lsb in enumerate(offsets):
        start = 2.0 + i * OFFSET_BLOCK_US
        rows.append((start, 0, 0.0, float(lsb * unit_ff)))
        rows.append((start + 5.0, 1, 0.0, float(lsb * unit_ff)))
        ends.append(start + OFFSET_BLOCK_US - 1.0)
    rows.append((ends[-1] + 2.0, -1, 0.0, 0.0))
    return offsets, ends, rows


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def block_parameters(work, decks, vdd, channel):
    """Model parameters from the block runs, with the transistor channel run beside them
    where channel is set."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        channel_job = pool.submit(run_ngspice, decks["channel"], work) if channel else None
        logs = {name: run_ngspice(decks[name], work) for name in ("ca", "integ", "psrr")}
        binary = build_model(work)
        if channel_job:
            channel_job.result()

    # integrator, running on the real clock, and supply rejection
    parameters = integrator(os.path.join(work, "model_integ.dat"), vdd)
    gain = parameters.pop("gain_signed")
    parameters.update({"vdd_dc": vdd, "psrr_gain": 10 ** (-echoed(logs["psrr"], "ca_psrr_db") / 20)})

    # front end, demodulated with the sign that the integrator gives it
    names = ["ca_out", "vcm", "dm", "dmb"]
    time, wave = read_wrdata(os.path.join(work, "model_ca.dat"), names)
    levels = {state: np.sign(gain) * demodulated(time, wave["ca_out"], wave["vcm"], wave["dm"], wave["dmb"], vdd,
                                                 1e-6 * (start + STATE_WINDOW_US[0]),
                                                 1e-6 * (start + STATE_WINDOW_US[1]))
              for state, start in STATE_START_US.items()}
    parameters.update(front_end(levels, vdd))
    edge_slew = edge_slew_v_us(time, wave["ca_out"], 1e-6 * (STATE_START_US["one"] + STATE_WINDOW_US[0]),
                               1e-6 * (STATE_START_US["one"] + STATE_WINDOW_US[1]))
    # no compression between x = 0.5 and 1: the slew term is left out
    if not np.isfinite(parameters["slew_v_us"]):
        parameters["slew_v_us"] = 1e9

    figures = {"cf_ff": parameters["cf_ff"],
               "unit_ff": parameters["unit_ff"],
               "op_offset_ff": parameters["op_offset_ff"],
               "cal_offset_ff": parameters["cal_offset_ff"],
               "slew_fit_v_per_us": parameters["slew_v_us"],
               "slew_edge_v_per_us": edge_slew,
               "int_gain": parameters["int_gain"],
               "int_tau_us": 1e-3 * parameters["int_tau_ns"],
               "int_offset_mv": 1e3 * parameters["int_offset_v"],
               "psrr_gain": parameters["psrr_gain"]}
    return parameters, figures, binary


def channel_schedule(release_us):
    """The model in the timeline of model_channel.sp."""
    schedule = [(0.0, 0, 0.0, 0.0), (release_us, 1, 0.0, 0.0)]
    return schedule + [(at, 1, x, 0.0) for at, x in CHANNEL_STEPS_US] + [(CHANNEL_END_US, -1, 0.0, 0.0)]


def agreement(work, vdd, parameters, binary):
    """The model against the calibrated transistor channel at x = 0.5."""
    ttime, twave = read_wrdata(os.path.join(work, "wave.dat"), NAMES)
    release = rising_edge(ttime, twave["rst_n"], vdd / 2, "rst_n")
    done = rising_edge(ttime, twave["cal_done"], vdd / 2, "cal_done")
    found = {p["x"]: p["out_v"] for p in settled_points(ttime, twave, 4, done) if p["state"] == 0}
    if set(found) != {0.0, 0.5, 1.0}:
        raise MeasureError(f"transistor levels at x = {sorted(found)}")
    full_scale = full_scale_v(list(found), list(found.values()))

    trace = run_model(binary, work, "mirror", channel_schedule(release * 1e6), parameters)
    points, model_code = model_points(trace)
    model_levels = {p["x"]: p["out_v"] for p in points if p["state"] == 0}
    if 0.5 not in model_levels:
        raise MeasureError("the model has no settled level at x = 0.5")
    difference = 100.0 * (model_levels[0.5] - found[0.5]) / full_scale
    return {"agreement_pct": abs(difference),
            "agreement_signed_pct": difference,
            "transistor_mv": 1e3 * found[0.5],
            "model_mv": 1e3 * model_levels[0.5],
            "full_scale_mv": 1e3 * full_scale,
            "transistor_code": int(round(twave["code"][-1])),
            "model_code": model_code}


def sweeps(work, vdd, parameters, binary):
    """The model's 41-point sweep and offset sweep, after its own calibration.

    The model is released when the channel decks release rst_n, 1 us after a 20 us
    supply ramp passes 1.62 V.
    """
    release_us = 20.0 * 1.62 / vdd + 1.0
    trace = run_model(binary, work, "mirror", channel_schedule(release_us), parameters)
    done = rising_edge(trace["time"], trace["cal_done"], 0.5, "model cal_done")

    calibrated = done * 1e6 + 10.0
    values, ends, rows = sweep_schedule(release_us, calibrated)
    sweep = run_model(binary, work, "sweep", rows, parameters)
    outputs = np.array([value_before(sweep, end) for end in ends])
    worst, _, _ = nonlinearity_pct(values, outputs)
    model_full_scale = full_scale_v(values, outputs)
    with open(os.path.join(work, "sweep.dat"), "w") as handle:
        handle.write("x out_v\n")
        for x, y in zip(values, outputs):
            handle.write(f"{x:.6f} {y:.9e}\n")

    offsets, ends, rows = offset_schedule(parameters["unit_ff"])
    swept = run_model(binary, work, "offsets", rows, parameters)
    residual = np.array([100.0 * value_before(swept, end) / model_full_scale for end in ends])
    with open(os.path.join(work, "offsets.dat"), "w") as handle:
        handle.write("offset_lsb residual_pct\n")
        for lsb, value in zip(offsets, residual):
            handle.write(f"{lsb:.3f} {value:.6f}\n")
    return {"nonlinearity_pct": worst,
            "model_full_scale_mv": 1e3 * model_full_scale,
            "model_code": int(trace["code"][-1]),
            "offset_sweep_min_pct": residual.min(),
            "offset_sweep_max_pct": residual.max(),
            "offset_sweep_lsb_pct": 100.0 * parameters["unit_ff"] / SENSOR_FS_FF}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["agreement", "sweep"])
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not args.work or not header or not netlist or not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    work = args.work
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")

    bodies = [("ca", "benches/model_ca.sp"), ("integ", "benches/model_integ.sp"), ("psrr", "benches/psrr_ca.sp")]
    if args.part == "agreement":
        bodies.append(("channel", "benches/model_channel.sp"))
    decks = {name: compose(body, f"{name}.sp", work, header, netlist) for name, body in bodies}

    parameters, figures, binary = block_parameters(work, decks, vdd, channel=args.part == "agreement")
    if args.part == "agreement":
        figures.update(agreement(work, vdd, parameters, binary))
    else:
        figures.update(sweeps(work, vdd, parameters, binary))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"model_bench: {err}", file=sys.stderr)
        sys.exit(1)
