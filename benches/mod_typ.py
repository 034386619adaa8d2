# ==============================================================================
# mod_typ.py      whole modulator near full scale: error and power
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_power  # noqa: E402
import measure  # noqa: E402
import modulator  # noqa: E402

LEVEL = 0.75
# Model runs from rest at +-0.4 and +-0.75 V with every RC 25% high: the
# window after 24 periods is within 0.05% of span of the long-run mean.
SETTLE = 24
AVERAGE = 64
# Codes of the averaging window replayed into ctrl as transistors
LOGIC_CODES = 4


def logic_shares(runs, folder):
    """ctrl's power at each level, from a transistor run of ctrl fed that level's codes."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    with ThreadPoolExecutor(len(runs)) as pool:
        jobs = {volts: pool.submit(logic_power.run, codes[SETTLE:SETTLE + LOGIC_CODES], folder,
                                   f"logic{'p' if volts > 0 else 'm'}", vdd, header)
                for volts, (codes, edges, table) in runs.items()}
        return {volts: job.result() for volts, job in jobs.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = modulator.simulate([LEVEL, -LEVEL], SETTLE + AVERAGE + 1, folder)
    means, errors, gain, offset = modulator.dc_figures(runs, LEVEL, AVERAGE, SETTLE, "sinc2")

    # Power over the averaging window of each level, the logic's share added;
    # the larger total counts
    logic = logic_shares(runs, folder)
    analog = {volts: modulator.power_uw(table, edges[SETTLE], edges[SETTLE + AVERAGE - 1])
              for volts, (codes, edges, table) in runs.items()}
    totals = {volts: analog[volts] + logic[volts] for volts in runs}
    worst_level = max(totals, key=totals.get)

    print(f"mean_pos = {means[LEVEL]:.5f}")
    print(f"mean_neg = {means[-LEVEL]:.5f}")
    print(f"err_pos_signed_pct = {errors[LEVEL]:.4f}")
    print(f"err_neg_signed_pct = {errors[-LEVEL]:.4f}")
    print(f"gain_err_pct = {gain:.4f}")
    print(f"offset_mv = {offset:.3f}")
    print(f"err_pct = {abs(measure.worst(list(errors.values()), key=abs)):.4f}")
    for volts, name in ((LEVEL, "pos"), (-LEVEL, "neg")):
        print(f"power_blocks_{name}_uw = {analog[volts]:.2f}")
        print(f"power_logic_{name}_uw = {logic[volts]:.2f}")
    print(f"power_logic_uw = {logic[worst_level]:.2f}")
    print(f"power_uw = {totals[worst_level]:.2f}")


if __name__ == "__main__":
    main()
