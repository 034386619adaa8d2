# ==============================================================================
# sinc3.py        decim's sinc3 response from its formula
# ==============================================================================

import numpy as np

RATE = 256e3
RATIOS = (32, 64, 128, 256)
# Band edge per rate: one eighth of the output rate, and the reference chip's
# 256 Hz at R = 128
BANDS_HZ = {32: 1000.0, 64: 500.0, 128: 256.0, 256: 125.0}


def _ratio(ratio):
    if ratio not in RATIOS:
        raise ValueError(f"R = {ratio} is none of decim's ratios {RATIOS}")
    return ratio


def magnitude(frequency, ratio, rate=RATE):
    """|H(f)| of a sinc3 filter of ratio R at the input rate, 1 at DC."""
    ratio = _ratio(ratio)
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ValueError("a frequency is not a finite number")
    phase = np.pi * frequency / rate
    below = np.sin(phase)
    # At multiples of the input rate the response repeats its value at DC.
    at_dc = np.abs(below) < 1e-12
    ratio_of_sines = np.where(at_dc, 1.0, np.sin(ratio * phase) / (ratio * np.where(at_dc, 1.0, below)))
    return np.abs(ratio_of_sines) ** 3


def magnitude_db(frequency, ratio, rate=RATE):
    return 20 * np.log10(np.maximum(magnitude(frequency, ratio, rate), 1e-30))


def group_delay_samples(ratio):
    """Group delay in input samples: the impulse response is 3R - 2 samples long and symmetric."""
    return (3 * _ratio(ratio) - 3) / 2


def group_delay_us(ratio, rate=RATE):
    return 1e6 * group_delay_samples(ratio) / rate


def rows(rate=RATE):
    """Per ratio: output rate, band edge, droop at it and at fs/(2R), group delay."""
    table = []
    for ratio in RATIOS:
        band = BANDS_HZ[ratio]
        table.append({"ratio": ratio, "pin": RATIOS.index(ratio), "output_hz": rate / ratio, "band_hz": band,
                      "droop_db": float(magnitude_db(band, ratio, rate)),
                      "nyquist_db": float(magnitude_db(rate / (2 * ratio), ratio, rate)),
                      "delay_samples": group_delay_samples(ratio), "delay_us": group_delay_us(ratio, rate)})
    return table
