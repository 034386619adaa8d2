# ==============================================================================
# plots.py        datasheet plots from recorded runs
# ==============================================================================
"""Write doc/plots/*.png from the model runs and a sign-off run's records.

Usage: python3 scripts/plots.py MODEL_RUNS SIGNOFF_OUT
The PNG files are generated: rerun this script, never edit them.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import modulator  # noqa: E402

RATE = 256e3


def spectrum(codes):
    count = codes.size
    index = np.arange(count)
    window = sum(weight * np.cos(2 * np.pi * order * index / count)
                 for order, weight in enumerate((0.35875, -0.48829, 0.14128, -0.01168)))
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (0.8 * modulator.LEVELS_PER_VOLT) ** 2 * (window.sum() / 2) ** 2
    return np.fft.rfftfreq(count, 1 / RATE), 10 * np.log10(power / full_scale + 1e-30)


def model_spectrum(runs, out):
    codes = np.loadtxt(runs / "sine_332.txt")[-65536:]
    freq, level = spectrum(codes)
    plt.figure(figsize=(6, 3.2))
    plt.semilogx(freq[1:], level[1:], linewidth=0.6)
    plt.axvline(1e3, color="grey", linestyle="--", linewidth=0.8)
    plt.xlim(10, RATE / 2)
    plt.ylim(-180, 5)
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("dBFS")
    plt.title(f"Model with the tt block parameters, -3 dBFS at 332 Hz, {codes.size:,} periods (model/runs.py)", fontsize=8)
    plt.grid(True, which="both", linewidth=0.3)
    plt.tight_layout()
    plt.savefig(out / "model_spectrum.png", dpi=110)
    plt.close()


def whole_circuit_codes(signoff, out):
    folder = signoff / "spec/mod_typ/tt"
    plt.figure(figsize=(6, 3.2))
    for name, label in (("dcp0_750", "+0.75 V"), ("dcm0_750", "-0.75 V")):
        codes, edges = modulator.codes(modulator.read_table(folder / f"{name}.data"), 1.8)
        plt.step(np.arange(codes.size), codes, where="mid", linewidth=0.8, label=label)
    for level in (0.75, -0.75):
        plt.axhline(level * modulator.LEVELS_PER_VOLT, color="grey", linestyle="--", linewidth=0.6)
    plt.xlabel("Sampling period")
    plt.ylabel("Code")
    plt.title("Whole circuit at tt, int1 extracted, other blocks schematic (signoff run, bench mod_typ)", fontsize=8)
    plt.legend(fontsize=7)
    plt.grid(True, linewidth=0.3)
    plt.tight_layout()
    plt.savefig(out / "mod_typ_codes.png", dpi=110)
    plt.close()


def main():
    runs, signoff = Path(sys.argv[1]), Path(sys.argv[2])
    out = ROOT / "doc/plots"
    out.mkdir(parents=True, exist_ok=True)
    model_spectrum(runs, out)
    whole_circuit_codes(signoff, out)


if __name__ == "__main__":
    main()
