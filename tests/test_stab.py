# ==============================================================================
# test_stab.py    netlist surgery and loop gain of the stab bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stab  # noqa: E402

FLAT_INT1 = (ROOT / "tests" / "cases" / "int1_flat.spice").read_text()

OTA = """** small ota for the surgery tests
.subckt ota inp inn outp outn vcm ib pd vdd vss
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1
XM1 o1n inp tail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 o1p inn tail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1
XM3 o1n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=1
XM4 o1p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=1
XM5 outp o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=1
XM6 outn o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=30 nf=1
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=44 L=44 MF=1 m=1
XRSP1 cms outp vss sky130_fd_pr__res_high_po W=1 L=132.7 mult=1 m=1
XME tailc ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=14.4 nf=1
XM9 cmfb cms tailc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XM10 cmr vcm tailc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XM11 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=1
Cw_outp outp vss 20f m=1
.ends
"""

INT1 = """.subckt int1 inp inn dacp dacn outp outn vcm ib rst pd vdd vss
XA sp sn outp outn vcm ib pd vdd vss ota
XC1P sp outn sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=4 m=4
.ends
"""

OTHERS = """.subckt int2 inp inn outp outn vcm ib rst pd vdd vss
XA sp sn outp outn vcm ib pd vdd vss ota
.ends
.subckt quant v1p v1n v2p v2n vrefp vrefn vcm integ rdp rdn outp outn ib rst pd vdd vss
XA sp sn outp outn vcm ib pd vdd vss ota
.ends
"""

SCHEMATIC = OTA + INT1 + OTHERS
EXTRACTED = OTA + FLAT_INT1 + OTHERS


def lines_of(text, name):
    """The lines of one .subckt body."""
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


# ------------------------------------------------------------------------------
# Surgery on the schematic netlist
# ------------------------------------------------------------------------------

def test_pair_and_sense_gates_are_rewired():
    body = lines_of(stab.probe_netlist(SCHEMATIC), "ota")
    assert "XM2 o1p stab_gate_n tail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1" in body
    assert any(line.startswith("XM1 o1n stab_gate_p tail vss") for line in body)
    assert "XM9 cmfb stab_gate_c tailc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1" in body
    assert "XM10 cmr vcm tailc vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1" in body
    assert "vstab_p inp stab_gate_p dc 0 ac 0" in body
    assert "vstab_c cms stab_gate_c dc 0 ac 0" in body
    assert "gstab_n 0 inn stab_inject_n 0 1" in body


def test_everything_else_is_unchanged():
    probed = stab.probe_netlist(SCHEMATIC).split("\n")
    moved = ("XM1 ", "XM2 ", "XM9 ")
    for line in SCHEMATIC.split("\n"):
        if not line.startswith(moved):
            assert line in probed


def test_every_definition_of_the_ota_is_probed():
    probed = stab.probe_netlist(OTA + SCHEMATIC)
    assert probed.count("vstab_p inp stab_gate_p") == 2
    assert probed.count("XM9 cmfb stab_gate_c") == 2


def test_schematic_sites_are_inside_the_ota():
    places = stab.sites(SCHEMATIC)
    site, ports = places["int1"]
    assert (site.subckt, site.suffix) == ("ota", ".xa")
    assert ports[4:6] == ["outp", "outn"]


def test_int1_on_its_own_ota_cell_is_probed_in_both_cells():
    own = OTA.replace(".subckt ota ", ".subckt ota1 ")
    netlist = OTA + own + INT1.replace(" vdd vss ota\n", " vdd vss ota1\n") + OTHERS
    places = stab.sites(netlist)
    assert (places["int1"][0].subckt, places["int1"][0].suffix) == ("ota1", ".xa")
    assert places["int2"][0].subckt == "ota"
    probed = stab.probe_netlist(netlist)
    for cell in ("ota", "ota1"):
        body = lines_of(probed, cell)
        assert "vstab_p inp stab_gate_p dc 0 ac 0" in body
        assert any(line.startswith("XM9 cmfb stab_gate_c") for line in body)


# ------------------------------------------------------------------------------
# Surgery on the flat (extracted) int1
# ------------------------------------------------------------------------------

def test_flat_int1_is_found_by_its_nets():
    site, _ = stab.sites(EXTRACTED)["int1"]
    assert (site.subckt, site.suffix) == ("int1", "")
    assert sorted(device.name for device in site.pair_p) == ["X0", "X3"]
    assert sorted(device.name for device in site.pair_n) == ["X1", "X2"]
    assert [device.name for device in site.sense] == ["X40"]
    assert site.sense_net == "xa_cms"


def test_flat_int1_fingers_are_rewired_and_dummies_kept():
    probed = stab.probe_netlist(EXTRACTED)
    body = lines_of(probed, "int1")
    assert sum(line.startswith(("X0 xa_o1n stab_gate_p", "X3 xa_o1n stab_gate_p")) for line in body) == 2
    assert sum(line.startswith(("X1 xa_o1p stab_gate_n", "X2 xa_o1p stab_gate_n")) for line in body) == 2
    assert any(line.startswith("X40 xa_cmfb stab_gate_c xa_tailc") for line in body)
    assert any(line.startswith("X4 xa_tail vss xa_tail vss") for line in body)
    assert any(line.startswith("X5 xa_tail xa_tail xa_tail vss") for line in body)
    assert "vstab_p sp stab_gate_p dc 0 ac 0" in body
    assert "vstab_c xa_cms stab_gate_c dc 0 ac 0" in body
    assert lines_of(probed, "ota").count("vstab_n inn stab_gate_n dc 0 ac 0") == 1


