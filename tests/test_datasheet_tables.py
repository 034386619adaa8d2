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
