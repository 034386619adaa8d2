# ==============================================================================
# modulator.py    whole-circuit transient runs and their code records
# ==============================================================================

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

T_COUNT = 1.0 / 4.096e6
T_SAMPLE = 16 * T_COUNT
VCM = 0.9
VREF_SPAN = 0.8
LEVELS_PER_VOLT = 16 * (10 / 23) / VREF_SPAN
CODE_BITS = ["code_4", "code_3", "code_2", "code_1", "code_0"]
START = 4e-6
# tanh(g sin(2 pi t / T)) crosses 10% to 90% in 2 atanh(0.8) T / (2 pi g):
# g = 42.7 gives 2 ns edges at T_COUNT, and 16 g the same at T_SAMPLE.
EDGE_GAIN = 2 * np.arctanh(0.8) * T_COUNT / (2 * np.pi * 2e-9)
LEAD_IN = 12e-6
# The decimated word's pins in the top's order, each loaded by one gate input and its wire
DOUT_PINS = [f"dout_{bit}" for bit in range(23, -1, -1)] + ["dout_rdy", "dout_valid"]
DOUT_LOADS = "\n".join(f"cl_{pin} {pin} 0 5f" for pin in DOUT_PINS)
OUTPUTS = ["integ", "rdp", "rdn", "latch", "dump", "up_even", "up_odd", "dn_even", "dn_odd",
           "code_0", "code_1", "code_2", "code_3", "code_4", "drdy", "valid"]


# ------------------------------------------------------------------------------
# Logic through d_cosim
# ------------------------------------------------------------------------------

DECIM_INPUTS = ["clk", "rst"] + [f"code_{bit}" for bit in range(5)] + ["drdy", "valid", "rate_0", "rate_1"]
DECIM_OUTPUTS = [f"dout_{bit}" for bit in range(24)] + ["dout_rdy", "dout_valid"]
# pins, kit cell that re-drives each output, and other lines of each block's shell
BLOCKS = {
    "ctrl": (["clk_c", "clk_s", "rst", "comp"], OUTPUTS, "sky130_fd_sc_hd__buf_2", []),
    "decim": (DECIM_INPUTS, DECIM_OUTPUTS, "sky130_fd_sc_hd__buf_1",
              ["* decim's rail load from its routed cells and wiring", "xload vdd vss decim_load"]),
}


def shell(block, vdd, buffered=True):
    """A drop-in .subckt for one block: bridges to and from the shared d_cosim.

    Buffered, its outputs are re-driven by kit buffers on the block's own vdd
    pin, so the analog side sees real edges and drive, and a block behind the
    header goes dark with its rail. Otherwise the bridge drives the pins.
    """
    inputs, outputs, buffer, extra = BLOCKS[block]
    digital_in = " ".join(f"dg_{block}_{name}" for name in inputs)
    digital_out = " ".join(f"dg_{block}_{name}" for name in outputs)
    bridged = " ".join(f"a_{name}" if buffered else name for name in outputs)
    buffers = "\n".join(f"xbuf_{name} a_{name} vss vss vdd vdd {name} {buffer}" for name in outputs if buffered)
    return "\n".join([
        f".subckt {block} {' '.join(inputs + outputs)} vdd vss",
        f"ain   [{' '.join(inputs)}] [{digital_in}] {block}_in",
        f".model {block}_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-10 fall_delay=1e-10",
        f"aout  [{digital_out}] [{bridged}] {block}_out",
        f".model {block}_out dac_bridge out_low=0 out_high={vdd:.4f} t_rise=1n t_fall=1n",
        buffers, *extra, f".ends {block}"])


def cosim(vdd, blocks, program, buffered=("ctrl", "decim")):
    """The routed gate-level netlists of blocks in one d_cosim instance, with a shell for each.

    Icarus runs one simulation a process (a second d_cosim instance stops with
    "This VVP simulation has already run"), so the blocks share one program
    and reach its instance through global digital nodes. ngspice lowers the
    case of sim_args, so the program is named relative to the run folder.
    """
    inputs = [f"dg_{block}_{name}" for block in blocks for name in BLOCKS[block][0]]
    outputs = [f"dg_{block}_{name}" for block in blocks for name in BLOCKS[block][1]]
    return "\n".join([
        "",
        *(shell(block, vdd, block in buffered) for block in blocks),
        f".global {' '.join(inputs + outputs)}",
        f"acosim [{' '.join(inputs)}] [{' '.join(outputs)}] logic_core",
        f'.model logic_core d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-10',
        ""])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

TRANSISTOR_LOGIC = "\n".join([f".include {ROOT / 'build/ctrl/ctrl.spice'}", f".include {ROOT / 'build/decim/decim.spice'}",
                              f".include {ROOT / 'netlist/isolation.spice'}"])

