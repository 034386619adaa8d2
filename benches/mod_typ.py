# ==============================================================================
# mod_typ.py      whole modulator near full scale: error and power
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modulator  # noqa: E402

LEVEL = 0.75
# Model runs from rest at +-0.4 and +-0.75 V with every RC 25% high: the
# window after 24 periods is within 0.05% of span of the long-run mean.
SETTLE = 24
AVERAGE = 64


def main():
    runs = modulator.simulate([LEVEL, -LEVEL], SETTLE + AVERAGE + 1, Path(os.environ["SIGNOFF_DIR"]))
    means, errors, gain, offset = modulator.dc_figures(runs, LEVEL, AVERAGE, SETTLE, "sinc2")

    # Power over the averaging window of each level; the larger one counts
    powers = [modulator.power_uw(table, edges[SETTLE], edges[SETTLE + AVERAGE - 1])
              for codes, edges, table in runs.values()]

    print(f"mean_pos = {means[LEVEL]:.5f}")
    print(f"mean_neg = {means[-LEVEL]:.5f}")
    print(f"err_pos_signed_pct = {errors[LEVEL]:.4f}")
    print(f"err_neg_signed_pct = {errors[-LEVEL]:.4f}")
    print(f"gain_err_pct = {gain:.4f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"err_pct = {abs(measure.worst(list(errors.values()), key=abs)):.4f}")
    print(f"power_uw = {measure.worst(powers):.2f}")


if __name__ == "__main__":
    main()
