# ==============================================================================
# blocks.py       block benches that give the model its parameters
# ==============================================================================

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import modulator

ROOT = Path(__file__).resolve().parents[1]
T_COUNT = modulator.T_COUNT
VCM = 0.9
VREF = 0.8
RIPPLE_HZ = 1.0245e6
AC_POINTS = (1e3, 1e4, 1e5)
AC_LOW, AC_RC, AC_HIGH = range(3)


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

SUPPLIES = """* Supplies, references and bias
Vdd    vdd    0 dc {{vdd}} ac {{asupply}}
Vcm    vcm_s  0 {vcm}
Rcm    vcm_s  vcm 10
Vrp    vrp_s  0 dc {{vrp}} ac {{aref}}
Rrp    vrp_s  vrefp 10
Vrn    vrn_s  0 dc {{vrn}} ac {{aref}} 180
Rrn    vrn_s  vrefn 10
Vhi    hi     0 {{vdd}}
Vlo    lo     0 0
Vpd    pd_s   0 0
Rpd    pd_s   pd 1k
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
Cok    ok     0 5f
""".format(vcm=VCM)

# The integrating caps cannot be reached, so each DC loop is closed through the
# driven input pins with 1e-3 of the opposite output (1000 times the input
# resistor across the cap) and a slow term (corner 1e-6 Hz) for DC gain, as in
# the noise and psrr decks. Both stay far below the AC points used here.
HOLD = """Esp{tag}  sfp{tag} 0 {outn} vcm 1
Rsp{tag}  sfp{tag} ffp{tag} 159.155k
Csp{tag}  ffp{tag} 0 1
Esn{tag}  sfn{tag} 0 {outp} vcm 1
Rsn{tag}  sfn{tag} ffn{tag} 159.155k
Csn{tag}  ffn{tag} 0 1
Edp{tag}  drvp{tag} vcm vol='0.5*v({signal})+1e-3*v(sfp{tag})+v(ffp{tag})'
Edn{tag}  drvn{tag} vcm vol='-0.5*v({signal})+1e-3*v(sfn{tag})+v(ffn{tag})'
Rdp{tag}  drvp{tag} {inp} 1k
Rdn{tag}  drvn{tag} {inn} 1k
"""


def dump_lines(tag, nodes):
    """Control lines that echo the real and imaginary parts of each node's AC voltage."""
    lines = []
    for node in nodes:
        lines.append(f"let zr = real(v({node}))")
        lines.append(f"let zi = imag(v({node}))")
        lines.append(f'echo "@ {tag} {node} $&zr $&zi"')
    return "\n".join(lines)


