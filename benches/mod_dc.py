# ==============================================================================
# mod_dc.py       whole modulator at half scale: mean-code error, model agreement
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402

LEVEL = 0.4
# Model runs from rest at +-0.4 and +-0.75 V with every RC 25% high: the
# window after 24 periods is within 0.05% of span of the long-run mean.
SETTLE = 24
AVERAGE = 128
SPAN = 1.6


def model_means(folder, figures):
    """Plain mean codes of the model over the transistor runs' window at +-LEVEL."""
    parameters = blocks.model_parameters(figures)
    means = {}
    for volts in (LEVEL, -LEVEL):
        name = f"model_dc{'p' if volts > 0 else 'm'}"
        codes = blocks.run_model(folder, name, parameters, [f"+dc={volts:.6f}", f"+periods={SETTLE + AVERAGE + 1}"])
        means[volts] = measure.mean_code(modulator.window(codes, AVERAGE, SETTLE))
    return means


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks_folder = folder / "blocks"

    # The block benches take about a minute on one core beside the two
    # transistor runs, so the bench's wall time stays that of the longest level.
    with ThreadPoolExecutor(2) as pool:
        transistors = pool.submit(modulator.simulate, [LEVEL, -LEVEL], SETTLE + AVERAGE + 1, folder)
        extraction = pool.submit(blocks.extract, blocks_folder, 1)
        try:
            figures = extraction.result()
        except (blocks.BlockError, ValueError, OSError, KeyError) as error:
            print(f"mod_dc: block benches: {error}", file=sys.stderr)
            transistors.result()
            return 1
        runs = transistors.result()

    means, errors, gain, offset = modulator.dc_figures(runs, LEVEL, AVERAGE, SETTLE, "plain")
    try:
        model = model_means(blocks_folder, figures)
    except (blocks.BlockError, ValueError, OSError) as error:
        print(f"mod_dc: model: {error}", file=sys.stderr)
        return 1
    differences = [100 * (model[volts] - means[volts]) / modulator.LEVELS_PER_VOLT / SPAN for volts in means]

    print(f"mean_pos = {means[LEVEL]:.5f}")
    print(f"mean_neg = {means[-LEVEL]:.5f}")
    print(f"gain_err_pct = {gain:.4f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"err_pos_signed_pct = {errors[LEVEL]:.4f}")
    print(f"err_neg_signed_pct = {errors[-LEVEL]:.4f}")
    print(f"err_pos_pct = {abs(errors[LEVEL]):.4f}")
    print(f"err_neg_pct = {abs(errors[-LEVEL]):.4f}")
    print(f"model_mean_pos = {model[LEVEL]:.5f}")
    print(f"model_mean_neg = {model[-LEVEL]:.5f}")
    print(f"agree_signed_pos_pct = {differences[0]:.4f}")
    print(f"agree_signed_neg_pct = {differences[1]:.4f}")
    print(f"agree_pct = {abs(measure.worst(differences, key=abs)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
