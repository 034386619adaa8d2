# ==============================================================================
# runs.py         long model records, ideal or with block parameters
# ==============================================================================
"""Run the real-number model on its long records.

Usage: python3 model/runs.py OUTDIR [--parameters MODEL_LOG] [--periods N] [--jobs N]

MODEL_LOG is the log of the model bench at one corner (its param_* lines);
without it the model runs with its nominal, ideal parameters. Writes the codes
of every case, sndr_level.csv, sndr_tones.csv, the idle and -3 dBFS spectra
and wakes.csv to OUTDIR, and prints one line per case. Exits non-zero when a
run fails or a figure is missing.
"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402

RATE = 256e3
BAND = 1e3
LEVELS_PER_VOLT = 16 * 10 / 23 / 0.8
FULL_SCALE = 0.8 * LEVELS_PER_VOLT
SETTLE = 64
RC_SCALED = ("TAU_IN", "TAU_DAC", "TAU_2", "TAU_31", "TAU_32", "TAU_REF")
NOMINAL = {"TAU_IN": 23 * 43.5e3 * 10e-12, "TAU_DAC": 10 * 43.5e3 * 10e-12, "TAU_2": 84 * 43.5e3 * 10e-12,
           "TAU_31": 292e3 * 5e-12, "TAU_32": 260e3 * 5e-12, "TAU_REF": 650e3 * 5e-12}
LEVELS_DBFS = (-80, -60, -40, -20, -10, -6, -3, 0)
TONES_HZ = (100, 113, 200, 332, 500, 700, 900)
WAKE_PERIODS = 200
# DC sweep over the mod_dc window: 24 settling periods, then 128 averaged
SWEEP_SETTLE = 24
SWEEP_AVERAGE = 128
SETTLED_CODES = 0.1


def read_parameters(path):
    """param_NAME = value lines of a model bench log, as model parameters."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"param_(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1).upper()] = float(match.group(2))
    if not found:
        raise SystemExit(f"{path} holds no param_ lines")
    return found


def periods_at_limit(codes):
    """Periods from the start of conversion until the code leaves +-8 after first reaching it (0: never there)."""
    reached = np.nonzero(np.abs(codes) == 8)[0]
    if reached.size == 0:
        return 0
    left = np.nonzero(np.abs(codes[reached[0]:]) < 8)[0]
    if left.size == 0:
        return len(codes)
    return int(reached[0] + left[0])