def head(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n.param asupply=0 aref=0 vrp=1.3 vrn=0.5\n"


AC_SWEEP = f"ac dec 1 {AC_POINTS[0]:g} {AC_POINTS[-1]:g}"

INT1_NODES = ["inp", "inn", "dacp", "dacn", "xi1.sp", "xi1.sn", "v1p", "v1n"]
SUPPLY_NODES = ["v1p", "v1n", "v2p", "v2n", "v3p", "v3n"]


def int1_deck(header, netlist, vdd):
    """int1 in its loads: offset, AC from the input and from the DAC, supply gain at the ripple."""
    return head("blocks: int1 time constants, OTA gain and supply gain", header, netlist) + SUPPLIES + f"""
.param ain=1 uplevel=0
Vsig   sig    0 dc 0 ac {{ain}}
{HOLD.format(tag="1", outp="v1p", outn="v1n", signal="sig", inp="inp", inn="inn")}
Vup    up     0 {{uplevel}}
xdac   up lo lo lo vrefp vrefn vcm dacp dacn pd vdd 0 dac
xi1    inp inn dacp dacn v1p v1n vcm ib1 lo pd vdd 0 int1
xi2    v1p v1n v2p v2n vcm ib2 hi pd vdd 0 int2
xq     v1p v1n v2p v2n vrefp vrefn vcm hi lo lo v3p v3n ib3 hi pd vdd 0 quant
xcomp  v3p v3n lo cout ib4 pd vdd 0 comp
Cout   cout   0 5f

.control
set num_threads=1
op
let offset = v(inp) - v(inn)
let cm = (v(v1p) + v(v1n)) / 2
echo "@ op offset $&offset"
echo "@ op cm $&cm"
{AC_SWEEP}
{dump_lines("input", INT1_NODES)}
alterparam ain=0
alterparam aref=1
alterparam vrp={VCM}
alterparam vrn={VCM}
alterparam uplevel={vdd}
reset
op
let cm = (v(v1p) + v(v1n)) / 2
echo "@ op cm_dac $&cm"
{AC_SWEEP}
{dump_lines("dac", INT1_NODES)}
alterparam aref=0
alterparam vrp=1.3
alterparam vrn=0.5
alterparam uplevel=0
alterparam asupply=1
reset
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
{dump_lines("supply", SUPPLY_NODES)}
quit 0
.endc
.end
"""


INT2_NODES = ["v1p", "v1n", "xi2.sp", "xi2.sn", "v2p", "v2n"]


def int2_deck(header, netlist, extra=""):
    """int2 driven at its input pins, loaded by the quantizer held in reset."""
    return head("blocks: int2 time constant and OTA gain", header, netlist) + SUPPLIES + f"""
.param ain=1
Vsig   sig    0 dc 0 ac {{ain}}
{HOLD.format(tag="2", outp="v2p", outn="v2n", signal="sig", inp="v1p", inn="v1n")}
xi2    v1p v1n v2p v2n vcm ib2 lo pd vdd 0 int2
xq     vcm vcm v2p v2n vrefp vrefn vcm hi lo lo v3p v3n ib3 hi pd vdd 0 quant
xcomp  v3p v3n lo cout ib4 pd vdd 0 comp
Cout   cout   0 5f

.control
set num_threads=1
op
{AC_SWEEP}
{dump_lines("input", INT2_NODES)}
{extra}quit 0
.endc
.end
"""


QUANT_NODES = ["v1p", "v1n", "v2p", "v2n", "xq.sp", "xq.sn", "v3p", "v3n"]


def quant_deck(header, netlist, extra=""):
    """The quantizer integrating, driven at its V1 and V2 pins in turn."""
    return head("blocks: quantizer time constants and OTA gain", header, netlist) + SUPPLIES + f"""
.param a1=1 a2=0
Vsig   sig    0 dc 0 ac {{a1}}
{HOLD.format(tag="3", outp="v3p", outn="v3n", signal="sig", inp="v1p", inn="v1n")}
Vs2p   v2s_p  vcm dc 0 ac {{a2/2}}
Vs2n   v2s_n  vcm dc 0 ac {{a2/2}} 180
R2p    v2s_p  v2p 1k
R2n    v2s_n  v2n 1k
xq     v1p v1n v2p v2n vrefp vrefn vcm hi lo lo v3p v3n ib3 lo pd vdd 0 quant
xcomp  v3p v3n lo cout ib4 pd vdd 0 comp
Cout   cout   0 5f

.control
set num_threads=1
op
{AC_SWEEP}
{dump_lines("v1", QUANT_NODES)}
alterparam a1=0
alterparam a2=1
reset
{AC_SWEEP}
{dump_lines("v2", QUANT_NODES)}
{extra}quit 0
.endc
.end
"""


# Quantizer transient: caps shorted until T_RELEASE, then integrate 4 Tc,
# hold 1 Tc, run down 4 Tc
T_RELEASE = 3e-6
QUANT_V1 = 0.3


def _edges(points, vdd):
    """PWL text of a 0/1 control from (time, level) steps with 2 ns edges."""
    text = ["0 {}".format(vdd * points[0][1])]
    for time, level in points[1:]:
        text.append(f"{time:.6e} {vdd * (1 - level)}  {time + 2e-9:.6e} {vdd * level}")
    return " ".join(text)


def quant_tran_deck(header, netlist, vdd):
    integ_start = T_RELEASE
    integ_stop = integ_start + 4 * T_COUNT
    rundown_start = integ_stop + T_COUNT
    rundown_stop = rundown_start + 4 * T_COUNT
    rst = _edges([(0, 1), (T_RELEASE - 20e-9, 0)], vdd)
    integ = _edges([(0, 0), (integ_start, 1), (integ_stop, 0)], vdd)
    rdn = _edges([(0, 0), (rundown_start, 1), (rundown_stop, 0)], vdd)
    return head("blocks: quantizer integrate and run-down slopes", header, netlist) + SUPPLIES + f"""
Vv1p   v1s_p  0 {VCM + QUANT_V1 / 2}
Vv1n   v1s_n  0 {VCM - QUANT_V1 / 2}
R1p    v1s_p  v1p 1k
R1n    v1s_n  v1n 1k
R2p    vcm    v2p 1k
R2n    vcm    v2n 1k
Vrst   rst_s  0 pwl({rst})
Vint   int_s  0 pwl({integ})
Vrdn   rdn_s  0 pwl({rdn})
Rrst   rst_s  rst 1k
Rint   int_s  integ 1k
Rrdn   rdn_s  rdn 1k
xq     v1p v1n v2p v2n vrefp vrefn vcm integ lo rdn v3p v3n ib3 rst pd vdd 0 quant
xcomp  v3p v3n lo cout ib4 pd vdd 0 comp
Cout   cout   0 5f

.control
set num_threads=1
save v1p v1n v2p v2n vrefp vrefn xq.sp xq.sn v3p v3n
tran 0.5n {rundown_stop + T_COUNT:.6e} 0 2n
set wr_singlescale
set wr_vecnames
wrdata blocks_quant.data v1p v1n v2p v2n vrefp vrefn xq.sp xq.sn v3p v3n
quit 0
.endc
.end
"""


# Comparator: the input ramps up over 64 strobes and back down
COMP_STEP = 0.125e-3
COMP_STROBES = 64
COMP_START = 1e-6


def comp_deck(header, netlist, vdd, step=COMP_STEP, data="blocks_comp.data"):
    span = step * COMP_STROBES
    top = COMP_START + COMP_STROBES * T_COUNT
    bottom = top + COMP_STROBES * T_COUNT
    ramp = lambda sign: (f"0 {VCM - sign * span / 4} {COMP_START:.6e} {VCM - sign * span / 4} "
                         f"{top:.6e} {VCM + sign * span / 4} {bottom:.6e} {VCM - sign * span / 4}")
    return head("blocks: comparator offset", header, netlist) + f"""
.include {modulator.KIT_CELLS}
Vdd    vdd    0 {{vdd}}
Vpd    pd_s   0 0
Rpd    pd_s   pd 1k
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
Cok    ok     0 5f
* The OTAs' bias diodes stand in for int1, int2 and quant, as in comp_lsb
xd1    ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xd2    ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xd3    ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
Vinp   inp_s  0 pwl({ramp(1)})
Vinn   inn_s  0 pwl({ramp(-1)})
Rinp   inp_s  inp 1k
Rinn   inn_s  inn 1k
Cinp   inp    0 10f
Cinn   inn    0 10f
Vlat   lat_s  0 pulse(0 {vdd} {COMP_START + T_COUNT / 2:.9e} 2n 2n {T_COUNT / 2 - 4e-9:.6e} {T_COUNT:.9e})
Rlat   lat_s  lat_in 1k
xbuf   lat_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
xcomp  inp inn latch out ib4 pd vdd 0 comp
Cout   out    0 5f

.control
set num_threads=1
save inp inn out
tran 0.2n {bottom + T_COUNT:.6e} 0 2n
set wr_singlescale
set wr_vecnames
wrdata {data} inp inn out
quit 0
.endc
.end
"""


def bench_circuit(deck):
    """A bench deck's title line and its circuit, without its control section."""
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    return title, body[:body.index(".control")]


# dac_pulse.sp's run: its first pulse period starts at the edge j = 4 of CLK_C
# (t0 = 0.25 us, each edge crossing mid-supply 1 ns after its start).
DAC_ORIGIN = 0.25e-6 + 4 * T_COUNT + 1e-9
DAC_STOP = 63.73e-6


def dac_deck(header, netlist):
    """dac_pulse.sp's stimulus and load, its waveform written for measure.pulse_figures."""
    title, body = bench_circuit("dac_pulse.sp")
    # The deck names ctrl's strobes from benches/; the block runs sit elsewhere.
    if "../build/ctrl/ctrl_strobes.spice" not in body:
        raise BlockError("dac_pulse.sp no longer includes ../build/ctrl/ctrl_strobes.spice")
    body = body.replace("../build/ctrl/ctrl_strobes.spice", str(ROOT / "build/ctrl/ctrl_strobes.spice"))
    return f"""{title}
.include {header}
.include {netlist}
{body}
.control
set num_threads=1
save v(dacp) v(dacn)
tran 0.1n {DAC_STOP:g} 0 20n
set wr_singlescale
set wr_vecnames
wrdata blocks_dac.data v(dacp) v(dacn)
quit 0
.endc
.end
"""


def noise_deck(header, netlist):
    text = (ROOT / "benches/noise.sp").read_text()
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_echoes(text):
    """'@ TAG NODE re... im...' lines: {(tag, node): complex vector}; '@ op NAME value' as real."""
    found = {}
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != "@":
            continue
        if len(words) < 4:
            raise BlockError(f"short result line: {line!r}")
        try:
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise BlockError(f"result line with a word that is not a number: {line!r}") from None
        if words[1] == "op":
            found[("op", words[2])] = values[0]
            continue
        if len(values) % 2:
            raise BlockError(f"odd count of real and imaginary parts: {line!r}")
        half = len(values) // 2
        found[(words[1], words[2])] = np.array(values[:half]) + 1j * np.array(values[half:])
    return found


def node_pair(echoes, tag, plus, minus):
    try:
        return echoes[(tag, plus)] - echoes[(tag, minus)]
    except KeyError as missing:
        raise BlockError(f"no AC result for {missing.args[0]}") from None


def integrator_figures(echoes, runs, paths, summing, outputs, prefix):
    """Time constants of each input path and the OTA fit of one integrator.

    paths lists, per path, the pins that feed the summing nodes sp and sn; each
    run drives one path.
    """
    sp, sn = summing
    outp, outn = outputs
    drives, errors, caps, ota = [], [], [], []
    for run in runs:
        error = node_pair(echoes, run, sp, sn)
        output = node_pair(echoes, run, outp, outn)
        drives.append([node_pair(echoes, run, plus, minus) for plus, minus in paths])
        errors.append(error)
        # The caps are crossed (sp to outn), so the differential cap voltage is x + vo.
        caps.append(error + output)
        ota.append(output / error)
    frequency = AC_POINTS[AC_RC]
    conductance = measure.path_conductances(
        2j * np.pi * frequency,
        np.array([[drive[AC_RC] for drive in run] for run in drives]),
        np.array([error[AC_RC] for error in errors]),
        np.array([cap[AC_RC] for cap in caps]))
    gain, funity = measure.single_pole(AC_POINTS[AC_LOW], ota[0][AC_LOW], AC_POINTS[AC_HIGH], ota[0][AC_HIGH])
    figures = {f"{prefix}_tau_{name}": 1.0 / value for name, value in zip(runs, conductance)}
    figures[f"{prefix}_gain"] = gain
    figures[f"{prefix}_funity"] = funity
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
            raise BlockError(f"{name}: {line.strip()} (see {folder / name}.log)")
    return log


def extract(folder, jobs=2):
    """Every block figure the model takes, at the corner in the environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks = {
        "blocks_dac": dac_deck(header, netlist),
        "blocks_comp": comp_deck(header, netlist, vdd),
        "blocks_int1": int1_deck(header, netlist, vdd),
        "blocks_quant_tran": quant_tran_deck(header, netlist, vdd),
        "blocks_int2": int2_deck(header, netlist),
        "blocks_quant": quant_deck(header, netlist),
        "blocks_noise": noise_deck(header, netlist),
    }
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}

    figures = {}

    # int1: offset, input and DAC paths, supply gains
    echoes = read_echoes(logs["blocks_int1"])
    if ("op", "offset") not in echoes or any(abs(echoes.get(("op", name), 0.0) - VCM) > 0.05
                                             for name in ("cm", "cm_dac")):
        raise BlockError("int1 is not at its operating point")
    figures["int1_offset"] = -echoes[("op", "offset")]
    figures.update(integrator_figures(echoes, ["input", "dac"], [("inp", "inn"), ("dacn", "dacp")],
                                      ("xi1.sp", "xi1.sn"), ("v1p", "v1n"), "int1"))
    for index, (plus, minus) in enumerate((("v1p", "v1n"), ("v2p", "v2n"), ("v3p", "v3n")), 1):
        figures[f"supply_gain{index}"] = float(abs(node_pair(echoes, "supply", plus, minus)[0]))

    echoes = read_echoes(logs["blocks_int2"])
    figures.update(integrator_figures(echoes, ["input"], [("v1p", "v1n")],
                                      ("xi2.sp", "xi2.sn"), ("v2p", "v2n"), "int2"))

    echoes = read_echoes(logs["blocks_quant"])
    figures.update(integrator_figures(echoes, ["v1", "v2"], [("v1p", "v1n"), ("v2p", "v2n")],
                                      ("xq.sp", "xq.sn"), ("v3p", "v3n"), "quant"))

    # Quantizer slopes
    table = modulator.read_table(folder / "blocks_quant.data")
    figures.update(quant_slopes(table, figures["quant_tau_v1"], figures["quant_tau_v2"]))

    # Comparator
    figures["comp_offset"], figures["comp_hysteresis"] = comp_trip(folder / "blocks_comp.data", vdd)

    # DAC pulses
    table = modulator.read_table(folder / "blocks_dac.data")
    pulses = measure.pulse_figures(modulator.column(table, "time"),
                                   modulator.column(table, "v(dacp)") - modulator.column(table, "v(dacn)"),
                                   16 * T_COUNT, T_COUNT, VREF, start=DAC_ORIGIN)
    figures.update({f"dac_{name}": value for name, value in pulses.items()})

    figures["int1_noise_uvrms"] = measure.read_figures(logs["blocks_noise"], ["vn_uvrms"])["vn_uvrms"]

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BlockError(f"{name} is {value}")
    return figures


def comp_trip(path, vdd):
    """Offset and hysteresis from the comparator bench's decisions, read 1 ns before each CLK_C rise."""
    table = modulator.read_table(path)
    time = modulator.column(table, "time")
    reads = COMP_START + (np.arange(2 * COMP_STROBES) + 1) * T_COUNT - 1e-9
    level = np.interp(reads, time, modulator.column(table, "inp") - modulator.column(table, "inn"))
    decided = np.interp(reads, time, modulator.column(table, "out")) > vdd / 2
    return measure.trip_point(level, decided, COMP_STROBES)


def quant_slopes(table, tau_v1, tau_v2):
    """Integrate ratio against the ideal charge, and the run-down time constant."""
    time = modulator.column(table, "time")

    def diff(plus, minus):
        return modulator.column(table, plus) - modulator.column(table, minus)

    error = diff("xq.sp", "xq.sn")
    output = diff("v3p", "v3n")
    charge = error + output
    integ_start = T_RELEASE
    hold_stop = integ_start + 5 * T_COUNT
    rundown_start = hold_stop
    ideal = 4 * T_COUNT * (np.interp(integ_start + 2 * T_COUNT, time, diff("v1p", "v1n")) / tau_v1
                           + np.interp(integ_start + 2 * T_COUNT, time, diff("v2p", "v2n")) / tau_v2)
    gained = np.interp(hold_stop, time, output) - np.interp(integ_start, time, output)
    if abs(ideal) < 1e-3:
        raise BlockError("the quantizer bench's input gives no charge")

    # In run-down (rdn) sp takes VREFN and sn VREFP.
    start, stop = rundown_start + T_COUNT, rundown_start + 3 * T_COUNT
    drive = -diff("vrefp", "vrefn") - error
    tau_ref = measure.rundown_tau(time, drive, charge, start, stop)
    slope = (np.interp(stop, time, output) - np.interp(start, time, output)) / (stop - start)
    return {"quant_integrate_ratio": gained / ideal, "quant_tau_ref": tau_ref,
            "quant_rundown_ratio": slope / (-VREF / tau_ref)}


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

# Without mismatch the supply gains sit at the solver's floor and the offsets
# near zero, so the model takes them from these samples instead. The seeds are
# psrr's, and the int1 deck keeps psrr.sp's device order, so seed N draws the
# same int1, bias and comparator as psrr's sample N.
MISMATCH_SEEDS = tuple(range(1, 11))
# The comparator's pair alone has about 2 mV of offset sigma, so its sample
# ramp spans +-16 mV in 0.5 mV steps.
MISMATCH_COMP_STEP = 0.5e-3
SUPPLY_PATHS = {"supply_gain1": ("int1", "v1p", "v1n"), "supply_gain2": ("int2", "v2p", "v2n"),
                "supply_gain3": ("quant", "v3p", "v3n")}
OFFSETS = ("int1_offset", "comp_offset")


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and the given seed."""
    lines = text.splitlines()
    switches = [index for index, line in enumerate(lines)
                if re.fullmatch(r"\.param\s+MC_MM_SWITCH\s*=\s*[01]", line.strip(), re.IGNORECASE)]
    seeds = [index for index, line in enumerate(lines)
             if re.fullmatch(r"\.option\s+seed\s*=\s*\d+", line.strip(), re.IGNORECASE)]
    if len(switches) != 1 or len(seeds) != 1:
        raise BlockError("the header needs exactly one MC_MM_SWITCH parameter and one seed option")
    # ngspice keeps the first seed option it reads, so the line is replaced, not added.
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={int(seed)}"
    return "\n".join(lines) + "\n"


def supply_run(nodes, off):
    """Control lines that turn the deck's own drives off and read each node at the ripple frequency."""
    lines = [f"alterparam {name}=0" for name in off]
    return "\n".join(lines + ["alterparam asupply=1", "reset", f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
                              dump_lines("supply", nodes)]) + "\n"


def psrr_supply_deck(header, netlist):
    """psrr.sp's circuit: int1's offset at its operating point and its supply gain at the ripple."""
    title, body = bench_circuit("psrr.sp")
    return f"""{title}
.include {header}
.include {netlist}
{body}
.control
set num_threads=1
op
let offset = v(inp) - v(inn)
let cm = (v(v1p) + v(v1n)) / 2
let dm = v(v1p) - v(v1n)
let bias_ok = v(ok) / v(vdd)
echo "@ op offset $&offset"
echo "@ op cm $&cm"
echo "@ op dm $&dm"
echo "@ op ok $&bias_ok"
{supply_run(["v1p", "v1n"], ["ainput"])}quit 0
.endc
.end
"""


def mismatch_decks(folder, header_text, netlist, vdd, seeds):
    """Every sample deck by name, the comparator's first because they take longest."""
    comps, others = {}, {}
    for seed in seeds:
        header = folder / f"mismatch_{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        comps[f"mismatch_comp_{seed}"] = comp_deck(header, netlist, vdd, MISMATCH_COMP_STEP,
                                                   f"mismatch_comp_{seed}.data")
        others[f"mismatch_int1_{seed}"] = psrr_supply_deck(header, netlist)
        others[f"mismatch_int2_{seed}"] = int2_deck(header, netlist, supply_run(["v2p", "v2n"], ["ain"]))
        others[f"mismatch_quant_{seed}"] = quant_deck(header, netlist, supply_run(["v3p", "v3n"], ["a1", "a2"]))
    return {**comps, **others}


