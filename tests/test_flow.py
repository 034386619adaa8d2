# ==============================================================================
# test_flow.py    figures of the flow bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402


def log(setup="16.437", hold="0.100", antennas=0, unrouted=0):
    return "\n".join([
        "[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "Startpoint: sync_meta (rising edge-triggered flip-flop clocked by clk_c)",
        "   0.202    0.585 ^ sync_meta/Q (sky130_fd_sc_hd__dfrtp_1)",
        f"[INFO ANT-0002] Found {antennas} net violations.",
        "[INFO ANT-0001] Found 0 pin violations.",
        f"unrouted nets {unrouted}",
        "",
    ])


DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 net9
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1) on Layer met2
"""


def test_known_corner_log():
    figures = flow.corner_figures(log(setup="16.437", hold="-0.250", antennas=2, unrouted=1))
    assert figures == {"setup": 16.437, "hold": -0.25, "antenna": 2, "unrouted": 1}


def test_worst_slack_in_either_order():
    slow_worse = {"slow": flow.corner_figures(log(setup="3.0", hold="0.4")),
                  "fast": flow.corner_figures(log(setup="9.0", hold="0.1"))}
    fast_worse = {"slow": flow.corner_figures(log(setup="9.0", hold="0.1")),
                  "fast": flow.corner_figures(log(setup="3.0", hold="0.4"))}
    for corners in (slow_worse, fast_worse):
        figures = flow.summary(corners, drc=0)
        assert figures["setup_slack_ns"] == 3.0
        assert figures["hold_slack_ns"] == 0.1


def test_negative_slack_is_kept_with_its_sign():
    corners = {"slow": flow.corner_figures(log(setup="-1.5")), "fast": flow.corner_figures(log(setup="2.0"))}
    assert flow.summary(corners, drc=0)["setup_slack_ns"] == -1.5


def test_violations_add_up():
    corners = {"slow": flow.corner_figures(log(antennas=3, unrouted=1)),
               "fast": flow.corner_figures(log(antennas=3, unrouted=1))}
    drc = flow.drc_count(DRC_REPORT, "Number of violations = 9.\nNumber of violations = 2.\n")
    assert drc == 2
    assert flow.summary(corners, drc)["violations"] == 6


def test_clean_route_counts_zero():
    assert flow.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("text", [
    log().replace("worst slack max 16.437\n", ""),
    log().replace("worst slack min 0.100", "worst slack min n/a"),
    log().replace("unrouted nets 0\n", ""),
    log().replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    log(setup="1e+30"),
    log() + "worst slack max 2.0\n",
    "",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        flow.corner_figures(text)


def test_route_report_and_log_must_agree():
    with pytest.raises(ValueError):
        flow.drc_count(DRC_REPORT, "Number of violations = 0.\n")
    with pytest.raises(ValueError):
        flow.drc_count("", "detailed routing finished\n")


def test_a_missing_corner_fails():
    with pytest.raises(ValueError):
        flow.summary({"slow": flow.corner_figures(log())}, drc=0)


# ------------------------------------------------------------------------------
# Cell area and leakage
# ------------------------------------------------------------------------------

POWER = """cell area 4211.384 um^2
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.31e-05   1.34e-05   6.75e-10   8.65e-05  47.0%
Combinational          4.63e-05   5.11e-05   9.03e-10   9.75e-05  53.0%
Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.19e-04   6.45e-05   1.58e-09   1.84e-04 100.0%
                          64.9%      35.1%       0.0%
"""


def test_known_area_and_leakage():
    figures = flow.cost_figures(log() + POWER)
    assert figures["area_um2"] == pytest.approx(4211.384)
    assert figures["leakage_uw"] == pytest.approx(1.58e-3)


@pytest.mark.parametrize("text", [
    log(),
    log() + POWER.replace("cell area 4211.384 um^2\n", ""),
    log() + POWER.replace("Total                  1.19e-04", "Total                  n/a"),
    log() + POWER.replace("1.58e-09", "0.00e+00"),
    log() + POWER.replace("cell area 4211.384", "cell area 0.000"),
    log() + POWER + POWER.split("\n", 1)[1],
])
def test_missing_or_garbled_cost_fails(text):
    with pytest.raises(ValueError):
        flow.cost_figures(text)


def test_each_block_has_its_own_folder():
    ctrl = flow.block_paths("ctrl")
    decim = flow.block_paths("decim")
    assert ctrl[0].parts[-6:] == ("build", "flow", "results", "sky130hd", "ctrl", "base")
    assert decim[0].parts[-6:] == ("build", "flow_decim", "results", "sky130hd", "decim", "base")
    assert decim[1].name == decim[2].name == "base"
