# ==============================================================================
# test_datasheet_tables.py   source labels of the datasheet's rows
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_tables  # noqa: E402

CASES = "tests/cases/datasheet"


def deck(name, file):
    return {"name": name, "deck": f"{CASES}/{file}"}


def test_deck_with_int1_is_extracted():
    assert datasheet_tables.source_of(deck("psrr", "holds_int1.sp"), "schematic") == "int1 extracted, others schematic"


def test_deck_with_the_top_is_extracted():
    assert (datasheet_tables.source_of(deck("pd", "holds_top.sp"), "schematic")
            == "int1 extracted, ctrl's routed cells extracted, others schematic")


def test_deck_without_int1_is_schematic():
    assert datasheet_tables.source_of(deck("startup", "bias_only.sp"), "schematic") == "schematic"


def test_command_bench_follows_its_cells_and_script():
    held = {"name": "wake", "command": "python3 benches/wake.py", "cell": ["ota", "int1", "dac"]}
    alone = {"name": "stab", "command": "python3 benches/stab.py", "cell": ["comp", "bias"]}
    assert (datasheet_tables.source_of(held, "schematic")
            == "int1 extracted, ctrl's routed cells extracted, others schematic")
    assert datasheet_tables.source_of(alone, "schematic") == "schematic"


def test_missing_script_fails():
    with pytest.raises(SystemExit):
        datasheet_tables.source_of({"name": "x", "command": "python3 benches/no_such.py"}, "schematic")


def test_layout_and_own_labels():
    assert datasheet_tables.source_of(deck("int1_noise", "bias_only.sp"), "layout") == "int1 extracted"
    assert datasheet_tables.source_of({"name": "model", "command": "m"}, "schematic") == "model"
    assert datasheet_tables.source_of({"name": "flow", "command": "f"}, "schematic") == "routed netlist"


def test_missing_deck_fails():
    with pytest.raises(SystemExit):
        datasheet_tables.source_of(deck("psrr", "no_such_deck.sp"), "schematic")


def test_unknown_netlist_fails():
    with pytest.raises(SystemExit):
        datasheet_tables.source_of(deck("psrr", "holds_int1.sp"), "garbled")


def test_every_bench_of_the_modulator_gets_a_label():
    labels = {name: datasheet_tables.source_of(bench, "schematic")
              for name, bench in datasheet_tables.benches_of("roaslope").items()}
    assert labels["startup"] == "schematic"
    for name in ("noise", "psrr", "stab", "ota_sat"):
        assert labels[name] == "int1 extracted, others schematic", name
    for name in ("wake", "pd", "dac_pulse"):
        assert labels[name] == "int1 extracted, ctrl's routed cells extracted, others schematic", name
    assert labels["mod_dc"] == "int1 extracted, ctrl gate level, others schematic"
    assert labels["mod_typ"] == ("int1 extracted, ctrl gate level, its power from its routed cells extracted, "
                                 "others schematic")


# ------------------------------------------------------------------------------
# decim's tables
# ------------------------------------------------------------------------------

def sign_off_run(root, logs, report=True):
    """A sign-off folder with report.json and one log per bench and corner."""
    base = root / "roaslope"
    base.mkdir(parents=True)
    if report:
        (base / "report.json").write_text('{"name": "roaslope", "verdict": "PASS"}')
    for (bench, place), text in logs.items():
        folder = base / "spec" / bench / place
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def decim_rows(text):
    """Rows of the decim table as lists of cells, header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_decim_figures_over_the_corners(tmp_path):
    logs = {("model", "tt"): "sndr_db = 87.6\ndecim_sndr_db = 87.2\ndecim_sndr_256_db = 95.0\n",
            ("model", "ss_cold"): "sndr_db = 86.0\ndecim_sndr_db = 85.1\ndecim_sndr_256_db = 93.0\n",
            ("model", "ff_hot"): "sndr_db = 88.0\ndecim_sndr_db = 87.9\ndecim_sndr_256_db = 96.5\n",
            ("pd", "ff_hot"): "ipd_ua = 1.9\nipd_decim_ua = 0.31\n"}
    rows = decim_rows(datasheet_tables.decim(sign_off_run(tmp_path, logs), "run"))
    byname = {row[-1]: row for row in rows[1:]}
    assert byname["model.decim_sndr_db"][1:6] == ["85.1", "87.2", "87.9", "dB", "ff_hot, ss_cold, tt"]
    assert byname["model.decim_sndr_256_db"][1:4] == ["93", "95", "96.5"]
    assert byname["pd.ipd_decim_ua"][1:6] == ["0.31", "", "0.31", "uA", "ff_hot"]
    assert byname["model.decim_sndr_db"][6] == "model, decim's RTL"
    assert byname["pd.ipd_decim_ua"][6].startswith("header schematic")
    assert len(rows) == 1 + len(datasheet_tables.DECIM_FIGURES)


def test_decim_figures_never_run_read_not_run(tmp_path):
    logs = {("model", "tt"): "sndr_db = 87.6\n", ("flow", "tt"): "setup_slack_ns = 15.5\n"}
    rows = decim_rows(datasheet_tables.decim(sign_off_run(tmp_path, logs), "run"))
    for row in rows[1:]:
        if row[-1] != "model.sndr_db":
            assert row[1:4] == ["", "", ""] and row[5] == datasheet_tables.NOT_RUN, row


@pytest.mark.parametrize("logs", [
    {("model", "tt"): "decim_sndr_db = 87.2\n", ("model", "ff_hot"): "sndr_db = 88.0\n"},
    {("model", "tt"): "decim_sndr_db = nan\n"},
    {("model", "tt"): "decim_sndr_db = 87.2 dB?\n"},
])
def test_decim_figures_missing_at_a_corner_or_garbled_fail(tmp_path, logs):
    with pytest.raises(SystemExit):
        datasheet_tables.decim(sign_off_run(tmp_path, logs), "run")


def test_decim_table_needs_the_report(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_tables.decim(sign_off_run(tmp_path, {("model", "tt"): "decim_sndr_db = 87.2\n"}, report=False), "run")


def test_decim_rates_from_the_formula():
    rows = decim_rows(datasheet_tables.decim_rates())
    assert [row[:2] for row in rows[1:]] == [["0", "32"], ["1", "64"], ["2", "128"], ["3", "256"]]
    assert rows[1][4] == "-0.673" and rows[3][4] == "-0.706"
    assert rows[1][6:] == ["46.5", "181.6"]


def test_row_notes_follow_the_locked_text(tmp_path):
    for config in ("roaslope", "int1"):
        (tmp_path / config / "spec").mkdir(parents=True)
        (tmp_path / config / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            "psrr,tt sample 1,58.3,dB,layout\npsrr,ss_cold sample 2,51.2,dB,layout\n"
            "noise,tt,18.2,uVrms,layout\nwake,ss_cold,4.2,us,schematic\n")
    text = datasheet_tables.characteristics(tmp_path, "run")
    psrr = [line for line in text.splitlines() if line.startswith("   * - psrr:")]
    assert psrr == ["   * - psrr: First integrator differential supply rejection, worst from DC to 100 kHz "
                    "(extracted, under mismatch); " + datasheet_tables.ROW_NOTES["psrr"]]
    assert any(line.startswith("   * - wake: ") and line.endswith("; PD released just after power-up")
               for line in text.splitlines())
    assert "   * - noise: First integrator input-referred noise" in text
    assert "     - 51.2" in text and "     - 58.3" in text
    assert "0 V and at +-0.8 V" not in text.split("   * - psrr:")[0]