def read_sample(folder, seed, logs, vdd):
    """Supply gains (complex, at the ripple) and offsets of one sample."""
    sample = {}
    echoes = read_echoes(logs[f"mismatch_int1_{seed}"])
    for name in ("offset", "cm", "dm", "ok"):
        if ("op", name) not in echoes:
            raise BlockError(f"sample {seed}: int1 deck printed no {name}")
    if abs(echoes[("op", "cm")] - VCM) > 0.05 or abs(echoes[("op", "dm")]) > 0.1 or echoes[("op", "ok")] < 0.5:
        raise BlockError(f"sample {seed}: int1 or the bias cell is not at its operating point")
    sample["int1_offset"] = -echoes[("op", "offset")]
    for name, (block, plus, minus) in SUPPLY_PATHS.items():
        echoes = read_echoes(logs[f"mismatch_{block}_{seed}"])
        gain = node_pair(echoes, "supply", plus, minus)
        if gain.size != 1:
            raise BlockError(f"sample {seed}: {block} gave {gain.size} supply points, one expected")
        sample[name] = complex(gain[0])
    sample["comp_offset"], _ = comp_trip(folder / f"mismatch_comp_{seed}.data", vdd)
    for name, value in sample.items():
        if not np.isfinite(value):
            raise BlockError(f"sample {seed}: {name} is {value}")
    return sample


