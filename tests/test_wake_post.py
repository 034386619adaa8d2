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
