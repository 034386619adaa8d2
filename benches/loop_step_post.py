#!/usr/bin/env python3
# ==============================================================================
# loop_step_post.py   overshoot and ringing of the integrator steps
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CASES = {1: "int1", 2: "int2", 3: "quant_integ", 4: "quant_rdp"}

# Step instants (s) and the windows around them, as in loop_step.sp
STEPS = {"dm": (0.5e-6, 2.9e-6), "cm": (3.0e-6, 11.9e-6)}
BEFORE, FINAL = 0.1e-6, 0.5e-6
BAND = 0.01


class StepError(Exception):
    pass


def response(time, values, start, stop):
    """Overshoot (% of the step), ringing count and 1% settling time of one step."""
    initial = values[(time > start - BEFORE) & (time < start)]
    final = values[(time > stop - FINAL) & (time < stop)]
    if initial.size == 0 or final.size == 0:
        raise StepError("the run does not cover the step's windows")
    initial, final = initial.mean(), final.mean()
    step = final - initial
    if step == 0:
        raise StepError("the output did not move")
    window = (time >= start) & (time <= stop)
    time, error = time[window], (values[window] - final) / step
    overshoot = 100.0 * max(0.0, error.max())

    # Ringing: excursions past the final value by more than the band, counted
    # from the first time that the output reaches it.
    reached = np.nonzero(error >= 0)[0]
    rings = 0
    if reached.size:
        side = 0
        for value in error[reached[0]:]:
            if value > BAND and side <= 0:
                side, rings = 1, rings + 1
            elif value < -BAND and side >= 0:
                side, rings = -1, rings + 1
    settle = measure.settling_time(time, values[window], final, BAND * abs(step), start)
    return overshoot, rings, settle, step


def read(path):
    if not path.exists():
        raise StepError(f"{path.name} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise StepError(f"{path.name} is not a table of time, dm and cm")
    return table[:, 0], table[:, 1], table[:, 3]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for case, name in CASES.items():
            time, dm, cm = read(folder / f"step_{case}")
            for mode, values in (("dm", dm), ("cm", cm)):
                overshoot, rings, settle, step = response(time, values, *STEPS[mode])
                print(f"{name} {mode}: step {1e3 * step:.3f} mV, settles to 1% in {1e9 * settle:.0f} ns")
                print(f"overshoot_{mode}_{name}_pct = {overshoot:.2f}")
                print(f"rings_{mode}_{name} = {rings}")
    except (StepError, ValueError) as error:
        sys.exit(f"loop_step_post: {error}")


if __name__ == "__main__":
    main()