def mismatch_samples(folder, seeds=MISMATCH_SEEDS, jobs=2):
    """Supply gains and offsets of each mismatch sample, by seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist, vdd = os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    decks = mismatch_decks(folder, header_text, netlist, vdd, seeds)
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}
    return {seed: read_sample(folder, seed, logs, vdd) for seed in seeds}


def worst_samples(samples):
    """For each supply gain and offset, (seed, value) of the sample with the largest magnitude."""
    if not samples:
        raise BlockError("no mismatch samples")
    worst = {}
    for name in (*SUPPLY_PATHS, *OFFSETS):
        try:
            values = {seed: sample[name] for seed, sample in samples.items()}
        except KeyError:
            raise BlockError(f"a sample has no {name}") from None
        seed = max(values, key=lambda key: abs(values[key]))
        worst[name] = (seed, values[seed])
    return worst


def signed_gain(gain):
    """A complex supply gain as the model's real one: its magnitude, with the sign of its real part."""
    return abs(gain) if gain.real >= 0 else -abs(gain)


def mismatch_parameters(worst):
    return {
        "SUPPLY_GAIN1": signed_gain(worst["supply_gain1"][1]),
        "SUPPLY_GAIN2": signed_gain(worst["supply_gain2"][1]),
        "SUPPLY_GAIN3": signed_gain(worst["supply_gain3"][1]),
        "COMP_OFFSET": worst["comp_offset"][1],
        "OFFSET1": worst["int1_offset"][1],
    }


