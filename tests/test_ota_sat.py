# ==============================================================================
# test_ota_sat.py      netlist parsing and margin of the ota_sat bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ota_sat  # noqa: E402


OTA = """* made-up ota with renumbered devices
.subckt ota inp inn outp outn vcm ib pd vdd vss
X7 net3 inp net9 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
X3 net4 inn net9 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1 mult=1 m=1
X12 net9 ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 mult=1 m=1
X1 ib ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 mult=1 m=1
X5 outp net3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 mult=1 m=1
X2 net5 outp vss sky130_fd_pr__res_high_po W=1 L=132.7 mult=1 m=1
.ends
.subckt int1 inp inn dacp dacn outp outn vcm ib rst pd vdd vss
x9 sp sn outp outn vcm ib pd vdd vss ota
.ends
"""


ROOT = Path(__file__).resolve().parents[1]
FLAT_INT1 = (ROOT / "tests" / "cases" / "int1_flat.spice").read_text()
LOADS = """.subckt int2 inp inn outp outn vcm ib rst pd vdd vss
.ends
.subckt quant v1p v1n v2p v2n vrefp vrefn vcm integ rdp rdn outp outn ib rst pd vdd vss
.ends
"""


def found(text):
    lines = ota_sat.logical_lines(text)
    below, inputs, rails, devices = ota_sat.ota_of_int1(lines)
    return below, ota_sat.find_pair_and_tail(inputs, devices, rails)


def names(devices):
    return sorted(device["name"] for device in devices)


# ------------------------------------------------------------------------------
# Pair and tail by their nets
# ------------------------------------------------------------------------------

def test_pair_and_tail_in_the_schematic():
    below, (pair, tail) = found(OTA)
    assert below == ".x9"
    assert names(pair) == ["x3", "x7"]
    assert names(tail) == ["x12"]


def test_pair_and_tail_in_int1s_own_ota_cell():
    own = OTA.replace(".subckt ota ", ".subckt ota1 ").replace(" vdd vss ota\n", " vdd vss ota1\n")
    below, (pair, tail) = found(own)
    assert below == ".x9"
    assert names(pair) == ["x3", "x7"]
    assert names(tail) == ["x12"]


def test_pair_fingers_and_tail_in_the_flat_int1():
    below, (pair, tail) = found(FLAT_INT1)
    assert below == ""
    assert names(pair) == ["x0", "x1", "x2", "x3"]
    assert names(tail) == ["x6"]


def test_vector_names_in_both_forms():
    _, (pair, _) = found(OTA)
    device = [device for device in pair if device["name"] == "x7"][0]
    assert ota_sat.vector("xi1.x9", device, "vdsat") == "@m.xi1.x9.x7.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    _, (pair, _) = found(FLAT_INT1)
    device = [device for device in pair if device["name"] == "x0"][0]
    assert ota_sat.vector("xi1", device, "vds") == "@m.xi1.x0.msky130_fd_pr__nfet_01v8_lvt[vds]"


def test_deck_probes_the_flat_int1():
    deck, probes, pair, tail = ota_sat.build_deck(FLAT_INT1 + LOADS, "models.spice", Path("cells.spice"), -40, 1.62)
    assert "@m.xi1.x6.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    assert "@m.xi1.x4.msky130_fd_pr__nfet_01v8_lvt[vds]" not in deck
    assert len(probes) == 5


def test_missing_tail_fails():
    text = OTA.replace("X12 net9 ib vss vss", "X12 net8 ib vss vss")
    with pytest.raises(ota_sat.SatError, match="no MOS has its drain"):
        found(text)


def test_flat_tail_beside_dummies_only_fails():
    text = FLAT_INT1.replace("X6 xa_tail ib vss vss", "X6 xa_tail vss vss vss")
    with pytest.raises(ota_sat.SatError, match="no MOS has its drain"):
        found(text)


def test_flat_int1_without_its_summing_net_fails():
    with pytest.raises(ota_sat.SatError, match="gate on sp"):
        found(FLAT_INT1.replace(" sp ", " spx "))


def test_unequal_fingers_fail():
    with pytest.raises(ota_sat.SatError, match="1 pair fingers on sp against 2"):
        found(FLAT_INT1.replace("X3 xa_o1n sp xa_tail", "X3 xa_o1n vss xa_tail"))


def test_missing_ota_fails():
    with pytest.raises(ota_sat.SatError, match="no .subckt ota"):
        found(OTA.replace(".subckt ota ", ".subckt amp "))


def test_garbled_file_fails():
    garbled = "\x00\x17 binary ]]] not a netlist\n+ stray continuation\n"
    with pytest.raises(ota_sat.SatError):
        found(garbled)
    with pytest.raises(ota_sat.SatError):
        found(OTA[: OTA.index(".ends")])


# ------------------------------------------------------------------------------
# Least margin
# ------------------------------------------------------------------------------

def test_least_margin_either_order():
    first = {"x7": (0.40, 0.06), "x12": (0.32, 0.12)}
    second = {"x12": (0.32, 0.12), "x7": (0.40, 0.06)}
    assert ota_sat.least_margin_mv(first) == pytest.approx(200.0)
    assert ota_sat.least_margin_mv(second) == pytest.approx(200.0)


def test_margin_negative_when_triode():
    assert ota_sat.least_margin_mv({"x12": (0.05, 0.12), "x7": (0.4, 0.06)}) == pytest.approx(-70.0)


def test_margin_rejects_missing_values():
    with pytest.raises(ota_sat.SatError):
        ota_sat.least_margin_mv({})
    with pytest.raises(ota_sat.SatError):
        ota_sat.least_margin_mv({"x7": (float("nan"), 0.06)})


def test_read_values():
    text = "@m.a[vds] = 4.0e-01\n@m.a[vdsat] = 6.0e-02\n"
    assert ota_sat.read_values(text, ["@m.a[vds]", "@m.a[vdsat]"]) == {"@m.a[vds]": 0.4, "@m.a[vdsat]": 0.06}
    with pytest.raises(ota_sat.SatError, match="no value"):
        ota_sat.read_values(text, ["@m.a[vds]", "@m.b[vds]"])
    with pytest.raises(ota_sat.SatError, match="not a number"):
        ota_sat.read_values("@m.a[vds] = garbage\n", ["@m.a[vds]"])