# The long runs take decim's outputs straight from its bridges and clamp them
# inside the d_cosim program, with the same kit cell (benches/logic_cosim.v):
# 26 and2b cells and 26 buffers as transistors doubled the CPU time of a level.
ISOLATION_PINS = ["rst"] + [f"dec_{bit}" for bit in range(24)] + ["dec_rdy", "dec_valid"] + DECIM_OUTPUTS
GATE_LEVEL_ISOLATION = "\n".join([
    f".subckt isolation {' '.join(ISOLATION_PINS)} vdd vss",
    *(f"r{name} dec_{name[5:]} {name} 1" for name in DECIM_OUTPUTS),
    ".ends isolation"])


def deck(volts, periods, vdd, header, netlist, data_path, tmax=20e-9, logic="cosim"):
    """A transient of the whole modulator at one differential DC input.

    logic = "cosim" simulates ctrl's and decim's gate-level netlists in Icarus;
    "transistors" their kit-cell SPICE netlists.
    """
    # ctrl waits for the first CLK_S rising edge after its reset releases, so
    # the first code comes one or two sampling periods after the clocks start
    # (up to about 8.2 us); the lead-in of 12 us covers the later case.
    stop = START + LEAD_IN + (periods + 1) * T_SAMPLE
    codes = " ".join(f"v({bit})" for bit in CODE_BITS)
    return f"""* roaslope whole circuit at {volts:+.4f} V DC
.include {header}
.include {netlist}
.include {KIT_CELLS}
{cosim(vdd, ["ctrl", "decim"], "./logic_cosim.vvp", ["ctrl"]) + GATE_LEVEL_ISOLATION if logic == "cosim" else TRANSISTOR_LOGIC}
.include {ROOT / 'build/decim/decim_load.spice'}
.include {ROOT / 'netlist/roaslope.spice'}

* Supply and references through real source impedances
vvdd   vdd_src   0 pwl(0 0 2u {vdd})
rvdd   vdd_src   vdd 0.5
vrefp  vrefp_src 0 1.3
rrefp  vrefp_src vrefp 10
vrefn  vrefn_src 0 0.5
rrefn  vrefn_src vrefn 10
vvcm   vcm_src   0 {VCM}
rvcm   vcm_src   vcm 10

* Differential input around VCM through 100 ohm per side
vinp   inp_src   0 {VCM + volts / 2:.6f}
rinp   inp_src   inp 100
vinn   inn_src   0 {VCM - volts / 2:.6f}
rinn   inn_src   inn 100

* Clocks with 2 ns edges (10 to 90%) through 50 ohm, CLK_S rising on CLK_C
* falling edges. Each is a clipped sine, which has no corners, so ngspice
* places no breakpoints on it; only ctrl sees the clocks here, through the
* d_cosim bridge (design notes, section 18).
bclkc  clkc_src  0 v={vdd / 2:.4f}*(1+tanh({EDGE_GAIN:.4f}*sin({2 * np.pi / T_COUNT:.9e}*(time-{START + 2e-9:.9e}))))*(time>{START:.9e})
rclkc  clkc_src  clk_c 50
bclks  clks_src  0 v={vdd / 2:.4f}*(1+tanh({16 * EDGE_GAIN:.4f}*sin({2 * np.pi / T_SAMPLE:.9e}*(time-{START + T_COUNT / 2 + 2e-9:.9e}))))*(time>{START:.9e})
rclks  clks_src  clk_s 50
vpd    pd_src    0 pwl(0 0 2u {vdd} 3u {vdd} 3.1u 0)
rpd    pd_src    pd 50

* Decimation ratio 32 through 50 ohm
vrate1 rate1_src 0 0
rrate1 rate1_src rate_1 50
vrate0 rate0_src 0 0
rrate0 rate0_src rate_0 50

xdut vdd 0 inp inn vrefp vrefn vcm clk_c clk_s pd {' '.join(CODE_BITS)} drdy valid rate_1 rate_0
+ {' '.join(DOUT_PINS)} roaslope

* Each output drives one gate input of the next stage
xl4 code_4 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_1
xl3 code_3 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_1
xl2 code_2 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_1
xl1 code_1 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_1
xl0 code_0 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_1
xld drdy   0 0 vdd vdd od sky130_fd_sc_hd__buf_1
xlv valid  0 0 vdd vdd ov sky130_fd_sc_hd__buf_1
{DOUT_LOADS}

.save v(drdy) {codes} vvdd#branch vrefp#branch vrefn#branch vvcm#branch v(vdd) v(vrefp) v(vrefn) v(vcm)
* d_cosim makes ngspice cut trtol to 1 for the whole circuit. The analog
* blocks keep the default step control here, as in the decks without XSPICE.
.option xtrtol=7
* Device bypass: a transistor whose terminal voltages and current have moved
* less than the Newton tolerances since its last evaluation keeps that
* evaluation. It took 21% off the CPU time of a 120 us run at tt, and the
* mean codes of mod_dc's two 128-period windows at tt came within one count
* of the runs without it (design notes, section 30).
.option bypass=1
.tran {tmax:.3g} {stop:.6e} 0 {tmax:.3g}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {data_path} v(drdy) {codes} vvdd#branch vrefp#branch vrefn#branch vvcm#branch v(vdd) v(vrefp) v(vrefn) v(vcm)
rusage totiter traniter tranpoints time
quit 0
.endc
.end
"""


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_table(path):
    """wrdata output with a header row: {name: column}."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError(f"{path} has rows of unequal length")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in (name, f"v({name})", name.lower()):
        if key in table:
            return table[key]
    raise ValueError(f"no column {name}")


def rising_edges(time, values, threshold):
    high = values > threshold
    index = np.nonzero(~high[:-1] & high[1:])[0]
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def decode(bits):
    """Five bits, most significant first, in two's complement."""
    value = 0
    for bit in bits:
        value = value * 2 + int(bit)
    return value - 32 if value >= 16 else value


