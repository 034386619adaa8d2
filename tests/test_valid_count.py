# ==============================================================================
# test_valid_count.py   settling of wake codes, for the held count of VALID
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import valid_count  # noqa: E402


def wake(limit_codes, level=7.0, total=300):
    """Codes at +8 for limit_codes, then a steady level."""
    return np.concatenate([np.full(limit_codes, 8.0), np.full(total - limit_codes, level)])


def test_step_from_the_limit():
    # A 16-code mean stays above 7.25 while more than 4 of its codes are 8.
    assert valid_count.last_unsettled(wake(20)) == 20 + 11
    assert valid_count.last_unsettled(wake(40)) == 40 + 11


def test_negative_codes_and_a_steady_run():
    assert valid_count.last_unsettled(-wake(20)) == 31
    assert valid_count.last_unsettled(np.full(300, 7.0)) == 0


def test_later_excursion_sets_the_figure_in_either_order():
    codes = wake(20)
    codes[60:64] = 4.0
    # Two of the four low codes, codes 63 and 64, still move the mean by 0.375.
    assert valid_count.last_unsettled(codes) == 78
    codes = wake(90)
    codes[40:44] = 4.0
    assert valid_count.last_unsettled(codes) == 101


def test_unsettled_short_or_garbled_run_fails():
    with pytest.raises(ValueError):
        valid_count.last_unsettled(wake(290))
    with pytest.raises(ValueError):
        valid_count.last_unsettled(wake(20, total=100))
    codes = wake(20)
    codes[150] = np.nan
    with pytest.raises(ValueError):
        valid_count.last_unsettled(codes)