def test_flat_int1_without_its_summing_net_fails():
    broken = OTA + FLAT_INT1.replace(" sp ", " spx ") + OTHERS
    with pytest.raises(stab.StabError, match="gate on sp"):
        stab.probe_netlist(broken)


def test_flat_int1_with_a_finger_missing_fails():
    broken = OTA + FLAT_INT1.replace("X3 xa_o1n sp xa_tail", "X3 xa_o1n vss xa_tail") + OTHERS
    with pytest.raises(stab.StabError, match="1 pair devices on sp against 2"):
        stab.probe_netlist(broken)


def test_flat_int1_without_its_cmfb_pair_fails():
    broken = OTA + FLAT_INT1.replace("X41 xa_cmr vcm", "X41 xa_cmr xa_cmr") + OTHERS
    with pytest.raises(stab.StabError, match="CMFB pair is missing"):
        stab.probe_netlist(broken)


def test_missing_ota_fails():
    with pytest.raises(stab.StabError, match="no .subckt ota"):
        stab.probe_netlist(INT1 + OTHERS)


def test_missing_integrator_fails():
    with pytest.raises(stab.StabError, match="no .subckt quant"):
        stab.probe_netlist(OTA + INT1 + OTHERS.split(".subckt quant")[0])


def test_garbled_netlist_fails():
    with pytest.raises(stab.StabError):
        stab.probe_netlist(SCHEMATIC.replace(".ends", "", 1))
    with pytest.raises(stab.StabError):
        stab.probe_netlist(SCHEMATIC.replace("XM2 o1p inn tail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1", "XM2 o1p"))


# ------------------------------------------------------------------------------
# Loop gain and margins
# ------------------------------------------------------------------------------

def probe_runs(loop, driver, load):
    """The two probe runs of a loop T = G / (driver + load), solved by hand.

    Voltage run: the probe holds v(drive) - v(out) = 1. Current run: 1 is
    pushed into the drive side and the probe is 0 V.
    """
    gain = loop * (driver + load)
    out = -1 / (1 + (gain + load) / driver)
    drive = out + 1
    current = load / (driver + load + gain)
    return drive, current


# An integrator with a pure delay: unity at 1 MHz, 60 deg of phase margin, and
# 9.54 dB of gain margin at 3 MHz.
FREQ = np.logspace(3, math.log10(3e7), 900)
S = 2j * np.pi * FREQ
LOOP = (2 * np.pi * 1e6 / S) * np.exp(-S * (math.pi / 6) / (2 * math.pi * 1e6))
DRIVER, LOAD = 1e-5 + S * 1e-13, 2e-6 + S * 5e-12


def test_tian_recovers_a_known_loop_gain():
    drive, current = probe_runs(LOOP, DRIVER, LOAD)
    assert np.allclose(stab.loop_gain(drive, 1, current, 1), LOOP, rtol=1e-9)


def test_known_margins_through_the_probe():
    drive, current = probe_runs(LOOP, DRIVER, LOAD)
    phase, gain = stab.margins(FREQ, stab.loop_gain(drive, 1, current, 1), "test")
    assert phase == pytest.approx(60.0, abs=0.1)
    assert gain == pytest.approx(20 * math.log10(3), abs=0.05)


def test_differential_pair_of_runs():
    drive, current = probe_runs(LOOP, DRIVER, LOAD)
    assert np.allclose(stab.loop_gain(drive - (-drive), 2, current - (-current), 2), LOOP, rtol=1e-9)


def test_wrapped_loop_fails_instead_of_printing_a_margin():
    # The case of the drain break: a full turn of phase before the crossing,
    # so the phase at unity is +240 deg. Folded, it would read as 60 deg.
    turn = np.exp(2j * np.pi / (1 + (1e4 / FREQ) ** 2))
    with pytest.raises(stab.StabError, match="outside -360 to 0"):
        stab.margins(FREQ, LOOP * turn, "wrapped")


def test_factor_of_two_and_swapped_sign_are_caught():
    assert stab.margins(FREQ, 2 * LOOP, "double")[0] == pytest.approx(30.0, abs=0.1)
    with pytest.raises(stab.StabError, match="swapped: .* outside -360 to 0"):
        stab.margins(FREQ, -LOOP, "swapped")


def test_no_unity_crossing_fails():
    with pytest.raises(stab.StabError, match="still above 1"):
        stab.margins(FREQ, np.full(FREQ.size, 10.0 + 0j), "flat")


def test_garbled_probe_data_fails(tmp_path):
    with pytest.raises(stab.StabError):
        stab.loop_gain(np.full(3, np.nan), 1, np.ones(3), 1)
    with pytest.raises(stab.StabError):
        stab.loop_gain(np.ones(4), 1, np.ones(3), 1)
    bad = tmp_path / "bad_v.txt"
    bad.write_text("1e3 0.5 0.1 0.2\n2e3 x 0.1 0.2 0.3\n")
    with pytest.raises(stab.StabError):
        stab.read_vectors(bad, 2)
    short = tmp_path / "short_v.txt"
    short.write_text("1e3 0.5 0.1\n2e3 0.4 0.1\n")
    with pytest.raises(stab.StabError, match="expected 5 columns"):
        stab.read_vectors(short, 2)
    with pytest.raises(stab.StabError, match="not written"):
        stab.read_vectors(tmp_path / "missing_v.txt", 1)
