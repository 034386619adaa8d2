# ==============================================================================
# test_loop_step_post.py   overshoot and ringing of the loop steps
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_step_post  # noqa: E402

START, STOP = 0.5e-6, 2.9e-6
TIME = np.linspace(0, 3e-6, 30001)


def second_order(zeta, natural=2 * math.pi * 5e6, step=0.01):
    """Step of a second-order loop at START, of known overshoot."""
    after = np.clip(TIME - START, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    response = 1 - np.exp(-zeta * natural * after) * np.sin(damped * after + phi) / math.sqrt(1 - zeta ** 2)
    return step * np.where(TIME >= START, response, 0.0)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.2, 0.5])
def test_overshoot_of_a_second_order_step(zeta):
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    overshoot, rings, settle, step = loop_step_post.response(TIME, second_order(zeta), START, STOP)
    assert overshoot == pytest.approx(expected, rel=0.01)
    assert step == pytest.approx(0.01, rel=1e-3)
    assert rings >= 2


def test_falling_step_reads_the_same():
    rising = loop_step_post.response(TIME, second_order(0.5), START, STOP)
    falling = loop_step_post.response(TIME, -second_order(0.5), START, STOP)
    assert falling[0] == pytest.approx(rising[0])
    assert falling[3] == pytest.approx(-rising[3])


def test_damped_step_has_no_overshoot_or_ring():
    after = np.clip(TIME - START, 0, None)
    values = 0.01 * (1 - np.exp(-after / 50e-9))
    overshoot, rings, settle, _ = loop_step_post.response(TIME, values, START, STOP)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert rings == 0
    assert settle == pytest.approx(50e-9 * math.log(100), rel=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_flat_output_fails():
    with pytest.raises(loop_step_post.StepError, match="did not move"):
        loop_step_post.response(TIME, np.zeros(TIME.size), START, STOP)


def test_short_run_fails():
    with pytest.raises(loop_step_post.StepError, match="does not cover"):
        loop_step_post.response(TIME[TIME < 1e-6], second_order(0.5)[TIME < 1e-6], START, STOP)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(loop_step_post.StepError, match="not written"):
        loop_step_post.read(tmp_path / "step_1")
    garbled = tmp_path / "step_2"
    garbled.write_text("0 0 0\n1 1 1\n")
    with pytest.raises(loop_step_post.StepError):
        loop_step_post.read(garbled)
