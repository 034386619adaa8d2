# ==============================================================================
# valid_count.py  settling of the model's wake cases, for VALID
# ==============================================================================
"""Usage: python3 scripts/valid_count.py OUTDIR [--periods N] [--parameters MODEL_BENCH_LOG]"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402

WINDOW = 16
BAND = 0.25
FINAL = 128


def last_unsettled(codes, window=WINDOW, band=BAND, final=FINAL):
    """The last code (from 1) whose mean with the window - 1 codes before it lies outside band of the final mean; 0 if none."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < window + final or not np.all(np.isfinite(codes)):
        raise ValueError("too few codes, or a code that is not a number")
    target = codes[-final:].mean()
    means = np.convolve(codes, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means - target) > band)[0]
    if outside.size and outside[-1] >= means.size - final // 2:
        raise ValueError("the codes have not settled by the end of the run")
    return int(outside[-1] + window) if outside.size else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--periods", type=int, default=300)
    parser.add_argument("--parameters", help="a model bench's log, for one corner's block parameters")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    worst = 0
    parameters = runs.read_parameters(args.parameters) if args.parameters else {}
    for name, (plusargs, chosen, kind) in runs.cases(65536, parameters).items():
        if kind != "wake":
            continue
        codes = runs.run(folder, name, [plusargs[0], f"+periods={args.periods}"], chosen)
        at = last_unsettled(codes)
        worst = max(worst, at)
        print(f"{name:18s} at_limit = {runs.periods_at_limit(codes)}  last_unsettled = {at}  "
              f"final = {codes[-FINAL:].mean():.3f}")
    print(f"last_unsettled = {worst}")


if __name__ == "__main__":
    main()