def print_samples(samples, worst):
    for seed, sample in samples.items():
        gains = " ".join(f"{name}={abs(sample[name]):.4g}/{np.degrees(np.angle(sample[name])):.1f}deg"
                         for name in SUPPLY_PATHS)
        print(f"mismatch sample {seed}: {gains} int1_offset_mv={1e3 * sample['int1_offset']:.4f} "
              f"comp_offset_mv={1e3 * sample['comp_offset']:.4f}")
    for name, (seed, value) in worst.items():
        if name in SUPPLY_PATHS:
            print(f"{name}_worst = {signed_gain(value):.6g}")
            print(f"{name}_phase_deg = {np.degrees(np.angle(value)):.2f}")
        else:
            print(f"{name}_worst_mv = {1e3 * value:.5f}")
        print(f"{name}_seed = {seed}")


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def model_parameters(figures):
    """Block figures as roaslope_model parameters."""
    return {
        "TAU_IN": figures["int1_tau_input"],
        "TAU_DAC": figures["int1_tau_dac"],
        "TAU_2": figures["int2_tau_input"],
        "TAU_31": figures["quant_tau_v1"],
        "TAU_32": figures["quant_tau_v2"],
        "TAU_REF": figures["quant_tau_ref"],
        "GAIN1": figures["int1_gain"],
        "GAIN2": figures["int2_gain"],
        "GAIN3": figures["quant_gain"],
        "FUNITY1": figures["int1_funity"],
        "FUNITY2": figures["int2_funity"],
        "FUNITY3": figures["quant_funity"],
        "COMP_OFFSET": figures["comp_offset"],
        "OFFSET1": figures["int1_offset"],
        "DAC_GAIN": figures["dac_width_per_code_split"] / T_COUNT,
        "WIDTH_EVEN": figures["dac_width_offset_even"],
        "WIDTH_ODD": figures["dac_width_offset_odd"],
        "SIGN_ERROR": figures["dac_sign_error"],
        "NOISE1": 1e-6 * figures["int1_noise_uvrms"],
        "SUPPLY_GAIN1": figures["supply_gain1"],
        "SUPPLY_GAIN2": figures["supply_gain2"],
        "SUPPLY_GAIN3": figures["supply_gain3"],
    }


