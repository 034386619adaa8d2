# ==============================================================================
# test_sinc3.py   known answers for decim's sinc3 response
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sinc3  # noqa: E402


def direct_response(frequency, ratio, rate=256e3):
    """|H| as the sum over the impulse response, three boxcars of R convolved."""
    taps = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio)) / ratio ** 3
    index = np.arange(taps.size)
    return abs(np.sum(taps * np.exp(-2j * np.pi * frequency / rate * index)))


@pytest.mark.parametrize("ratio", sinc3.RATIOS)
def test_magnitude_matches_the_impulse_response(ratio):
    for frequency in (0.0, 37.0, 256.0, 1e3, 3.3e3, 100e3):
        assert sinc3.magnitude(frequency, ratio) == pytest.approx(direct_response(frequency, ratio), abs=1e-12)


def test_droop_at_the_band_edges():
    assert sinc3.magnitude_db(1e3, 32) == pytest.approx(-0.673, abs=0.002)
    assert sinc3.magnitude_db(256.0, 128) == pytest.approx(-0.706, abs=0.002)
    assert sinc3.magnitude_db(0.0, 256) == pytest.approx(0.0, abs=1e-12)


def test_nulls_at_the_output_rate_and_unity_at_the_input_rate():
    assert sinc3.magnitude(8e3, 32) < 1e-12
    assert sinc3.magnitude(2e3, 128) < 1e-12
    assert sinc3.magnitude(256e3, 64) == pytest.approx(1.0)


def test_group_delay():
    assert sinc3.group_delay_samples(32) == 46.5
    assert sinc3.group_delay_us(32) == pytest.approx(181.64, abs=0.01)
    assert sinc3.group_delay_us(256) == pytest.approx(1494.14, abs=0.01)


def test_rows_cover_every_rate_pin_in_order():
    table = sinc3.rows()
    assert [row["pin"] for row in table] == [0, 1, 2, 3]
    assert [row["output_hz"] for row in table] == [8e3, 4e3, 2e3, 1e3]
    assert all(-12.0 < row["nyquist_db"] < -11.5 for row in table)


@pytest.mark.parametrize("ratio, frequency", [(16, 1e3), (33, 1e3), (32, float("nan"))])
def test_bad_ratio_or_frequency_fails(ratio, frequency):
    with pytest.raises(ValueError):
        sinc3.magnitude(frequency, ratio)
