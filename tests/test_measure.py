# ==============================================================================
# test_measure.py   known answers for the bench measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


# ------------------------------------------------------------------------------
# Mean code
# ------------------------------------------------------------------------------

def test_plain_mean_of_known_sequence():
    assert measure.mean_code([1, 2, 3, 6]) == pytest.approx(3.0)


def test_sinc2_weights_are_triangular_and_sum_to_one():
    weights = measure.sinc2_weights(64)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[31] == pytest.approx(weights[32])
    assert weights[0] == pytest.approx(weights[31] / 63)


def test_sinc2_rejects_a_ramp_error_at_the_window_edges():
    # A code pattern that alternates 7, 6 with a late burst of 8s biases a plain mean, not a sinc2 mean much.
    codes = np.array([7, 6] * 32, dtype=float)
    codes[-2:] = 8
    plain, sinc2 = measure.mean_code(codes), measure.mean_code(codes, "sinc2")
    assert plain == pytest.approx(6.5 + 3 / 64)
    assert abs(sinc2 - 6.5) < abs(plain - 6.5) / 10


def test_sinc2_mean_of_constant_is_the_constant():
    assert measure.mean_code([-5.0] * 64, "sinc2") == pytest.approx(-5.0)


def test_code_error_sign_and_scale():
    # +0.75 V reads 6.6 codes where 8.7 codes are 1 V: error = (6.6/8.7 - 0.75)/1.6 in %.
    assert measure.code_error_pct(6.6, 0.75, 8.7) == pytest.approx(100 * (6.6 / 8.7 - 0.75) / 1.6)
    assert measure.code_error_pct(-6.6, -0.75, 8.7) == pytest.approx(-measure.code_error_pct(6.6, 0.75, 8.7))


@pytest.mark.parametrize("codes", [[], [1.0, float("nan")], "garbage", [[1, 2], [3, 4]]])
def test_mean_code_refuses_bad_input(codes):
    with pytest.raises(ValueError):
        measure.mean_code(codes)


def test_mean_code_refuses_unknown_weights():
    with pytest.raises(ValueError):
        measure.mean_code([1, 2], "hann")


# ------------------------------------------------------------------------------
# Loop margins
# ------------------------------------------------------------------------------

# An integrator with a pure delay: |T| = 1 at exactly 1 MHz, where the delay
# costs 30 deg, so the phase margin is 60 deg. The phase reaches -180 deg at
# 3 MHz, where |T| = 1/3, so the gain margin is 20 log10(3) = 9.54 dB.
UNITY = 1e6
DELAY = (math.pi / 6) / (2 * math.pi * UNITY)
FREQ = np.logspace(3, math.log10(3e7), 900)


def delayed_integrator(freq, unity=UNITY, delay=DELAY):
    s = 2j * np.pi * freq
    return (2 * np.pi * unity / s) * np.exp(-s * delay)


def test_margins_of_a_known_loop():
    phase, gain = measure.loop_margins(FREQ, delayed_integrator(FREQ))
    assert phase == pytest.approx(60.0, abs=0.1)
    assert gain == pytest.approx(20 * math.log10(3), abs=0.05)


def test_doubled_gain_moves_both_margins():
    phase, gain = measure.loop_margins(FREQ, 2 * delayed_integrator(FREQ))
    assert phase == pytest.approx(30.0, abs=0.1)
    assert gain == pytest.approx(20 * math.log10(1.5), abs=0.05)


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="outside -360 to 0"):
        measure.loop_margins(FREQ, -delayed_integrator(FREQ))
    with pytest.raises(ValueError, match="turn is ambiguous"):
        measure.loop_margins(FREQ, -np.abs(delayed_integrator(FREQ)))


def test_unstable_loop_reads_negative():
    phase, gain = measure.loop_margins(FREQ, 4 * delayed_integrator(FREQ))
    assert phase == pytest.approx(90 - 120, abs=0.2)
    assert gain == pytest.approx(20 * math.log10(0.75), abs=0.05)


def test_a_turn_of_phase_is_never_folded():
    # The same loop with a full turn of phase lead added below the crossing:
    # the phase at unity is +240 deg, and a fold would print 60 again.
    turn = np.exp(2j * np.pi / (1 + (1e4 / FREQ) ** 2))
    with pytest.raises(ValueError, match="outside -360 to 0"):
        measure.loop_margins(FREQ, delayed_integrator(FREQ) * turn)


def test_phase_past_a_full_turn_lag_fails():
    lag = np.exp(-2j * np.pi / (1 + (1e4 / FREQ) ** 2))
    with pytest.raises(ValueError, match="outside -360 to 0"):
        measure.loop_margins(FREQ, delayed_integrator(FREQ) * lag)


def test_second_unity_crossing_fails():
    bump = 1 + 4 * np.exp(-np.log(FREQ / 5e6) ** 2 / 0.1)
    with pytest.raises(ValueError, match="crosses 1 3 times"):
        measure.loop_margins(FREQ, delayed_integrator(FREQ) * bump)


