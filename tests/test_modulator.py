# ==============================================================================
# test_modulator.py   code records of the whole-circuit runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import modulator  # noqa: E402

VDD = 1.8


def record(codes, edge_delay=0.0):
    """A synthetic wrdata table: one DRDY pulse per period, code bits set a period earlier."""
    step = modulator.T_COUNT / 8
    time = np.arange(0, (len(codes) + 1) * modulator.T_SAMPLE, step)
    table = {"time": time, "v(drdy)": np.zeros_like(time)}
    for bit in modulator.CODE_BITS:
        table[f"v({bit})"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = index * modulator.T_SAMPLE
        rise = start + 14 * modulator.T_COUNT + edge_delay
        table["v(drdy)"][(time >= rise) & (time < start + modulator.T_SAMPLE)] = VDD
        word = code & 31
        for place, bit in enumerate(modulator.CODE_BITS):
            if word >> (4 - place) & 1:
                table[f"v({bit})"][(time >= rise - modulator.T_COUNT) & (time < rise + 3 * modulator.T_COUNT)] = VDD
    return table


def test_decode_twos_complement():
    assert modulator.decode([0, 1, 0, 0, 0]) == 8
    assert modulator.decode([1, 1, 0, 0, 0]) == -8
    assert modulator.decode([1, 1, 1, 1, 1]) == -1
    assert modulator.decode([0, 0, 0, 0, 1]) == 1


def test_codes_read_at_each_drdy_edge():
    sequence = [3, -2, 8, -8, 1, -1, 5]
    found, edges = modulator.codes(record(sequence), VDD)
    assert found.tolist() == sequence
    assert np.all(np.diff(edges) == pytest.approx(modulator.T_SAMPLE))


def test_rising_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert modulator.rising_edges(time, values, 0.45).tolist() == pytest.approx([1.25])
    assert modulator.rising_edges(time, values[::-1], 0.45).size == 0


def test_window_refuses_zero_and_short_records():
    with pytest.raises(ValueError):
        modulator.window(np.array([1, 2, 0, 3]), 3, 1)
    with pytest.raises(ValueError):
        modulator.window(np.array([1, 2, 3]), 3, 1)
    assert modulator.window(np.array([9, 2, 3, -4]), 3, 1).tolist() == [2, 3, -4]


def test_bit_between_the_rails_fails():
    table = record([3, 4])
    table["v(code_2)"][:] = VDD / 2
    with pytest.raises(ValueError):
        modulator.codes(table, VDD)


def test_no_drdy_fails():
    table = record([3, 4])
    table["v(drdy)"][:] = 0.0
    with pytest.raises(ValueError):
        modulator.codes(table, VDD)


def test_power_of_known_currents(tmp_path):
    time = np.linspace(0, 1e-3, 1001)
    table = {"time": time, "v(vdd)": np.full_like(time, 1.8), "vvdd#branch": np.full_like(time, -100e-6),
             "v(vrefp)": np.full_like(time, 1.3), "vrefp#branch": np.full_like(time, -2e-6),
             "v(vrefn)": np.full_like(time, 0.5), "vrefn#branch": np.full_like(time, 2e-6),
             "v(vcm)": np.full_like(time, 0.9), "vvcm#branch": np.zeros_like(time)}
    assert modulator.power_uw(table, 0, 1e-3) == pytest.approx(180 + 2.6 + 1.0)


def test_read_table_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("time v(drdy)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
    assert modulator.read_table(good)["v(drdy)"].tolist() == [0, 1.8, 1.8]
    bad = tmp_path / "bad.data"
    bad.write_text("time v(drdy)\n0 0\n1e-9 x\n2e-9 1.8\n")
    with pytest.raises(ValueError):
        modulator.read_table(bad)
    short = tmp_path / "short.data"
    short.write_text("time v(drdy)\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(ValueError):
        modulator.read_table(short)
    empty = tmp_path / "empty.data"
    empty.write_text("")
    with pytest.raises(ValueError):
        modulator.read_table(empty)
    with pytest.raises(FileNotFoundError):
        modulator.read_table(tmp_path / "missing.data")


def test_dc_figures_gain_offset_and_sign():
    full = 0.4 * modulator.LEVELS_PER_VOLT
    # +1% gain and an offset of 0.05 codes, over windows after 2 settling codes
    pos = np.array([9, 9] + [round(full * 1.01 + 0.05, 6)] * 8)
    neg = np.array([-9, -9] + [round(-full * 1.01 + 0.05, 6)] * 8)
    runs = {0.4: (pos, None, None), -0.4: (neg, None, None)}
    means, errors, gain, offset = modulator.dc_figures(runs, 0.4, 8, 2, "plain")
    assert gain == pytest.approx(1.0, abs=1e-3)
    assert offset == pytest.approx(1e3 * 0.05 / modulator.LEVELS_PER_VOLT, rel=1e-3)
    assert errors[0.4] - errors[-0.4] == pytest.approx(100 * 2 * 0.4 * 0.01 / 1.6, rel=1e-3)
    swapped = {0.4: (neg, None, None), -0.4: (pos, None, None)}
    assert modulator.dc_figures(swapped, 0.4, 8, 2, "plain")[2] < -190


def test_deck_holds_one_d_cosim_for_both_blocks():
    text = modulator.deck(0.4, 4, VDD, "/h.spice", "/n.spice", "/d.data")
    assert text.count("d_cosim simulation=") == 1 and 'sim_args=["./logic_cosim.vvp"]' in text
    inputs, outputs = text.split("acosim [")[1].split("] logic_core")[0].split("] [")
    assert len(inputs.split()) == 4 + 11 and len(outputs.split()) == 16 + 26
    assert inputs.split()[4] == "dg_decim_clk" and outputs.split()[-1] == "dg_decim_dout_valid"
    # ctrl re-driven by buffers; decim's bridges drive the gate-level isolation's wires
    assert text.count("sky130_fd_sc_hd__buf_2") == 16 and "xbuf_dout" not in text
    assert text.count(" 1\n") >= 26 and ".subckt isolation rst dec_0" in text
    # every new pin of the top is connected: RATE through a source, DOUT loaded
    assert "rate_1 rate_0\n+ dout_23" in text and text.count(" 0 5f") == 26


def test_transistor_deck_includes_the_real_isolation():
    text = modulator.deck(0.4, 4, VDD, "/h.spice", "/n.spice", "/d.data", logic="transistors")
    assert "d_cosim simulation=" not in text and "netlist/isolation.spice" in text and "decim.spice" in text


def test_run_ahead_returns_the_exit_code_and_keeps_the_output(tmp_path):
    with open(tmp_path / "run.log", "w") as log:
        code = modulator.run_ahead([sys.executable, "-c", "print('ran'); raise SystemExit(3)"], log, tmp_path)
    assert code == 3 and (tmp_path / "run.log").read_text() == "ran\n"
