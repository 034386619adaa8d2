# ==============================================================================
# model.py        real-number model with block parameters: SNDR, supply tone
# ==============================================================================

import math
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

# decim's words: R = 32 in the sine run, R = 128 in a run of its own
RATE_PINS = {32: 0, 64: 1, 128: 2, 256: 3}
WORDS = 512
WORDS_256 = 256
BAND_256 = 256.0
VALID_CODE = 97
WORD_FULL_SCALE = FULL_SCALE * 2 ** 20


def sine_hz(periods=PERIODS, near=332.0):
    """A coherent tone on an odd bin at or below near."""
    bin_hz = RATE / periods
    return (2 * int(near / bin_hz / 2) + 1) * bin_hz


def decim_periods(ratio, words):
    """Periods of a run whose last words at ratio R are all valid, with two to spare.

    VALID rises with code 97, and decim's first valid word is the first whose
    last 3R - 2 codes all came with VALID high.
    """
    first = VALID_CODE + 3 * ratio - 2
    return (math.ceil(first / ratio) + words + 2) * ratio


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
        frequency_256 = sine_hz(WORDS_256 * 128, near=BAND_256 / 3)
        sine = [f"+amplitude={SINE_VOLTS:.9g}", f"+frequency={frequency:.9g}"]
        sine_256 = [f"+amplitude={SINE_VOLTS:.9g}", f"+frequency={frequency_256:.9g}"]
        periods = max(PERIODS + SETTLE, decim_periods(32, WORDS))

        # The R = 128 run is the longest, so it goes first and the other two
        # share the second worker.
        with ThreadPoolExecutor(2) as pool:
            run_256 = pool.submit(blocks.run_model_words, folder, "model_sine_256", parameters,
                                  [*sine_256, f"+periods={decim_periods(128, WORDS_256)}"], RATE_PINS[128])
            run_32 = pool.submit(blocks.run_model_words, folder, "model_sine", parameters,
                                 [*sine, f"+periods={periods}"], RATE_PINS[32])
            run_ripple = pool.submit(blocks.run_model, folder, "model_ripple", parameters,
                                     [f"+ripple={RIPPLE_VOLTS:.9g}", f"+ripple_hz={blocks.RIPPLE_HZ:.9g}",
                                      f"+periods={PERIODS + SETTLE}"])
            codes, words, flags = run_32.result()
            _, words_256, flags_256 = run_256.result()
            ripple = run_ripple.result()

        # The sine run is longer than the ripple run for decim's sake; the
        # modulator is judged on the same codes as before, those after SETTLE.
        codes = codes[SETTLE:SETTLE + PERIODS]
        ripple = ripple[-PERIODS:]
        for name, values in (("model_sine", codes), ("model_ripple", ripple)):
            if values.size != PERIODS:
                raise blocks.BlockError(f"{name} wrote {values.size} codes, {PERIODS + SETTLE} needed")

        sndr, level = measure.sndr_db(codes, RATE, BAND, frequency, full_scale=FULL_SCALE)
        _, tone = measure.sndr_db(ripple, RATE, BAND, ALIAS_HZ, full_scale=FULL_SCALE)
        decim_sndr, decim_level = measure.decimated_sndr_db(words, flags, RATE / 32, BAND, frequency, WORDS,
                                                            full_scale=WORD_FULL_SCALE)
        decim_sndr_256, decim_level_256 = measure.decimated_sndr_db(words_256, flags_256, RATE / 128, BAND_256,
                                                                    frequency_256, WORDS_256,
                                                                    full_scale=WORD_FULL_SCALE)
    except (blocks.BlockError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"sine_hz = {frequency:.4f}")
    print(f"level_dbfs = {level:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"tone_dbfs = {tone:.3f}")
    print(f"decim_level_dbfs = {decim_level:.3f}")
    print(f"decim_sndr_db = {decim_sndr:.3f}")
    print(f"decim_sine_256_hz = {frequency_256:.4f}")
    print(f"decim_level_256_dbfs = {decim_level_256:.3f}")
    print(f"decim_sndr_256_db = {decim_sndr_256:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