def codes(table, vdd):
    """The code at each rising edge of DRDY, read one counter period later."""
    time = column(table, "time")
    edges = rising_edges(time, column(table, "drdy"), vdd / 2)
    if edges.size == 0:
        raise ValueError("DRDY never rose")
    edges = edges[edges + T_COUNT / 2 < time[-1]]
    levels = [np.interp(edges + T_COUNT / 4, time, column(table, bit)) for bit in CODE_BITS]
    result = []
    for sample in zip(*levels):
        if any(abs(level - vdd / 2) < vdd / 4 for level in sample):
            raise ValueError(f"a code bit sits between the rails at DRDY: {sample}")
        result.append(decode(level > vdd / 2 for level in sample))
    return np.array(result), edges


def window(values, count, settle):
    if values.size < settle + count:
        raise ValueError(f"only {values.size} codes, {settle + count} needed")
    chosen = values[settle:settle + count]
    if np.any((chosen == 0) | (np.abs(chosen) > 8)):
        raise ValueError(f"a code outside +-1..8 in the window: {sorted(set(chosen.tolist()))}")
    return chosen


def power_uw(table, start, stop):
    """Mean supply power plus |V I| of each reference, in uW."""
    time = column(table, "time")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 10:
        raise ValueError("too few points in the power window")

    def mean(values):
        return np.trapezoid(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])

    total = -mean(column(table, "v(vdd)") * column(table, "vvdd#branch"))
    for node, source in (("vrefp", "vrefp#branch"), ("vrefn", "vrefn#branch"), ("vcm", "vvcm#branch")):
        total += abs(mean(column(table, f"v({node})") * column(table, source)))
    return 1e6 * total


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def dc_figures(runs, level, average, settle, weights):
    """Mean codes, their errors in % of span, gain error in % and offset in mV at +-level."""
    import measure

    means = {volts: measure.mean_code(window(codes, average, settle), weights)
             for volts, (codes, edges, table) in runs.items()}
    errors = {volts: measure.code_error_pct(mean, volts, LEVELS_PER_VOLT) for volts, mean in means.items()}
    gain = 100 * ((means[level] - means[-level]) / 2 / (level * LEVELS_PER_VOLT) - 1)
    offset = 1e3 * (means[level] + means[-level]) / 2 / LEVELS_PER_VOLT
    return means, errors, gain, offset


# These runs are CI's longest processes and set its length when every bench
# shares the cores, so they run at a higher priority than the benches beside
# them, which take the cores that they leave (design notes, section 30).
PRIORITY = -5


def run_ahead(command, log, folder):
    """Run command to its end at PRIORITY where the user may raise it; returns its exit code."""
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    try:
        os.setpriority(os.PRIO_PROCESS, process.pid, PRIORITY)
    except OSError:
        pass  # a user who may not raise it runs at the usual priority, as before
    return process.wait()


def simulate(levels, periods, folder, jobs=None):
    """One ngspice process per level, jobs of them side by side. Returns {volts: (codes, edges, table)}."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    program = folder / "logic_cosim.vvp"
    program.unlink(missing_ok=True)
    program.symlink_to(ROOT / "build/cosim/logic_cosim.vvp")

    def one(volts):
        name = f"dc{volts:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
        data = folder / f"{name}.data"
        path = folder / f"{name}.sp"
        path.write_text(deck(volts, periods, vdd, header, netlist, data))
        with open(folder / f"{name}.log", "w") as log:
            returncode = run_ahead(["ngspice", "-b", str(path)], log, folder)
        text = (folder / f"{name}.log").read_text(errors="replace")
        if returncode != 0 or "error" in text.lower() and "simulation interrupted" in text.lower():
            raise RuntimeError(f"ngspice failed at {volts:+} V; see {folder / name}.log")
        table = read_table(data)
        found, edges = codes(table, vdd)
        return found, edges, table

    with ThreadPoolExecutor(jobs or len(levels)) as pool:
        results = list(pool.map(one, levels))
    return dict(zip(levels, results))
