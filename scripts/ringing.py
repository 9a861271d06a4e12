# ------------------------------------------------------------------
# ringing.py    decay of the kicked op-amps, ringing bench
# ------------------------------------------------------------------
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata

# Kick instants of benches/opamp_ringing.sp and the state each op-amp is in
KICKS = [
    (0.4e-6, {"out": "int_reset", "ca_out": "ca_reset"}),
    (2.6e-6, {"out": "int_integrating", "ca_out": "ca_operation"}),
    (4.8e-6, {"out": "int_lossy", "ca_out": "ca_operation"}),
]
EARLY = (0.0, 0.5e-6)
LATE = (1.0e-6, 1.5e-6)
GRID_STEP = 0.5e-9
UNDAMPED_DB = -20.0
SMALLEST_KICK = 1e-4


def residual_peak(time, value, start, stop):
    """Largest departure from a quadratic fitted over [start, stop].

    The quadratic takes the slow settling of the lossy integrator and the
    drift of the open integrator, and leaves any ringing.
    """
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3g}..{stop:.3g} s lies outside the record")
    grid = np.arange(start, stop, GRID_STEP)
    wave = np.interp(grid, time, value)
    age = (grid - start) / (stop - start)
    fit = np.polyval(np.polyfit(age, wave, 2), age)
    return float(np.max(np.abs(wave - fit)))


def decay_db(time, value, kick):
    early = residual_peak(time, value, kick + EARLY[0], kick + EARLY[1])
    if early < SMALLEST_KICK:
        raise MeasureError(f"the kick at {kick * 1e6:.2f} us moved the output by {early:.3g} V only")
    late = residual_peak(time, value, kick + LATE[0], kick + LATE[1])
    return 20.0 * math.log10(max(late, 1e-12) / early)


def states(time, wave):
    """Worst decay, in dB, of each op-amp state."""
    worst = {}
    for kick, names in KICKS:
        for signal, state in names.items():
            figure = decay_db(time, wave[signal], kick)
            worst[state] = max(figure, worst.get(state, -math.inf))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ringing.dat"))
    args = parser.parse_args(argv)

    try:
        time, wave = read_wrdata(args.data, ["out", "ca_out"])
        worst = states(time, wave)
    except MeasureError as err:
        print(f"ringing: {err}", file=sys.stderr)
        return 1

    for state, figure in worst.items():
        print(f"{state}_decay_db = {figure:.2f}")
    print(f"ringing_decay_db = {max(worst.values()):.2f}")
    print(f"ringing_undamped = {sum(figure > UNDAMPED_DB for figure in worst.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
