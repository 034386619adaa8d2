# ==============================================================================
# logic_power.py  ctrl as transistors, replaying a run's codes
# ==============================================================================
"""ctrl's own supply power while it converts a given code sequence.

The whole-circuit runs simulate ctrl in Icarus, which draws nothing. This run
takes ctrl's routed netlist as transistors (build/ctrl/ctrl.spice, each kit
cell as Magic extracts it, with the routed wire capacitance) and feeds its
comparator input with the decisions that make the codes of a whole-circuit
run, so the logic switches as it did there. ctrl's share is read from its own
0 V source between its vdd pin and its cells. Each output drives the input of
a kit buf_2 on a separate supply, as each output drives one of the re-driving
buffers in the d_cosim runs; those buffers are already counted there.
"""

import subprocess
from pathlib import Path

import numpy as np

import modulator

ROOT = Path(__file__).resolve().parents[1]
CTRL = ROOT / "build/ctrl/ctrl.spice"
INPUTS = ("clk_c", "clk_s", "rst", "comp")
SUPPLIES = ("vdd", "vss")
# First CLK_C rising edge, the first CLK_S rising edge after it in counter
# periods (on a falling edge, after the reset synchroniser has released), and
# the comparator's edges
CLOCK_START = 0.2e-6
CLOCK_S_LAG = 4.5
EDGE = 1e-9


def ctrl_ports(path=CTRL):
    """Port names of the .subckt ctrl in ctrl's transistor netlist."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "ctrl":
            return words[2:]
    raise ValueError(f"no .subckt ctrl in {path}")


def comparator_schedule(codes, vdd):
    """PWL points of comp that make ctrl convert `codes`, one a sampling period.

    Phase 0 of period p starts at the third CLK_C rising edge after the CLK_S
    rising edge of p (two synchroniser stages and the edge detector), and
    period 0 is the first CLK_S rising edge. The sign
    is taken at the edge that ends phase 4, and the run-down stops at the first
    later rising edge where comp differs from the sign, so comp holds the sign
    from the falling edge in phase 3 until the falling edge after the
    (4 + |q|)-th rising edge of the period. A code of 8 never trips before phase
    12 ends. comp changes on falling edges, as the comparator's output latch does.
    """
    points = [(0.0, 0.0)]
    level = 0.0
    for index, code in enumerate(codes):
        code = int(code)
        if code == 0 or abs(code) > 8:
            raise ValueError(f"code {code} is outside +-1..8")
        sign = vdd if code > 0 else 0.0
        phase0 = CLOCK_START + (16 * index + CLOCK_S_LAG + 2.5) * modulator.T_COUNT
        hold = phase0 + 3.5 * modulator.T_COUNT
        flip = phase0 + (4 + abs(code) + 0.5) * modulator.T_COUNT
        for time, value in ((hold, sign), (flip, vdd - sign)):
            if value != level:
                points += [(time, level), (time + EDGE, value)]
                level = value
    return points


def deck(codes, vdd, header, data_path, ports):
    missing = [name for name in INPUTS + SUPPLIES if name not in ports]
    if missing:
        raise ValueError(f"ctrl has no port {', '.join(missing)}")
    outputs = [name for name in ports if name not in INPUTS + SUPPLIES]
    # One counter period past the DRDY rise of the last code
    stop = CLOCK_START + (16 * (len(codes) - 1) + CLOCK_S_LAG + 2.5 + 16) * modulator.T_COUNT
    comp = " ".join(f"{time:.6e} {value:.4f}" for time, value in comparator_schedule(codes, vdd))
    loads = "\n".join(f"xload_{name} {name} 0 0 vload vload load_{name} sky130_fd_sc_hd__buf_2" for name in outputs)
    saved = " ".join(f"v({name})" for name in ["drdy"] + modulator.CODE_BITS)
    return f"""* ctrl as transistors converting {len(codes)} recorded codes
