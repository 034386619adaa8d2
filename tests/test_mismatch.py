# ==============================================================================
# test_mismatch.py  known answers for the model's mismatch samples
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/corners/tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


# ------------------------------------------------------------------------------
# Sample header
# ------------------------------------------------------------------------------

def test_header_switches_mismatch_on_with_the_seed():
    text = blocks.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=7" in text.splitlines()
    assert "MC_MM_SWITCH=0" not in text
    assert "seed=1" not in text
    assert ".param MC_PR_SWITCH=0" in text and ".temp 27" in text


@pytest.mark.parametrize("text", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace(".option seed=1 \n", ""),
    HEADER + ".option seed=2\n",
    HEADER.replace("seed=1", "seed=one"),
])
def test_a_header_without_one_switch_and_one_seed_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(text, 3)


def test_the_int1_sample_deck_keeps_the_device_order_of_psrr():
    def devices(text):
        circuit = text[:text.index(".control")]
        return [line.split()[0] for line in circuit.splitlines() if re.match(r"[xXeEvVrRcC]\w*\s", line)]
    deck = blocks.psrr_supply_deck("header.spice", "cells.spice")
    psrr = (blocks.ROOT / "benches/psrr.sp").read_text()
    assert devices(deck) == devices(psrr)
    assert f"ac lin 1 {blocks.RIPPLE_HZ:g} {blocks.RIPPLE_HZ:g}" in deck
    assert "alterparam ainput=0" in deck and "alterparam asupply=1" in deck


# ------------------------------------------------------------------------------
# Worst sample and the model's sign
# ------------------------------------------------------------------------------

def sample(gain1, gain2=1e-4, gain3=1e-4, offset1=0.0, comp=0.0):
    return {"supply_gain1": gain1, "supply_gain2": gain2, "supply_gain3": gain3,
            "int1_offset": offset1, "comp_offset": comp}


def test_the_largest_magnitude_wins_in_either_order():
    small, large = sample(2e-4 + 1e-4j, offset1=1e-3, comp=-3e-3), sample(-4e-4j, offset1=-2e-3, comp=1e-3)
    for samples in ({1: small, 2: large}, {1: large, 2: small}):
        worst = blocks.worst_samples(samples)
        seed_of_large = 2 if samples[2] is large else 1
        assert worst["supply_gain1"] == (seed_of_large, -4e-4j)
        assert worst["int1_offset"] == (seed_of_large, -2e-3)
        assert worst["comp_offset"] == (3 - seed_of_large, -3e-3)


def test_a_sample_without_a_figure_fails():
    broken = sample(1e-4)
    del broken["comp_offset"]
    with pytest.raises(blocks.BlockError):
        blocks.worst_samples({1: sample(1e-4), 2: broken})
    with pytest.raises(blocks.BlockError):
        blocks.worst_samples({})


@pytest.mark.parametrize("gain, expected", [(3 + 4j, 5.0), (-3 + 4j, -5.0), (-3 - 4j, -5.0), (1e-4j, 1e-4)])
def test_signed_gain_takes_the_sign_of_the_real_part(gain, expected):
    assert blocks.signed_gain(gain) == pytest.approx(expected, rel=1e-12)


def test_parameters_come_from_the_worst_samples():
    worst = blocks.worst_samples({4: sample(-6e-4 + 1e-4j, 2e-3, -1e-3 - 3e-3j, 1.5e-3, -2.5e-3)})
    parameters = blocks.mismatch_parameters(worst)
    assert parameters["SUPPLY_GAIN1"] == pytest.approx(-abs(-6e-4 + 1e-4j))
    assert parameters["SUPPLY_GAIN2"] == pytest.approx(2e-3)
    assert parameters["SUPPLY_GAIN3"] == pytest.approx(-abs(-1e-3 - 3e-3j))
    assert parameters["OFFSET1"] == pytest.approx(1.5e-3)
    assert parameters["COMP_OFFSET"] == pytest.approx(-2.5e-3)


# ------------------------------------------------------------------------------
# One sample's runs
# ------------------------------------------------------------------------------

def comp_table(path, offset, vdd=1.8):
    """The comparator bench's columns at its read instants, deciding about offset."""
    strobes = blocks.COMP_STROBES
    reads = blocks.COMP_START + (np.arange(2 * strobes) + 1) * blocks.T_COUNT - 1e-9
    span = blocks.MISMATCH_COMP_STEP * strobes
    level = np.interp(np.arange(2 * strobes), [0, strobes, 2 * strobes], [-span / 2, span / 2, -span / 2])
    out = np.where(level > offset, vdd, 0.0)
    rows = "\n".join(f"{t:.9e} {0.9 + x / 2:.9e} {0.9 - x / 2:.9e} {o:g}" for t, x, o in zip(reads, level, out))
    path.write_text("time inp inn out\n" + rows + "\n")


def sample_logs(gain1=(2e-4, -1e-4), gain2=(1e-3, 0.0), gain3=(-3e-3, 1e-3), offset=-1.2e-3, cm=0.9):
    int1 = (f"@ op offset {offset}\n@ op cm {cm}\n@ op dm 0.002\n@ op ok 0.99\n"
            f"@ supply v1p {gain1[0] / 2} {gain1[1] / 2}\n@ supply v1n {-gain1[0] / 2} {-gain1[1] / 2}\n")
    int2 = f"@ supply v2p {gain2[0]} {gain2[1]}\n@ supply v2n 0 0\n"
    quant = f"@ supply v3p 0 0\n@ supply v3n {-gain3[0]} {-gain3[1]}\n"
    return {"mismatch_int1_3": int1, "mismatch_int2_3": int2, "mismatch_quant_3": quant}


def test_one_sample_is_read_with_its_signs(tmp_path):
    comp_table(tmp_path / "mismatch_comp_3.data", -4.2e-3)
    found = blocks.read_sample(tmp_path, 3, sample_logs(), 1.8)
    assert found["supply_gain1"] == pytest.approx(2e-4 - 1e-4j)
    assert found["supply_gain2"] == pytest.approx(1e-3)
    assert found["supply_gain3"] == pytest.approx(-3e-3 + 1e-3j)
    # The offset is the input that nulls int1, so it has the opposite sign of v(inp) - v(inn).
    assert found["int1_offset"] == pytest.approx(1.2e-3)
    assert found["comp_offset"] == pytest.approx(-4.2e-3, abs=0.26e-3)


def test_a_sample_off_its_operating_point_fails(tmp_path):
    comp_table(tmp_path / "mismatch_comp_3.data", 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.read_sample(tmp_path, 3, sample_logs(cm=1.2), 1.8)


def test_a_sample_without_its_supply_run_fails(tmp_path):
    comp_table(tmp_path / "mismatch_comp_3.data", 0.0)
    logs = sample_logs()
    logs["mismatch_quant_3"] = "@ supply v3p 0 0\n"
    with pytest.raises(blocks.BlockError):
        blocks.read_sample(tmp_path, 3, logs, 1.8)


def test_a_comparator_offset_beyond_the_ramp_fails(tmp_path):
    comp_table(tmp_path / "mismatch_comp_3.data", 20e-3)
    with pytest.raises(ValueError):
        blocks.read_sample(tmp_path, 3, sample_logs(), 1.8)