def test_coarse_sweep_fails():
    freq = np.logspace(3, math.log10(3e7), 40)
    with pytest.raises(ValueError, match="cannot be unwrapped"):
        measure.loop_margins(freq, delayed_integrator(freq))


def test_sweep_that_stops_short_fails():
    freq = np.logspace(3, 5, 200)
    with pytest.raises(ValueError, match="still above 1"):
        measure.loop_margins(freq, delayed_integrator(freq))
    freq = np.logspace(3, math.log10(2e6), 600)
    with pytest.raises(ValueError, match="never reaches -180"):
        measure.loop_margins(freq, delayed_integrator(freq))


@pytest.mark.parametrize("loop", [[], [1.0, float("nan"), 0.5], [2.0, 0.5]])
def test_margins_refuse_bad_input(loop):
    with pytest.raises(ValueError):
        measure.loop_margins([1.0, 2.0, 3.0], loop)


# ------------------------------------------------------------------------------
# Sweeps, settling and worst values
# ------------------------------------------------------------------------------

def test_least_ratio_picks_the_minimum():
    freq = np.array([1.0, 10.0, 100.0])
    num = np.array([100.0, 100.0, 100.0])
    den = np.array([0.1, 1.0, 0.5])
    assert measure.least_ratio_db(freq, num, den) == pytest.approx(40.0)
    assert measure.least_ratio_db(freq[::-1], num, den[::-1]) == pytest.approx(40.0)


def test_least_ratio_refuses_a_zero_denominator():
    with pytest.raises(ValueError):
        measure.least_ratio_db([1.0, 2.0], [1.0, 1.0], [0.0, 1.0])


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    values = 1 - np.exp(-time / 10e-6)
    # Within 1 %: t = -tau ln(0.01) = 46.05 us.
    assert measure.settling_time(time, values, 1.0, 0.01) == pytest.approx(46.05e-6, rel=1e-3)
    assert measure.settling_time(time, values, 1.0, 0.01, start=20e-6) == pytest.approx(26.05e-6, rel=1e-3)


def test_settling_time_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.settling_time(time, time, 5.0, 0.01)


def test_worst_in_both_orders():
    assert measure.worst([0.2, -0.7, 0.5], key=abs) == -0.7
    assert measure.worst([0.5, -0.7, 0.2], key=abs) == -0.7
    assert measure.worst([48.0, 61.0], largest=False) == 48.0
    assert measure.worst([61.0, 48.0], largest=False) == 48.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, "x"]])
def test_worst_refuses_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


def test_read_figures_needs_every_name():
    text = "err_pos_pct = 0.12\nother = 3\n"
    assert measure.read_figures(text, ["err_pos_pct"]) == {"err_pos_pct": 0.12}
    with pytest.raises(ValueError):
        measure.read_figures(text, ["err_pos_pct", "err_neg_pct"])
    with pytest.raises(ValueError):
        measure.read_figures("err_pos_pct = nan\n", ["err_pos_pct"])


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def tone_with_noise(amplitude, noise_rms, count=16384, bin_index=21, seed=7):
    rate = 256e3
    time = np.arange(count) / rate
    frequency = bin_index * rate / count
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, count)
    return amplitude * np.sin(2 * np.pi * frequency * time) + noise, rate, frequency


def test_sndr_of_tone_in_white_noise():
    codes, rate, frequency = tone_with_noise(4.9, 0.05)
    # In-band share of white noise: 1 kHz of 128 kHz.
    expected = 10 * np.log10((4.9 ** 2 / 2) / (0.05 ** 2 * 1e3 / 128e3))
    ratio, level = measure.sndr_db(codes, rate, 1e3, frequency, full_scale=6.96)
    assert ratio == pytest.approx(expected, abs=1.0)
    assert level == pytest.approx(20 * np.log10(4.9 / 6.96), abs=0.05)


def test_sndr_sees_a_third_harmonic():
    codes, rate, frequency = tone_with_noise(4.9, 0.01)
    time = np.arange(codes.size) / rate
    clean = measure.sndr_db(codes, rate, 1e3, frequency)
    distorted = codes + 4.9e-3 * np.sin(2 * np.pi * 3 * frequency * time)
    # HD3 at -60 dBc limits SNDR to about 60 dB.
    assert measure.sndr_db(distorted, rate, 1e3, frequency) == pytest.approx(60.0, abs=1.0)
    assert clean > 70


def test_sndr_refuses_tone_out_of_band_and_short_records():
    codes, rate, frequency = tone_with_noise(4.9, 0.05)
    with pytest.raises(ValueError):
        measure.sndr_db(codes, rate, 1e3, 5e3)
    with pytest.raises(ValueError):
        measure.sndr_db(codes[:100], rate, 1e3, frequency)


# ------------------------------------------------------------------------------
# Decimated words
# ------------------------------------------------------------------------------

WORD_RATE = 8e3
FULL_WORD = 2 ** 23


