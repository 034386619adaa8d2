# ==============================================================================
# test_wake_post.py   settling figures of the wake bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake_post  # noqa: E402


def table(bias_tau, cm_tau, release=20e-6, stop=60e-6):
    time = np.linspace(0, stop, 60001)
    after = np.clip(time - release, 0, None)
    bias = 0.6 - 0.1 * np.exp(-after / bias_tau)
    cm = 0.9 - 0.2 * np.exp(-after / cm_tau)
    flat = np.full_like(time, 0.9)
    return {"time": time, "v(xdut.ib1)": bias, "v(xdut.v1p)": cm, "v(xdut.v1n)": cm,
            "v(xdut.v2p)": flat, "v(xdut.v2n)": flat, "v(valid)": np.zeros_like(time)}


def test_settling_of_known_exponentials():
    times = wake_post.settle(table(1e-6, 3e-6), 20e-6)
    # Bias: 0.1 V to 0.5 mV is ln(200) time constants; CM: 0.2 V to 10 mV is ln(20).
    assert times["bias"] == pytest.approx(np.log(200) * 1e-6, rel=1e-2)
    assert times["cm1"] == pytest.approx(np.log(20) * 3e-6, rel=1e-2)
    assert times["cm2"] == 0.0


def test_slower_block_sets_the_worst_in_either_order():
    fast_bias = wake_post.settle(table(1e-6, 3e-6), 20e-6)
    slow_bias = wake_post.settle(table(3e-6, 1e-6), 20e-6)
    assert max(fast_bias.values()) == pytest.approx(fast_bias["cm1"])
    assert max(slow_bias.values()) == pytest.approx(slow_bias["bias"])


def test_unsettled_run_fails():
    with pytest.raises(ValueError):
        wake_post.settle(table(30e-6, 3e-6, stop=30e-6), 20e-6)


def test_valid_high_time_of_known_pulses():
    data = table(1e-6, 3e-6)
    assert wake_post.valid_high_time(data, 1.8) == 0.0
    high = (data["time"] > 21e-6) & (data["time"] < 22e-6)
    data["v(valid)"][high] = 1.8
    assert wake_post.valid_high_time(data, 1.8) == pytest.approx(1e-6, rel=2e-3)
    data["v(valid)"][(data["time"] > 40e-6) & (data["time"] < 42e-6)] = 1.8
    assert wake_post.valid_high_time(data, 1.8) == pytest.approx(3e-6, rel=2e-3)


def test_valid_high_time_interpolates_slow_edges():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    data = {"time": time, "v(valid)": np.array([0.0, 1.8, 1.8, 0.0])}
    # Crossings of 0.9 V at 0.5 us and 2.5 us
    assert wake_post.valid_high_time(data, 1.8) == pytest.approx(2e-6)
    # Half the supply: the same edges cross at 0.25 us and 2.75 us
    assert wake_post.valid_high_time(data, 0.9) == pytest.approx(2.5e-6)


def test_valid_high_time_without_valid_or_with_garbage_fails():
    data = table(1e-6, 3e-6)
    del data["v(valid)"]
    with pytest.raises(ValueError):
        wake_post.valid_high_time(data, 1.8)
    data = table(1e-6, 3e-6)
    data["v(valid)"][100] = np.nan
    with pytest.raises(ValueError):
        wake_post.valid_high_time(data, 1.8)


def test_missing_column_fails():
    data = table(1e-6, 3e-6)
    del data["v(xdut.v2n)"]
    with pytest.raises(ValueError):
        wake_post.settle(data, 20e-6)


def clocked(ready_every):
    """CLK_C at 4 samples a period, DRDY rising once every ready_every clock periods."""
    period = 244.140625e-9
    time = np.arange(0, 200 * period, period / 4)
    phase = np.round(time / period * 4).astype(int)
    clock = np.where(phase % 4 < 2, 0.0, 1.8)
    ready = np.where((phase // 4) % ready_every == ready_every - 1, 1.8, 0.0)
    return {"time": time, "v(clk_c)": clock, "v(drdy)": ready}


def test_phase_errors_of_steady_and_wrong_counts():
    assert wake_post.phase_errors(clocked(16), 1.8)[0] == 0
    errors, intervals = wake_post.phase_errors(clocked(15), 1.8)
    assert errors == intervals > 2


def test_phase_errors_without_drdy_fails():
    data = clocked(16)
    data["v(drdy)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        wake_post.phase_errors(data, 1.8)


# ------------------------------------------------------------------------------
# decim's rail at release
# ------------------------------------------------------------------------------

def rail(on_time, dip, release=5e-6, stop=12e-6):
    """VDD at 1.8 V with a 2 mV ripple, a dip at release, and vdd_dec rising linearly to VDD in on_time."""
    time = np.arange(0, stop, 1e-9)
    supply = 1.8 + 1e-3 * np.sin(2 * np.pi * time / 244e-9)
    supply -= dip * np.exp(-np.clip(time - release, 0, None) / 50e-9) * (time >= release)
    level = np.clip((time - release) / on_time, 0, 1) * (time >= release)
    return {"time": time, "v(vdd)": supply, "v(xdut.vdd_dec)": level * supply}


def test_header_on_time_of_a_known_ramp():
    # Within 1% of VDD at 99% of the ramp
    assert wake_post.header_on(rail(1e-6, 0.0), 5e-6) == pytest.approx(0.99e-6, abs=2e-9)
    assert wake_post.header_on(rail(3e-6, 0.0), 5e-6) == pytest.approx(2.97e-6, abs=2e-9)


def test_header_that_never_turns_on_fails():
    data = rail(1e-6, 0.0)
    data["v(xdut.vdd_dec)"] = 0.5 * data["v(vdd)"]
    with pytest.raises(ValueError):
        wake_post.header_on(data, 5e-6)
    del data["v(xdut.vdd_dec)"]
    with pytest.raises(ValueError):
        wake_post.header_on(data, 5e-6)


def test_vdd_dip_against_the_ripple_before_release():
    dip, ripple = wake_post.vdd_dip(rail(1e-6, 20e-3), 5e-6, 1e-6)
    assert ripple == pytest.approx(1e-3, rel=0.01)
    # The dip, give or take the ripple at the release
    assert dip == pytest.approx(20e-3, abs=1.1e-3)
    small, _ = wake_post.vdd_dip(rail(1e-6, 5e-3), 5e-6, 1e-6)
    assert small == pytest.approx(5e-3, abs=1.1e-3)


def test_vdd_dip_without_points_before_release_fails():
    data = rail(1e-6, 20e-3, release=5e-9)
    with pytest.raises(ValueError):
        wake_post.vdd_dip(data, 5e-9, 1e-6)