def settled_periods(codes, window=32, tolerance=SETTLED_CODES):
    """First period after which every mean over window periods stays within tolerance codes of the last 128."""
    final = measure.mean_code(codes[-128:])
    means = np.convolve(codes, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if outside.size and outside[-1] >= means.size - 1:
        raise SystemExit("a wake case never settles inside its record")
    return int(outside[-1] + window) if outside.size else 0


def coherent_hz(near, periods):
    bin_hz = RATE / periods
    return (2 * int(near / bin_hz / 2) + 1) * bin_hz


def sine(volts, near, periods):
    return [f"+amplitude={volts:.9g}", f"+frequency={coherent_hz(near, periods):.9g}", f"+periods={periods + SETTLE}"]


def cases(periods, parameters):
    """name: (plusargs, parameter set, kind)."""
    minus3 = 0.8 * 10 ** (-3 / 20)
    scaled = {factor: dict(parameters, **{key: parameters.get(key, NOMINAL[key]) * factor for key in RC_SCALED})
              for factor in (0.75, 1.25)}
    table = {
        "dc_pos": (["+dc=0.75", "+periods=400"], parameters, "dc"),
        "dc_neg": (["+dc=-0.75", "+periods=400"], parameters, "dc"),
        "step_pos": (["+step=0.75", "+periods=120"], parameters, "step"),
        "step_neg": (["+step=-0.75", "+periods=120"], parameters, "step"),
        "idle": ([f"+periods={periods + SETTLE}"], parameters, "idle"),
    }
    for volts, name in ((0.8, "wake_pos"), (-0.8, "wake_neg")):
        for factor, label in ((0.75, "fast_rc"), (1.25, "slow_rc")):
            table[f"{name}_{label}"] = ([f"+dc={volts}", f"+periods={WAKE_PERIODS}"], scaled[factor], "wake")
        table[name] = ([f"+dc={volts}", f"+periods={WAKE_PERIODS}"], parameters, "wake")
    for step in range(-15, 16):
        volts = step * 0.05
        table[f"sweep_{step + 15:02d}"] = ([f"+dc={volts:.2f}", f"+periods={SWEEP_SETTLE + SWEEP_AVERAGE + 8}"],
                                          parameters, "sweep")
    for level in LEVELS_DBFS:
        table[f"level_{-level}dbfs"] = (sine(0.8 * 10 ** (level / 20), 332, periods), parameters, "level")
    for tone in TONES_HZ:
        name = "sine_332" if tone == 332 else f"tone_{tone}hz"
        table[name] = (sine(minus3, tone, periods), parameters, "tone")
    return table


def run(folder, name, plusargs, parameters):
    codes = blocks.run_model(folder, name, parameters, plusargs)
    np.savetxt(folder / f"{name}.txt", codes, fmt="%d")
    return codes


def spectrum_dbfs(codes):
    """Blackman-Harris spectrum in dBFS per bin (a full-scale sine reads 0 dBFS at its bin)."""
    count = codes.size
    index = np.arange(count)
    window = sum(weight * np.cos(2 * np.pi * order * index / count)
                 for order, weight in enumerate((0.35875, -0.48829, 0.14128, -0.01168)))
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    scale = (FULL_SCALE * window.sum() / 2) ** 2
    return np.fft.rfftfreq(count, 1 / RATE), 10 * np.log10(power / scale + 1e-30)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--parameters")
    parser.add_argument("--periods", type=int, default=16384)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="run only the cases whose names start with this")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(args.parameters) if args.parameters else {}
    table = cases(args.periods, parameters)
    if args.only:
        table = {name: case for name, case in table.items() if name.startswith(args.only)}
        if not table:
            raise SystemExit(f"no case starts with {args.only}")
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(run, folder, name, plusargs, chosen)
                   for name, (plusargs, chosen, kind) in table.items()}
        results = {name: future.result() for name, future in futures.items()}

    levels, tones, wakes, sweep = [], [], [], []
    print(f"{'case':22s} {'figure':>12s} {'value':>10s}  more")
    for name, (plusargs, chosen, kind) in table.items():
        codes = results[name]
        if kind in ("dc", "wake"):
            volts = float(plusargs[0].split("=")[1])
            mean = measure.mean_code(codes[-128:])
            error = measure.code_error_pct(mean, volts, LEVELS_PER_VOLT)
            limit = periods_at_limit(codes)
            settled = settled_periods(codes)
            if kind == "wake":
                wakes.append((name, volts, limit, settled, f"{mean:.4f}"))
            print(f"{name:22s} {'settled':>12s} {settled:10d}  at the limit until {limit}, mean {mean:.4f}, "
                  f"error {error:+.4f} % of span")
        elif kind == "sweep":
            volts = float(plusargs[0].split("=")[1])
            mean = measure.mean_code(codes[SWEEP_SETTLE:SWEEP_SETTLE + SWEEP_AVERAGE])
            error = measure.code_error_pct(mean, volts, LEVELS_PER_VOLT)
            sweep.append((f"{volts:.2f}", f"{error:.4f}"))
            print(f"{name:22s} {'err_pct':>12s} {error:10.4f}  {volts:+.2f} V, mean {mean:.4f}")
        elif kind == "step":
            print(f"{name:22s} {'at_limit':>12s} {periods_at_limit(codes):10d}")
        elif kind == "idle":
            frequency, level = spectrum_dbfs(codes[-args.periods:])
            write_csv(folder / "spectrum_idle.csv", ["frequency_hz", "level_dbfs"],
                      [(f"{f:.4f}", f"{v:.2f}") for f, v in zip(frequency, level)])
            in_band = (frequency > 5 * RATE / args.periods) & (frequency <= BAND)
            peak = float(level[in_band].max())
            print(f"{name:22s} {'peak_dbfs':>12s} {peak:10.2f}  largest in-band bin, spectrum_idle.csv")
        else:
            frequency = float(plusargs[1].split("=")[1])
            ratio, level = measure.sndr_db(codes[-args.periods:], RATE, BAND, frequency, full_scale=FULL_SCALE)
            if kind == "level":
                levels.append((f"{level:.2f}", f"{ratio:.2f}"))
            else:
                tones.append((f"{frequency:.3f}", f"{level:.2f}", f"{ratio:.2f}"))
            if name == "sine_332":
                spectrum_f, spectrum_level = spectrum_dbfs(codes[-args.periods:])
                write_csv(folder / "spectrum_sine_332.csv", ["frequency_hz", "level_dbfs"],
                          [(f"{f:.4f}", f"{v:.2f}") for f, v in zip(spectrum_f, spectrum_level)])
            print(f"{name:22s} {'sndr_db':>12s} {ratio:10.2f}  {level:.2f} dBFS at {frequency:.3f} Hz")

    outputs = {"sndr_level.csv": (["level_dbfs", "sndr_db"], levels),
               "sndr_tones.csv": (["frequency_hz", "level_dbfs", "sndr_db"], tones),
               "wakes.csv": (["case", "volts", "at_limit_periods", "settled_periods", "mean_code"], wakes),
               "dc_sweep.csv": (["volts", "err_pct"], sweep)}
    for name, (header, rows) in outputs.items():
        if rows:
            write_csv(folder / name, header, rows)


if __name__ == "__main__":
    main()
