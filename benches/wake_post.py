# ==============================================================================
# wake_post.py    settling, VALID and phase figures of the wake bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modulator  # noqa: E402

# A diode-connected NMOS at gm/Id below 20 /V moves less than 0.5 mV for a 1%
# change of its current, so 0.5 mV on the ib1 node is a conservative 1% band.
BIAS_BAND = 0.5e-3
CM_BAND = 10e-3
FINAL_WINDOW = 4e-6


def settle(table, start):
    time = modulator.column(table, "time")
    late = time >= time[-1] - FINAL_WINDOW
    times = {}
    signals = {
        "bias": modulator.column(table, "v(xdut.ib1)"),
        "cm1": (modulator.column(table, "v(xdut.v1p)") + modulator.column(table, "v(xdut.v1n)")) / 2,
        "cm2": (modulator.column(table, "v(xdut.v2p)") + modulator.column(table, "v(xdut.v2n)")) / 2,
    }
    for name, values in signals.items():
        band = BIAS_BAND if name == "bias" else CM_BAND
        times[name] = measure.settling_time(time, values, float(np.mean(values[late])), band, start)
    return times


def valid_high_time(table, vdd):
    """Time over the whole run with VALID above VDD/2, crossings interpolated."""
    time = measure._vector(modulator.column(table, "time"), "time")
    valid = measure._vector(modulator.column(table, "v(valid)"), "v(valid)", time.size)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time is not rising")
    level = valid - vdd / 2
    start, end, step = level[:-1], level[1:], np.diff(time)
    both = (start > 0) & (end > 0)
    total = float(np.sum(step[both]))
    crossing = (start > 0) != (end > 0)
    share = np.where(start[crossing] > 0, start[crossing], end[crossing]) / np.abs(end[crossing] - start[crossing])
    return total + float(np.sum(share * step[crossing]))


def phase_errors(table, vdd):
    """DRDY intervals after the first that do not hold 16 CLK_C rising edges, and the intervals counted."""
    time = modulator.column(table, "time")
    clock = modulator.rising_edges(time, modulator.column(table, "v(clk_c)"), vdd / 2)
    ready = modulator.rising_edges(time, modulator.column(table, "v(drdy)"), vdd / 2)
    return measure.phase_errors(clock, ready)


# ------------------------------------------------------------------------------
# decim's rail at release
# ------------------------------------------------------------------------------

RAIL_BAND = 0.01
BEFORE = 1e-6
AFTER_ON = 0.5e-6


def header_on(table, release):
    """Time from PD release until vdd_dec stays within 1% of VDD."""
    time = modulator.column(table, "time")
    supply = modulator.column(table, "v(vdd)")
    rail = modulator.column(table, "v(xdut.vdd_dec)")
    after = time >= release
    if not np.any(after) or time[-1] - release < AFTER_ON:
        raise ValueError("the run ends before the release")
    outside = after & (supply - rail > RAIL_BAND * supply)
    if outside[-1]:
        raise ValueError("vdd_dec is not within 1% of VDD at the end of the run")
    if not np.any(outside):
        return 0.0
    return float(time[np.nonzero(outside)[0][-1] + 1] - release)


def vdd_dip(table, release, on_time):
    """VDD's largest fall below its mean of the microsecond before release, while the header turns on.

    Returns the dip and, for comparison, the same fall within that
    microsecond, which is the clock's ripple in power-down.
    """
    time = modulator.column(table, "time")
    supply = modulator.column(table, "v(vdd)")
    before = (time >= release - BEFORE) & (time < release)
    during = (time >= release) & (time <= release + on_time + AFTER_ON)
    if np.count_nonzero(before) < 10 or np.count_nonzero(during) < 2:
        raise ValueError("too few points around the release")
    level = float(np.mean(supply[before]))
    return float(np.max(level - supply[during])), float(np.max(level - supply[before]))
