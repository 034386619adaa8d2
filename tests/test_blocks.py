# ==============================================================================
# test_blocks.py    known answers for the model's block measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402

TC = 1 / 4.096e6


# ------------------------------------------------------------------------------
# Integrator paths and OTA fit
# ------------------------------------------------------------------------------

def integrator_runs(conductances, gain, funity, frequency, drives):
    """AC solution of the two-state integrator for each run's path drives."""
    s = 2j * np.pi * frequency
    ota = gain / (1 + s * gain / (2 * np.pi * funity))
    total = sum(conductances)
    errors, caps = [], []
    for run in drives:
        # s (x + A x) = sum g_j v_j - G x
        error = sum(g * v for g, v in zip(conductances, run)) / (s * (1 + ota) + total)
        errors.append(error)
        caps.append(error * (1 + ota))
    return np.array(errors), np.array(caps)


def test_two_paths_are_separated_exactly():
    conductances = [1 / 10e-6, 1 / 4.35e-6]
    drives = [[1.0, 2e-6], [3e-4, 1.0]]
    errors, caps = integrator_runs(conductances, 2000, 2e6, 1e4, drives)
    found = measure.path_conductances(2j * np.pi * 1e4, drives, errors, caps)
    assert 1 / found[0] == pytest.approx(10e-6, rel=1e-9)
    assert 1 / found[1] == pytest.approx(4.35e-6, rel=1e-9)


def test_swapped_runs_swap_the_paths():
    conductances = [1 / 1.46e-6, 1 / 1.3e-6]
    drives = [[0.0, 1.0], [1.0, 0.0]]
    errors, caps = integrator_runs(conductances, 3700, 1.2e6, 1e4, drives)
    found = measure.path_conductances(2j * np.pi * 1e4, drives, errors, caps)
    assert 1 / found == pytest.approx([1.46e-6, 1.3e-6], rel=1e-9)


def test_a_path_of_the_wrong_sign_fails():
    errors, caps = integrator_runs([1 / 10e-6], 2000, 2e6, 1e4, [[1.0]])
    with pytest.raises(ValueError):
        measure.path_conductances(2j * np.pi * 1e4, [[-1.0]], errors, caps)


def test_runs_that_drive_the_same_path_fail():
    with pytest.raises(ValueError):
        measure.path_conductances(1j, [[1.0, 0.0], [1.0, 0.0]], [0.0, 0.0], [1.0, 1.0])


def test_single_pole_gives_gain_and_unity_frequency():
    def ota(frequency):
        return 2000 / (1 + 1j * frequency * 2000 / 2e6)
    gain, funity = measure.single_pole(1e3, ota(1e3), 1e5, ota(1e5))
    assert gain == pytest.approx(2000, rel=1e-9)
    assert funity == pytest.approx(2e6, rel=1e-9)


def test_single_pole_rejects_a_leading_phase():
    with pytest.raises(ValueError):
        measure.single_pole(1e3, 2000, 1e5, 20 + 20j)


# ------------------------------------------------------------------------------
# Comparator and run-down
# ------------------------------------------------------------------------------

def ramp_decisions(offset, hysteresis, count=64, step=0.125e-3):
    up = -4e-3 + step * np.arange(count)
    down = 4e-3 - step * np.arange(count)
    levels = np.concatenate((up, down))
    decided = np.concatenate((up > offset + hysteresis / 2, down > offset - hysteresis / 2))
    return levels, decided


@pytest.mark.parametrize("offset", [1.0e-3, -1.5e-3])
def test_trip_point_finds_the_offset_with_its_sign(offset):
    levels, decided = ramp_decisions(offset, 0.0)
    found, hysteresis = measure.trip_point(levels, decided, 64)
    assert found == pytest.approx(offset, abs=0.13e-3)
    assert abs(hysteresis) < 0.26e-3


def test_trip_point_separates_hysteresis_from_offset():
    levels, decided = ramp_decisions(0.5e-3, 1.0e-3)
    found, hysteresis = measure.trip_point(levels, decided, 64)
    assert found == pytest.approx(0.5e-3, abs=0.13e-3)
    assert hysteresis == pytest.approx(1.0e-3, abs=0.26e-3)


def test_a_comparator_that_never_trips_fails():
    levels, _ = ramp_decisions(0.0, 0.0)
    with pytest.raises(ValueError):
        measure.trip_point(levels, np.zeros(levels.size, dtype=bool), 64)


def test_rundown_tau_of_a_ramp():
    time = np.linspace(0, 2e-6, 2001)
    drive = np.full(time.size, -0.8)
    charge = -0.8 / 3.25e-6 * time
    assert measure.rundown_tau(time, drive, charge, 0.5e-6, 1.5e-6) == pytest.approx(3.25e-6, rel=1e-9)
    with pytest.raises(ValueError):
        measure.rundown_tau(time, -drive, charge, 0.5e-6, 1.5e-6)


def test_window_outside_the_record_fails():
    with pytest.raises(ValueError):
        measure.window_integral([0, 1, 2], [1, 1, 1], 1.0, 3.0)


# ------------------------------------------------------------------------------
# DAC pulses
# ------------------------------------------------------------------------------