.include {header}
.include {modulator.KIT_CELLS}
.include {CTRL}

.param tc={modulator.T_COUNT:.9e} ts={modulator.T_SAMPLE:.9e}

vvdd   vdd       0 {vdd}
vload  vload     0 {vdd}

* CLK_C carries a point every 0.25 ns through each 2 ns edge, as in the wake
* bench, where ctrl's extracted cells count correctly with these edges and
* miscount with plain or smooth ones (design notes, section 23).
vclkc  clkc_src  0 pwl(0 0 0.25n {{vdd/8}} 0.5n {{vdd/4}} 0.75n {{3*vdd/8}} 1n {{vdd/2}} 1.25n {{5*vdd/8}}
+ 1.5n {{3*vdd/4}} 1.75n {{7*vdd/8}} 2n {{vdd}} {{tc/2}} {{vdd}} {{tc/2+0.25n}} {{7*vdd/8}} {{tc/2+0.5n}} {{3*vdd/4}}
+ {{tc/2+0.75n}} {{5*vdd/8}} {{tc/2+1n}} {{vdd/2}} {{tc/2+1.25n}} {{3*vdd/8}} {{tc/2+1.5n}} {{vdd/4}}
+ {{tc/2+1.75n}} {{vdd/8}} {{tc/2+2n}} 0 {{tc}} 0 r=0 td={CLOCK_START:.3g})
rclkc  clkc_src  clk_c 50
vclks  clks_src  0 pulse(0 {vdd} {{{CLOCK_START:.3g}+{CLOCK_S_LAG}*tc}} 2n 2n {{ts/2-2n}} {{ts}})
rclks  clks_src  clk_s 50
vrst   rst_src   0 pwl(0 {vdd} {CLOCK_START / 2:.3g} {vdd} {CLOCK_START / 2 + 2e-9:.3g} 0)
rrst   rst_src   rst 50
vcomp  comp_src  0 pwl({comp})
rcomp  comp_src  comp 50

xctrl {' '.join('0' if name == 'vss' else name for name in ports)} ctrl
{loads}

.save {saved} vvdd#branch v.xctrl.vlogic#branch
* KLU: ngspice's default Sparse 1.3 spends about half of each step factoring
* the equations of ctrl's extracted cells (design notes, section 27).
.options klu
.tran 20n {stop:.6e} 0 20n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {data_path} {saved} v.xctrl.vlogic#branch
quit 0
.endc
.end
"""


def logic_power_uw(table, vdd, count):
    """ctrl's mean power over `count` whole periods from the first DRDY edge, in uW."""
    time = modulator.column(table, "time")
    edges = modulator.rising_edges(time, modulator.column(table, "drdy"), vdd / 2)
    if edges.size < count + 1:
        raise ValueError(f"only {edges.size} DRDY edges, {count + 1} needed")
    start, stop = edges[0], edges[count]
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 10:
        raise ValueError("too few points in the logic's power window")
    current = modulator.column(table, "v.xctrl.vlogic#branch")[chosen]
    mean = np.trapezoid(current, time[chosen]) / (time[chosen][-1] - time[chosen][0])
    if not mean > 0:
        raise ValueError(f"ctrl's supply current is {mean:.3e} A, not a load")
    return 1e6 * vdd * mean


def run(codes, folder, name, vdd, header):
    """Simulate, check that ctrl gave back the codes it was fed, and return its power in uW."""
    folder = Path(folder)
    data = folder / f"{name}.data"
    path = folder / f"{name}.sp"
    path.write_text(deck(codes, vdd, header, data, ctrl_ports()))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed; see {folder / name}.log")
    table = modulator.read_table(data)
    found, _edges = modulator.codes(table, vdd)
    if list(found[:len(codes)]) != [int(code) for code in codes]:
        raise RuntimeError(f"ctrl converted {list(found)} where {list(codes)} were fed; see {folder / name}.log")
    return logic_power_uw(table, vdd, len(codes) - 1)
