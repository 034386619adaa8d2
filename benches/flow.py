# ==============================================================================
# flow.py         routed slacks at slow and fast, violations, decim's cost
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Each block's flow folder; decim's figures carry its name
BLOCKS = {
    "ctrl": ROOT / "build/flow",
    "decim": ROOT / "build/flow_decim",
}

# The corners of flow/ctrl.mk and flow/decim.mk, each timed alone with the
# SDC's 5% derate
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# decim's leakage is read at the hottest fast Liberty, the nearest to the
# power-down row's 125 C; at the timing's fast corner (-40 C) it is about
# 1,600 times smaller.
LEAKAGE = "sky130_fd_sc_hd__ff_100C_1v95.lib"

# OpenSTA prints about 1e30 where nothing is constrained
NO_PATH = 1e20

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} matches of {pattern!r}")
    return float(found[0])


def corner_figures(text):
    """Setup and hold slack (ns), antenna and unrouted-net counts from one flow_sta.tcl log."""
    figures = {
        "setup": one(rf"^worst slack max {NUMBER}\s*$", text, "setup slack"),
        "hold": one(rf"^worst slack min {NUMBER}\s*$", text, "hold slack"),
        "antenna": one(rf"^\[INFO ANT-0002\] Found {NUMBER} net violations\.", text, "antenna check"),
        "unrouted": one(rf"^unrouted nets {NUMBER}\s*$", text, "unrouted nets"),
    }
    for name in ("setup", "hold"):
        if abs(figures[name]) > NO_PATH:
            raise ValueError(f"{name} slack {figures[name]}: no constrained path")
    return figures


def cost_figures(text):
    """Cell area without fill (um^2) and OpenSTA's total leakage (uW) from one flow_sta.tcl log."""
    area = one(rf"^cell area {NUMBER} um\^2\s*$", text, "cell area")
    leakage = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text, re.M)
    if len(leakage) != 1:
        raise ValueError(f"report_power: {len(leakage)} Total rows")
    figures = {"area_um2": area, "leakage_uw": float(leakage[0][2]) * 1e6}
    for name, value in figures.items():
        if not value > 0:
            raise ValueError(f"{name} is {value}")
    return figures


def drc_count(report, route_log):
    """Routing DRC violations in the detailed router's report, checked against its log."""
    listed = len(re.findall(r"^\s*violation type:", report, re.M | re.I))
    logged = re.findall(r"Number of violations = (\d+)", route_log)
    if not logged:
        raise ValueError("the detailed-route log gives no violation count")
    if int(logged[-1]) != listed:
        raise ValueError(f"the route log counts {logged[-1]} violations, its report lists {listed}")
    return listed


def summary(corners, drc):
    """The bench's figures: worst slacks over the corners and every violation together."""
    if set(corners) != set(CORNERS):
        raise ValueError(f"corners {sorted(corners)} instead of {sorted(CORNERS)}")
    return {
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
        "violations": drc + max(figures["antenna"] + figures["unrouted"] for figures in corners.values()),
    }


def block_paths(block):
    base = Path("sky130hd") / block / "base"
    work = BLOCKS[block]
    return work / "results" / base, work / "reports" / base, work / "logs" / base


def run_corner(block, name, folder, liberty=None):
    results = block_paths(block)[0]
    log = folder / (f"flow_{name}.log" if block == "ctrl" else f"flow_{block}_{name}.log")
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIB=str(KIT_LIB / (liberty or CORNERS[name])))
    with log.open("w") as out:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                                 str(ROOT / "benches/flow_sta.tcl")],
                                stdout=out, stderr=subprocess.STDOUT, env=env, cwd=folder)
    text = log.read_text()
    if status.returncode != 0:
        raise ValueError(f"openroad at {name} exited {status.returncode}:\n{text[-2000:]}")
    return text


def report_block(block, folder):
    """Print one block's figures; ctrl's names carry no prefix."""
    prefix = "" if block == "ctrl" else f"{block}_"
    results, reports, logs = block_paths(block)
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.sdc",
                 reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not path.is_file():
            raise ValueError(f"{path} is missing: run make flow")

    corners = {}
    for name in CORNERS:
        text = run_corner(block, name, folder)
        corners[name] = corner_figures(text)
        print(f"{prefix}setup_{name}_ns = {corners[name]['setup']:.3f}")
        print(f"{prefix}hold_{name}_ns = {corners[name]['hold']:.3f}")
    drc = drc_count((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    print(f"{prefix}drc_violations = {drc}")

    for name, value in summary(corners, drc).items():
        print(f"{prefix}{name} = {value:.3f}" if name.endswith("_ns") else f"{prefix}{name} = {value:.0f}")
    if block == "decim":
        cost = cost_figures(run_corner(block, "leakage", folder, LEAKAGE))
        print(f"decim_area_um2 = {cost['area_um2']:.1f}")
        print(f"decim_leakage_uw = {cost['leakage_uw']:.3g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow"))
    folder.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        report_block(block, folder)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
