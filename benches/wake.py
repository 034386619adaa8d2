# ==============================================================================
# wake.py         whole modulator after PD release and after power-up
# ==============================================================================
"""The wake bench: two transistor runs of the whole modulator, side by side.

release: supply up in 2 us with PD high, PD released at 5 us, 24 us after it.
powerup: a 10 us supply ramp with PD held low, 24 us after its end (design
review R9).

ctrl is its routed netlist as transistors in both runs, each kit cell as
Magic extracts it from the kit's layout and each net with its routed wire
capacitance (build/ctrl/ctrl.spice). decim runs at gate level in d_cosim
behind the header's transistors, with its rail's capacitance from the flow
(build/decim/decim_load.spice). Each run
prints its settling times, its DRDY intervals without 16 CLK_C edges and its
time with VALID high; the release run's figures carry no prefix (wake.settle_us
is the specification's row), the power-up run's the prefix powerup_. The
release run also prints the header's turn-on time and VDD's dip.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modulator  # noqa: E402
import wake_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# name: (supply ramp, PD release (0: PD low from the start), stop, settling measured from)
CASES = {
    "release": (2e-6, 5e-6, 29e-6, 5e-6),
    "powerup": (10e-6, 0.0, 34e-6, 10e-6),
}
SAVED = "v(xdut.ib1) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(valid) v(clk_c) v(drdy) v(vdd) v(xdut.vdd_dec)"


def deck(case, header, netlist, vdd):
    ramp, release, stop, _start = CASES[case]
    return f"""* wake bench, {case} case
.include {header}
.include {netlist}
.include {modulator.KIT_CELLS}
.include {ROOT / 'build/ctrl/ctrl.spice'}
.include {ROOT / 'build/decim/decim_load.spice'}
{modulator.cosim(vdd, ["decim"], "./decim_cosim.vvp")}
.include {ROOT / 'netlist/isolation.spice'}
.include {ROOT / 'netlist/roaslope.spice'}

.param tramp={ramp:.3g} tpd={release:.3g}
.include {ROOT / 'benches/wake.inc'}

* KLU: ngspice's default Sparse 1.3 spends about half of each step factoring
* the 15,600 equations that ctrl's extracted cells bring (design notes, section 27).
.options klu
* decim's d_cosim instance would cut trtol to 1 for the whole circuit. The
* analog blocks and ctrl keep the step control that they had without it.
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {stop:.3g} 0 20n
wrdata wake_{case}.data {SAVED}
quit 0
.endc
.end
"""


def run(case, folder, header, netlist, vdd):
    path = folder / f"wake_{case}.sp"
    path.write_text(deck(case, header, netlist, vdd))
    with open(folder / f"wake_{case}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in the {case} case; see {folder / f'wake_{case}.log'}")
    return modulator.read_table(folder / f"wake_{case}.data")


def figures(case, table, vdd, prefix):
    """Print one case's figures; returns nothing, raises on a figure that can't be read."""
    times = wake_post.settle(table, CASES[case][3])
    for name, value in times.items():
        print(f"{case}_{name}_us = {value * 1e6:.3f}")
    errors, intervals = wake_post.phase_errors(table, vdd)
    print(f"{prefix}phase_intervals = {intervals}")
    print(f"{prefix}phase_errors = {errors}")
    print(f"{prefix}settle_us = {measure.worst(list(times.values())) * 1e6:.3f}")
    print(f"{prefix}valid_high_us = {wake_post.valid_high_time(table, vdd) * 1e6:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    program = folder / "decim_cosim.vvp"
    program.unlink(missing_ok=True)
    program.symlink_to(ROOT / "build/decim/decim_cosim.vvp")
    with ThreadPoolExecutor(len(CASES)) as pool:
        jobs = {case: pool.submit(run, case, folder, header, netlist, vdd) for case in CASES}
        try:
            tables = {case: job.result() for case, job in jobs.items()}
        except (RuntimeError, ValueError, OSError) as error:
            print(f"wake: {error}", file=sys.stderr)
            return 1
    try:
        figures("release", tables["release"], vdd, "")
        figures("powerup", tables["powerup"], vdd, "powerup_")
        release = CASES["release"][1]
        on_time = wake_post.header_on(tables["release"], release)
        dip, ripple = wake_post.vdd_dip(tables["release"], release, on_time)
        print(f"header_on_us = {on_time * 1e6:.3f}")
        print(f"vdd_dip_mv = {dip * 1e3:.2f}")
        print(f"vdd_ripple_pd_mv = {ripple * 1e3:.2f}")
    except (ValueError, KeyError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
