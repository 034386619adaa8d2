# ==============================================================================
# mod_dc.py       whole modulator at half scale: mean-code error
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modulator  # noqa: E402

LEVEL = 0.4
# Model runs from rest at +-0.4 and +-0.75 V with every RC 25% high: the
# window after 24 periods is within 0.05% of span of the long-run mean.
SETTLE = 24
AVERAGE = 128


def main():
    runs = modulator.simulate([LEVEL, -LEVEL], SETTLE + AVERAGE + 1, Path(os.environ["SIGNOFF_DIR"]))
    means, errors, gain, offset = modulator.dc_figures(runs, LEVEL, AVERAGE, SETTLE, "plain")
    print(f"mean_pos = {means[LEVEL]:.5f}")
    print(f"mean_neg = {means[-LEVEL]:.5f}")
    print(f"gain_err_pct = {gain:.4f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"err_pos_signed_pct = {errors[LEVEL]:.4f}")
    print(f"err_neg_signed_pct = {errors[-LEVEL]:.4f}")
    print(f"err_pos_pct = {abs(errors[LEVEL]):.4f}")
    print(f"err_neg_pct = {abs(errors[-LEVEL]):.4f}")


if __name__ == "__main__":
    main()
