# ==============================================================================
# test_logic.py   figures of the logic bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

TOP = """
module top;
  initial begin
    $display("checks = 12");
    $display("failures = %0d", 3);
    $finish;
  end
endmodule
"""


def test_counts_of_a_known_run():
    text = "code 8 seen 4 times\nchecks = 165510\nfailures = 7\n"
    assert logic.counts(text, ["checks", "failures"]) == {"checks": 165510, "failures": 7}


def test_counts_keep_each_figure_apart():
    text = "unknown_outputs = 2\nreset_ready_codes = 112\n"
    assert logic.counts(text, ["reset_ready_codes", "unknown_outputs"]) == {
        "reset_ready_codes": 112, "unknown_outputs": 2}


def test_missing_or_garbled_count_fails():
    with pytest.raises(ValueError):
        logic.counts("checks = 10\n", ["checks", "failures"])
    with pytest.raises(ValueError):
        logic.counts("checks = 10\nfailures = x\n", ["checks", "failures"])
    with pytest.raises(ValueError):
        logic.counts("checks = 10\nfailures = 1.5\n", ["checks", "failures"])
    with pytest.raises(ValueError):
        logic.counts("checks = 10\nfailures = -1\n", ["checks", "failures"])


def test_simulation_prints_its_figures(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text(TOP)
    text = logic.simulate(tmp_path, "top", "top", [str(source)])
    assert logic.counts(text, ["checks", "failures"]) == {"checks": 12, "failures": 3}


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text(TOP.replace("$finish;", "$finish"))
    with pytest.raises(SystemExit):
        logic.simulate(tmp_path, "top", "top", [str(source)])


def test_missing_source_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic.simulate(tmp_path, "top", "top", [str(tmp_path / "absent.sv")])


def test_fatal_run_fails(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text(TOP.replace("$finish;", "$fatal(1, \"stop\");"))
    with pytest.raises(SystemExit):
        logic.simulate(tmp_path, "top", "top", [str(source)])


def test_ctrl_and_decim_add_up():
    model = {"checks": 165510, "failures": 0}
    decim = {"checks": 368370, "failures": 4, "words": 169}
    assert logic.totals(model, decim) == {"checks": 533880, "failures": 4}
    assert logic.totals(decim, model) == {"checks": 533880, "failures": 4}


def test_decim_bench_that_checked_no_word_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "simulate", lambda *args, **kwargs: "words = 0\nchecks = 40\nfailures = 0\n")
    with pytest.raises(ValueError):
        logic.decim_bench(tmp_path)


def test_reset_test_without_a_word_fails(tmp_path, monkeypatch):
    text = "reset_ready_codes = 112\nreset_words = 0\nunknown_outputs = 0\n"
    monkeypatch.setattr(logic, "simulate", lambda *args, **kwargs: text)
    with pytest.raises(ValueError):
        logic.reset_test(tmp_path, "ctrl.v", "decim.v")
    monkeypatch.setattr(logic, "simulate", lambda *args, **kwargs: text.replace("reset_words = 0", "reset_words = 3"))
    assert logic.reset_test(tmp_path, "ctrl.v", "decim.v")["reset_words"] == 3