def words_with_spur(count=512, tone_bin=21, spur_bin=45, spur_dbc=-60.0, lead=0):
    """A -3 dBFS sine of whole words with a spur at spur_dbc, behind lead invalid words."""
    index = np.arange(count)
    amplitude = FULL_WORD / np.sqrt(2)
    words = np.round(amplitude * np.sin(2 * np.pi * tone_bin * index / count)
                     + amplitude * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_bin * index / count))
    words = np.concatenate((np.full(lead, -FULL_WORD), words))
    flags = np.concatenate((np.zeros(lead), np.ones(count)))
    return words, flags, tone_bin * WORD_RATE / count


def test_decimated_sndr_of_a_tone_and_a_spur():
    words, flags, frequency = words_with_spur()
    ratio, level = measure.decimated_sndr_db(words, flags, WORD_RATE, 1e3, frequency, 512, full_scale=FULL_WORD)
    assert ratio == pytest.approx(60.0, abs=0.1)
    assert level == pytest.approx(-3.01, abs=0.02)


def test_decimated_sndr_follows_the_spur():
    words, flags, frequency = words_with_spur(spur_dbc=-66.0)
    assert measure.decimated_sndr_db(words, flags, WORD_RATE, 1e3, frequency, 512) == pytest.approx(66.0, abs=0.1)


def test_decimated_sndr_drops_the_invalid_words_ahead():
    words, flags, frequency = words_with_spur(lead=7)
    ratio = measure.decimated_sndr_db(words, flags, WORD_RATE, 1e3, frequency, 512)
    assert ratio == pytest.approx(60.0, abs=0.1)


def test_valid_words_are_the_last_after_the_last_invalid():
    words = np.arange(10.0)
    flags = np.array([0, 1, 1, 0, 1, 1, 1, 1, 1, 1.0])
    assert list(measure.valid_words(words, flags, 4)) == [6, 7, 8, 9]
    assert list(measure.valid_words(words, flags, 6)) == [4, 5, 6, 7, 8, 9]
    with pytest.raises(ValueError):
        measure.valid_words(words, flags, 7)


def test_an_invalid_word_inside_the_record_fails():
    words, flags, frequency = words_with_spur()
    flags[300] = 0
    with pytest.raises(ValueError):
        measure.decimated_sndr_db(words, flags, WORD_RATE, 1e3, frequency, 512)


def test_a_tone_off_its_bin_fails():
    words, flags, frequency = words_with_spur()
    with pytest.raises(ValueError):
        measure.decimated_sndr_db(words, flags, WORD_RATE, 1e3, frequency * 1.01, 512)


@pytest.mark.parametrize("change", ["empty", "nan", "fraction", "overflow", "flag", "length", "short"])
def test_garbled_or_missing_words_fail(change):
    words, flags, frequency = words_with_spur()
    count = 512
    if change == "empty":
        words, flags = [], []
    elif change == "nan":
        words[10] = np.nan
    elif change == "fraction":
        words[10] += 0.5
    elif change == "overflow":
        words[10] = FULL_WORD
    elif change == "flag":
        flags[10] = 2
    elif change == "length":
        flags = flags[:-1]
    elif change == "short":
        count = 128
    with pytest.raises(ValueError):
        measure.decimated_sndr_db(words, flags, WORD_RATE, 1e3, frequency, count)


# ------------------------------------------------------------------------------
# Conversion timing
# ------------------------------------------------------------------------------

CLOCK = np.arange(200) * 1.0 + 0.25


def until(ready, edges=8):
    """The clock edges up to a few after the last DRDY edge."""
    return CLOCK[CLOCK < ready[-1] + edges]


def test_phase_errors_of_a_steady_count():
    ready = np.arange(0, 190, 16) + 0.5
    assert measure.phase_errors(until(ready), ready) == (0, ready.size - 2)


def test_phase_errors_count_short_and_long_periods():
    ready = np.array([0.5, 16.5, 32.5, 47.5, 63.5, 81.5, 97.5])
    # 15 and 18 clock edges in the third and fourth intervals after the first
    assert measure.phase_errors(until(ready), ready) == (2, 5)


def test_phase_errors_skip_the_first_interval():
    ready = np.array([0.5, 10.5, 26.5, 42.5, 58.5])
    assert measure.phase_errors(until(ready), ready) == (0, 3)
    assert measure.phase_errors(until(ready), ready, skip=0) == (1, 4)


def test_phase_errors_count_an_overdue_last_interval():
    ready = np.array([0.5, 16.5, 32.5, 48.5])
    # 16 edges after the last DRDY edge: the next one may still come
    assert measure.phase_errors(until(ready, 16), ready) == (0, 2)
    # 17 edges and no DRDY edge: that interval is already too long
    assert measure.phase_errors(until(ready, 17), ready) == (1, 3)


def test_phase_errors_need_enough_intervals_and_clock():
    with pytest.raises(ValueError):
        measure.phase_errors(CLOCK, np.array([0.5, 16.5, 32.5]))
    with pytest.raises(ValueError):
        measure.phase_errors(CLOCK[:40], np.arange(0, 190, 16) + 0.5)
    with pytest.raises(ValueError):
        measure.phase_errors(CLOCK, np.array([0.5, 16.5, 12.5, 48.5, 64.5]))
