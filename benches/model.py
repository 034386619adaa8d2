# ==============================================================================
# model.py        real-number model with block parameters: SNDR, supply tone
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402

RATE = 256e3
BAND = 1e3
PERIODS = 16384
SETTLE = 64
FULL_SCALE = 0.8 * modulator.LEVELS_PER_VOLT
SINE_VOLTS = 0.8 / np.sqrt(2)
RIPPLE_VOLTS = 20e-3
ALIAS_HZ = blocks.RIPPLE_HZ - 4 * RATE


def sine_hz(periods=PERIODS, near=332.0):
    """A coherent tone on an odd bin at or below near."""
    bin_hz = RATE / periods
    return (2 * int(near / bin_hz / 2) + 1) * bin_hz


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = blocks.extract(folder)
        samples = blocks.mismatch_samples(folder / "mismatch")
        worst = blocks.worst_samples(samples)
        parameters = blocks.model_parameters(figures)
        parameters.update(blocks.mismatch_parameters(worst))
        blocks.print_samples(samples, worst)
        blocks.print_figures(figures, parameters)
        print(f"model_integrate_ratio = {blocks.predicted_integrate_ratio(figures):.5f}")

        frequency = sine_hz()
        cases = {
            "model_sine": [f"+amplitude={SINE_VOLTS:.9g}", f"+frequency={frequency:.9g}",
                           f"+periods={PERIODS + SETTLE}"],
            "model_ripple": [f"+ripple={RIPPLE_VOLTS:.9g}", f"+ripple_hz={blocks.RIPPLE_HZ:.9g}",
                             f"+periods={PERIODS + SETTLE}"],
        }
        with ThreadPoolExecutor(2) as pool:
            futures = {name: pool.submit(blocks.run_model, folder, name, parameters, plusargs)
                       for name, plusargs in cases.items()}
            codes = {name: future.result()[-PERIODS:] for name, future in futures.items()}
        for name, values in codes.items():
            if values.size != PERIODS:
                raise blocks.BlockError(f"{name} wrote {values.size} codes, {PERIODS} needed")

        sndr, level = measure.sndr_db(codes["model_sine"], RATE, BAND, frequency, full_scale=FULL_SCALE)
        _, tone = measure.sndr_db(codes["model_ripple"], RATE, BAND, ALIAS_HZ, full_scale=FULL_SCALE)
    except (blocks.BlockError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"sine_hz = {frequency:.4f}")
    print(f"level_dbfs = {level:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"tone_dbfs = {tone:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
