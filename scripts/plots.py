# ==============================================================================
# plots.py        datasheet plots from recorded runs
# ==============================================================================
"""Write doc/plots/*.png from the model runs and a sign-off run's folders.

Usage: python3 scripts/plots.py MODEL_RUNS SIGNOFF_OUT
       python3 scripts/plots.py --formula    (only the plots drawn from formulas, no runs needed)
The PNG files are generated: rerun this script (make plots), never edit them.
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
import sinc3  # noqa: E402
from run_logs import printed  # noqa: E402

RATE = 256e3
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGSIZE = (6, 3.2)
DPI = 110


def finish(out, name, title):
    plt.title(title, fontsize=8)
    plt.grid(True, which="both", linewidth=0.3)
    plt.tight_layout()
    plt.savefig(out / name, dpi=DPI)
    plt.close()
    print(f"wrote {out / name}")


def require(path):
    if not Path(path).exists():
        raise SystemExit(f"plots: missing {path}")
    return Path(path)


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def model_spectrum(runs, out):
    plt.figure(figsize=FIGSIZE)
    for corner in CORNERS:
        table = np.loadtxt(require(runs / corner / "spectrum_sine_332.csv"), delimiter=",", skiprows=1, ndmin=2)
        plt.semilogx(table[1:, 0], table[1:, 1], linewidth=0.5, color=COLOURS[corner], label=corner)
    plt.axvline(1e3, color="grey", linestyle="--", linewidth=0.8)
    plt.xlim(10, RATE / 2)
    plt.ylim(-180, 5)
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("dBFS")
    plt.legend(fontsize=7)
    finish(out, "spectrum.png", "Model with block parameters, -3 dBFS at 328 Hz, 16,384 periods (make model-runs)")


def model_sndr_level(runs, out):
    plt.figure(figsize=FIGSIZE)
    for corner in CORNERS:
        table = np.loadtxt(require(runs / corner / "sndr_level.csv"), delimiter=",", skiprows=1, ndmin=2)
        plt.plot(table[:, 0], table[:, 1], marker=".", linewidth=0.8, color=COLOURS[corner], label=corner)
    plt.axhline(72, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel("Input level (dBFS)")
    plt.ylabel("SNDR in 1 kHz (dB)")
    plt.legend(fontsize=7)
    finish(out, "sndr_level.png", "Model with block parameters, SNDR against input level (make model-runs)")


# ------------------------------------------------------------------------------
# From formulas
# ------------------------------------------------------------------------------

def decim_response(out):
    frequency = np.geomspace(10, RATE / 2, 6000)
    plt.figure(figsize=FIGSIZE)
    for ratio, colour in zip(sinc3.RATIOS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        plt.semilogx(frequency, sinc3.magnitude_db(frequency, ratio), linewidth=0.7, color=colour,
                     label=f"R = {ratio}, {RATE / ratio / 1e3:g} kS/s")
        plt.axvline(sinc3.BANDS_HZ[ratio], color=colour, linestyle="--", linewidth=0.6)
    plt.xlim(10, RATE / 2)
    plt.ylim(-120, 5)
    plt.xlabel("Input frequency (Hz)")
    plt.ylabel("Gain (dB)")
    plt.legend(fontsize=7, loc="lower left")
    finish(out, "decim_response.png", "decim's sinc3 magnitude from its formula, band edges dashed (scripts/sinc3.py)")


# ------------------------------------------------------------------------------
# Sign-off run records
# ------------------------------------------------------------------------------

def dc_error(runs, signoff, out):
    plt.figure(figsize=FIGSIZE)
    for corner in CORNERS:
        line = require(runs / corner / "dc_sweep.csv")
        table = np.loadtxt(line, delimiter=",", skiprows=1, ndmin=2)
        plt.plot(table[:, 0], table[:, 1], linewidth=0.8, color=COLOURS[corner], label=f"model, {corner}")
        figures = printed(require(signoff / "spec/mod_dc" / corner / "command.log"))
        points = [(0.4, figures["err_pos_signed_pct"]), (-0.4, figures["err_neg_signed_pct"])]
        if corner == "tt":
            typical = printed(require(signoff / "spec/mod_typ/tt/command.log"))
            points += [(0.75, typical["err_pos_signed_pct"]), (-0.75, typical["err_neg_signed_pct"])]
        volts, errors = zip(*points)
        plt.plot(volts, errors, "o", color=COLOURS[corner], markersize=5, label=f"transistors, {corner}")
    plt.xlabel("Differential DC input (V)")
    plt.ylabel("Mean-code error (% of span)")
    plt.legend(fontsize=6, ncol=2)
    finish(out, "dc_error.png", "DC error: transistors (make test) over the model (make model-runs)")


def supply_rejection(signoff, out):
    plt.figure(figsize=FIGSIZE)
    for corner in CORNERS:
        curves = sorted((signoff / "spec/psrr").glob(f"{corner}_sample_*/psrr_curve.txt"))
        if not curves:
            raise SystemExit(f"plots: no psrr curves at {corner}")
        for index, path in enumerate(curves):
            table = np.loadtxt(path, ndmin=2)
            plt.semilogx(table[:, 0], table[:, 1], linewidth=0.5, color=COLOURS[corner],
                         label=corner if index == 0 else None)
    plt.axhline(46, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("Input gain / supply gain (dB)")
    plt.legend(fontsize=7)
    finish(out, "psrr.png", "int1 supply rejection, extracted, worst DAC state, 10 mismatch samples a corner (make test)")


def noise_density(signoff, out):
    plt.figure(figsize=FIGSIZE)
    for corner in CORNERS:
        table = np.loadtxt(require(signoff / "spec/noise" / corner / "noise_density.txt"), ndmin=2)
        plt.loglog(table[:, 0], table[:, 1] * 1e9, linewidth=0.8, color=COLOURS[corner], label=corner)
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("Input-referred noise (nV/rtHz)")
    plt.legend(fontsize=7)
    finish(out, "noise_density.png", "int1 input-referred noise, .noise estimate, extracted (make test)")


def whole_circuit_codes(signoff, out):
    folder = signoff / "spec/mod_typ/tt"
    plt.figure(figsize=FIGSIZE)
    for name, label in (("dcp0_750", "+0.75 V"), ("dcm0_750", "-0.75 V")):
        codes, edges = modulator.codes(modulator.read_table(require(folder / f"{name}.data")), 1.8)
        plt.step(np.arange(codes.size), codes, where="mid", linewidth=0.8, label=label)
    for level in (0.75, -0.75):
        plt.axhline(level * modulator.LEVELS_PER_VOLT, color="grey", linestyle="--", linewidth=0.6)
    plt.xlabel("Sampling period")
    plt.ylabel("Code")
    plt.legend(fontsize=7)
    finish(out, "mod_typ_codes.png", "Whole circuit at tt, int1 extracted (make test, bench mod_typ)")


def main():
    out = ROOT / "doc/plots"
    out.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:] == ["--formula"]:
        decim_response(out)
        return
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs, signoff = Path(sys.argv[1]), Path(sys.argv[2])
    decim_response(out)
    model_spectrum(runs, out)
    model_sndr_level(runs, out)
    dc_error(runs, signoff, out)
    supply_rejection(signoff, out)
    noise_density(signoff, out)
    whole_circuit_codes(signoff, out)


if __name__ == "__main__":
    main()
