# ==============================================================================
# test_logic_power.py   comparator replay and the logic's power window
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_power  # noqa: E402
import modulator  # noqa: E402

TC = modulator.T_COUNT
VDD = 1.8


def level_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_positive_code_holds_high_from_phase_3_for_its_count():
    points = logic_power.comparator_schedule([3], VDD)
    phase0 = logic_power.CLOCK_START + 7 * TC
    assert level_at(points, phase0 + 3.4 * TC) == 0
    for edge in range(5, 8):
        assert level_at(points, phase0 + edge * TC) == VDD
    assert level_at(points, phase0 + 8 * TC) == 0


def test_negative_code_is_the_mirror_one_period_later():
    points = logic_power.comparator_schedule([1, -2], VDD)
    phase0 = logic_power.CLOCK_START + 23 * TC
    assert level_at(points, phase0 + 5 * TC) == 0
    assert level_at(points, phase0 + 6 * TC) == 0
    assert level_at(points, phase0 + 7 * TC) == VDD


def test_code_8_never_trips_before_phase_12_ends():
    points = logic_power.comparator_schedule([8], VDD)
    phase0 = logic_power.CLOCK_START + 7 * TC
    assert all(level_at(points, phase0 + edge * TC) == VDD for edge in range(5, 13))
    assert level_at(points, phase0 + 13 * TC) == 0


def test_schedule_refuses_codes_outside_the_range():
    for code in (0, 9, -9):
        with pytest.raises(ValueError):
            logic_power.comparator_schedule([1, code], VDD)


def test_schedule_times_rise_strictly():
    times = [time for time, _ in logic_power.comparator_schedule([2, -5, 8, -1, 4], VDD)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def drdy_table(current, periods=6):
    time = np.linspace(0, periods * modulator.T_SAMPLE, 20000)
    drdy = np.where((time % modulator.T_SAMPLE) > 14 * TC, VDD, 0.0)
    return {"time": time, "v(drdy)": drdy, "v.xctrl.vlogic#branch": current(time)}


def test_power_of_a_known_current():
    table = drdy_table(lambda time: np.full(time.size, 5e-6))
    assert logic_power.logic_power_uw(table, VDD, 3) == pytest.approx(9.0, rel=1e-6)


def test_power_window_is_whole_periods():
    # A ramp over each period averages to its midpoint only over whole periods
    table = drdy_table(lambda time: 1e-6 * (1 + (time % modulator.T_SAMPLE) / modulator.T_SAMPLE))
    assert logic_power.logic_power_uw(table, VDD, 4) == pytest.approx(1.5 * VDD, rel=1e-3)


def test_power_fails_on_a_source_or_too_few_periods():
    with pytest.raises(ValueError):
        logic_power.logic_power_uw(drdy_table(lambda time: np.full(time.size, -1e-6)), VDD, 3)
    with pytest.raises(ValueError):
        logic_power.logic_power_uw(drdy_table(lambda time: np.full(time.size, 1e-6)), VDD, 9)


def test_ports_are_read_from_the_netlist(tmp_path):
    path = tmp_path / "ctrl.spice"
    path.write_text(".subckt other a b\n.ends\n.subckt ctrl clk_c clk_s rst comp up dn vdd vss\n.ends\n")
    assert logic_power.ctrl_ports(path) == ["clk_c", "clk_s", "rst", "comp", "up", "dn", "vdd", "vss"]
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        logic_power.ctrl_ports(path)


def test_deck_refuses_a_ctrl_without_its_inputs():
    with pytest.raises(ValueError):
        logic_power.deck([1], VDD, "header.spice", "out.data", ["clk_c", "rst", "comp", "up", "vdd", "vss"])
