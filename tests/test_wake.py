# ==============================================================================
# test_wake.py    decks and figures of the wake bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake  # noqa: E402


def test_each_case_has_its_ramp_release_and_stop():
    release = wake.deck("release", "/h.spice", "/n.spice", 1.8)
    powerup = wake.deck("powerup", "/h.spice", "/n.spice", 1.8)
    assert ".param tramp=2e-06 tpd=5e-06" in release and "tran 20n 2.9e-05 0 20n" in release
    assert ".param tramp=1e-05 tpd=0" in powerup and "tran 20n 3.4e-05 0 20n" in powerup
    for text in (release, powerup):
        assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index("ctrl.spice")
        assert "set num_threads=1" in text
        # decim alone in d_cosim, its shell and rail load before the top that uses them
        assert text.count("d_cosim simulation=") == 1 and 'sim_args=["./decim_cosim.vvp"]' in text
        assert text.index(".subckt decim ") < text.index("decim_load.spice") < text.index("roaslope.spice") \
            or text.index("decim_load.spice") < text.index(".subckt decim ") < text.index("roaslope.spice")


def steady_table(release, stop=29e-6, ready_every=16):
    """Settled signals with CLK_C running and DRDY once every ready_every clock periods."""
    period = 244.140625e-9
    time = np.arange(0, stop, period / 4)
    phase = np.round(time / period * 4).astype(int)
    after = np.clip(time - release, 0, None)
    return {
        "time": time,
        "v(xdut.ib1)": 0.6 - 0.1 * np.exp(-after / 1e-6),
        "v(xdut.v1p)": np.full_like(time, 0.9), "v(xdut.v1n)": np.full_like(time, 0.9),
        "v(xdut.v2p)": np.full_like(time, 0.9), "v(xdut.v2n)": np.full_like(time, 0.9),
        "v(valid)": np.zeros_like(time),
        "v(clk_c)": np.where(phase % 4 < 2, 0.0, 1.8),
        "v(drdy)": np.where((phase // 4) % ready_every == ready_every - 1, 1.8, 0.0),
    }


def test_figures_carry_the_case_prefix(capsys):
    wake.figures("powerup", steady_table(10e-6, 34e-6), 1.8, "powerup_")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["powerup_phase_errors"] == "0"
    assert printed["powerup_valid_high_us"] == "0.000"
    assert float(printed["powerup_settle_us"]) == pytest.approx(float(printed["powerup_bias_us"]))


def test_a_wrong_count_is_counted(capsys):
    wake.figures("release", steady_table(5e-6, ready_every=15), 1.8, "")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["phase_errors"]) == int(printed["phase_intervals"]) > 2