def pulse_train(offset, sign_error, shift=0.0, edge=1e-12, odd_extra=0.0, origin=0.0):
    """Codes +1 -1 ... +8 -8, one a period from origin, centred on 8 Tc, as a piecewise-linear differential voltage.

    Odd codes are odd_extra wider than the rest.
    """
    period = 16 * TC
    points = [(0.0, 0.0)]
    for index in range(16):
        magnitude = index // 2 + 1
        sign = 1 if index % 2 == 0 else -1
        width = magnitude * TC + offset + sign * sign_error + (odd_extra if magnitude % 2 else 0.0)
        centre = origin + index * period + 8 * TC + shift
        start, stop = centre - width / 2, centre + width / 2
        points += [(start - edge / 2, 0.0), (start + edge / 2, 0.8 * sign),
                   (stop - edge / 2, 0.8 * sign), (stop + edge / 2, 0.0)]
    points.append((origin + 16 * period, 0.0))
    corners = np.array(points)
    time = np.union1d(corners[:, 0], np.linspace(0, origin + 16 * period, 4097))
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def test_pulse_figures_of_a_width_offset():
    time, vdiff = pulse_train(1e-9, 0.0)
    found = measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)
    assert found["width_offset"] == pytest.approx(1e-9, abs=1e-12)
    assert found["width_per_code"] == pytest.approx(TC, rel=1e-6)
    assert abs(found["sign_error"]) < 1e-12


def test_pulse_figures_keep_the_sign_of_the_offset_and_the_sign_error():
    time, vdiff = pulse_train(-0.5e-9, 0.2e-9)
    found = measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)
    assert found["width_offset"] == pytest.approx(-0.5e-9, abs=1e-12)
    assert found["sign_error"] == pytest.approx(0.2e-9, abs=1e-12)
    assert found["area_diff"] == pytest.approx(0.4e-9, abs=1e-12)


def test_pulse_figures_split_odd_and_even_codes():
    time, vdiff = pulse_train(0.1e-9, 0.0, odd_extra=0.3e-9)
    found = measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)
    assert found["odd_even"] == pytest.approx(0.3e-9, abs=1e-12)
    assert found["width_offset_odd"] == pytest.approx(0.4e-9, abs=1e-12)
    assert found["width_offset_even"] == pytest.approx(0.1e-9, abs=1e-12)
    assert found["width_per_code_split"] == pytest.approx(TC, rel=1e-6)


def test_narrower_odd_codes_give_a_negative_odd_even():
    time, vdiff = pulse_train(0.1e-9, 0.0, odd_extra=-0.3e-9)
    found = measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)
    assert found["odd_even"] == pytest.approx(-0.3e-9, abs=1e-12)
    assert found["width_offset_even"] == pytest.approx(0.1e-9, abs=1e-12)


def test_pulse_figures_from_a_later_start():
    origin = 5.1e-6
    time, vdiff = pulse_train(0.2e-9, 0.0, shift=10e-9, origin=origin)
    found = measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8, start=origin)
    assert found["width_offset"] == pytest.approx(0.2e-9, abs=1e-12)
    assert found["centroid"] == pytest.approx(10e-9, abs=1e-12)
    with pytest.raises(ValueError):
        measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)


def test_pulse_centroid_follows_a_shift():
    time, vdiff = pulse_train(0.0, 0.0, shift=20e-9)
    assert measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)["centroid"] == pytest.approx(20e-9, abs=1e-12)


def test_a_missing_pulse_fails():
    time, vdiff = pulse_train(0.0, 0.0)
    vdiff[time > 15 * 16 * TC] = 0.0
    with pytest.raises(ValueError):
        measure.pulse_figures(time, vdiff, 16 * TC, TC, 0.8)


# ------------------------------------------------------------------------------
# ngspice result lines and the model's integrator
# ------------------------------------------------------------------------------

def test_echoes_are_read_as_complex_vectors():
    text = '"@ input v1p 1 2 3 -1 0 0.5"\n@ op offset -2e-3\nnoise line\n'
    echoes = blocks.read_echoes(text)
    assert echoes[("input", "v1p")] == pytest.approx(np.array([1 - 1j, 2, 3 + 0.5j]))
    assert echoes[("op", "offset")] == pytest.approx(-2e-3)


@pytest.mark.parametrize("line", ["@ input v1p 1 2 3", "@ input v1p 1 x", "@ op"])
def test_garbled_echoes_fail(line):
    with pytest.raises(blocks.BlockError):
        blocks.read_echoes(line)


def test_an_ideal_ota_gives_the_whole_charge():
    figures = {"quant_gain": 1e7, "quant_funity": 1e11, "quant_tau_v1": 1.46e-6, "quant_tau_v2": 1.3e-6}
    assert blocks.predicted_integrate_ratio(figures) == pytest.approx(1.0, abs=1e-4)


def test_a_slow_ota_loses_charge_in_the_integrate_window():
    fast = {"quant_gain": 3700, "quant_funity": 2.4e6, "quant_tau_v1": 1.46e-6, "quant_tau_v2": 1.3e-6}
    slow = dict(fast, quant_funity=1.2e6)
    ratio_fast, ratio_slow = blocks.predicted_integrate_ratio(fast), blocks.predicted_integrate_ratio(slow)
    assert 0.75 < ratio_slow < ratio_fast < 0.97
    # The lost share is about 1/(2 pi funity) over the window, so half the bandwidth doubles it.
    assert (1 - ratio_slow) / (1 - ratio_fast) == pytest.approx(2, rel=0.15)


# ------------------------------------------------------------------------------
# decim's words
# ------------------------------------------------------------------------------

def test_words_and_flags_are_read_in_order(tmp_path):
    path = tmp_path / "run.words"
    path.write_text("89824 0\n-8388608 1\n8388607 1\n")
    words, flags = blocks.read_words(path)
    assert list(words) == [89824, -8388608, 8388607]
    assert list(flags) == [0, 1, 1]


@pytest.mark.parametrize("text", ["", "12\n", "12 1 0\n", "12 x\n", "1.5 1\n", "12 2\n", "12 1\nnan 1\n"])
def test_garbled_words_fail(tmp_path, text):
    path = tmp_path / "run.words"
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_words(path)


def test_missing_words_fail(tmp_path):
    with pytest.raises(OSError):
        blocks.read_words(tmp_path / "none.words")