def print_figures(figures, parameters):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.6g}")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

MODEL_SOURCES = ["rtl/ctrl.sv", "rtl/decim.sv", "model/roaslope_model.sv", "model/tb_model.sv"]


def compile_model(folder, name, parameters):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    flags = [f"-Ptb_model.{key}={float(value):.9g}" for key, value in parameters.items()]
    done = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(binary), *MODEL_SOURCES],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BlockError(f"iverilog failed for {name}: {done.stderr.strip()}")
    return binary


def _simulate(folder, name, parameters, plusargs):
    folder = Path(folder).resolve()
    binary = compile_model(folder, name, parameters)
    out = folder / f"{name}.codes"
    out.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs, f"+out={out}"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"\bFATAL\b|\bERROR\b", done.stdout + done.stderr):
        raise BlockError(f"model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    codes = np.loadtxt(out, ndmin=1)
    if codes.size == 0:
        raise BlockError(f"model run {name} wrote no codes")
    return codes


def run_model(folder, name, parameters, plusargs):
    """Codes of one model run."""
    return _simulate(folder, name, parameters, plusargs)


def read_words(path):
    """decim's words and dout_valid flags, one "word flag" pair a line."""
    words, flags = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 2 or not all(re.fullmatch(r"-?\d+", part) for part in parts) or parts[1] not in ("0", "1"):
            raise BlockError(f"{path}, line {number}: {line!r} is not a word and a dout_valid flag")
        words.append(int(parts[0]))
        flags.append(int(parts[1]))
    if not words:
        raise BlockError(f"{path} holds no words")
    return np.array(words, dtype=float), np.array(flags, dtype=float)


def run_model_words(folder, name, parameters, plusargs, rate):
    """Codes of one model run, with decim's words and dout_valid flags at the rate pin given (0 to 3)."""
    path = Path(folder).resolve() / f"{name}.words"
    path.unlink(missing_ok=True)
    codes = _simulate(folder, name, parameters, [*plusargs, f"+rate={rate}", f"+words={path}"])
    if not path.exists():
        raise BlockError(f"model run {name} wrote no words")
    return codes, *read_words(path)


def two_state_step(conductance, gain, funity, duration):
    """E and F of the model's integrator step over duration (see roaslope_model.sv)."""
    a = 2 * np.pi * funity
    matrix = np.array([[-conductance, conductance], [a, -(a + a / gain)]])
    values, vectors = np.linalg.eig(matrix)
    inverse = np.linalg.inv(vectors)
    exp = vectors @ np.diag(np.exp(values * duration)) @ inverse
    integral = vectors @ np.diag([duration if abs(value * duration) < 1e-9 else (np.exp(value * duration) - 1) / value
                                  for value in values]) @ inverse
    return exp.real, integral.real


def predicted_integrate_ratio(figures, v1=QUANT_V1):
    """The model's quantizer output after 4 Tc of integrating v1 and 1 Tc of hold, against the ideal."""
    gain, funity = figures["quant_gain"], figures["quant_funity"]
    tau_v1, tau_v2 = figures["quant_tau_v1"], figures["quant_tau_v2"]
    exp, integral = two_state_step(1 / tau_v1 + 1 / tau_v2, gain, funity, 4 * T_COUNT)
    state = integral @ np.array([v1 / tau_v1, 0.0])
    exp, integral = two_state_step(0.0, gain, funity, T_COUNT)
    state = exp @ state
    return float(state[1] / (4 * T_COUNT * v1 / tau_v1))
