#!/usr/bin/env python3
# ==============================================================================
# stab.py         phase and gain margin of every integrator loop
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

VCM = 0.9
F_START, F_STOP, POINTS_PER_DECADE = 1e3, 1e9, 100
DC_PATH = "1g"
# int1 has an OTA cell of its own (ota1); int2 and quant share ota
OTAS = ("ota", "ota1")

# Figure suffix, bench instance and cell of each integrator
LOOPS = [("1", "xint1", "int1"), ("2", "xint2", "int2"), ("3", "xquant", "quant")]

# Every integrator names its own summing nets so; a flat (extracted) cell keeps them
SUMMING = ("sp", "sn")
FLAT_VCM, FLAT_RAILS = "vcm", ("vdd", "vss")

# Quantizer switch states: levels of integ, rdp and rdn
STATES = {"integ": (1, 0, 0), "rdp": (0, 1, 0)}

# The differential loop is broken at the input pair's gates. With the pair's
# gates cut, every loop through Cc, the integrating caps and the pair is open,
# so the open loop has no right-half-plane pole. The common-mode loop that sets
# the outputs is the CMFB loop, broken at the gate of the CMFB sense device:
# every path from the sense resistors to the loads passes there. The other
# common-mode path, through the integrating caps and the input pair, runs
# against the pair's tail current source and stays far below unity gain, and
# differential signals are null at the sense node by symmetry.
PROBE = """* loop-gain probes (stab.py): pair gates and CMFB sense gate, Tian injection
vstab_p {sum_p} stab_gate_p dc 0 ac 0
vstab_n {sum_n} stab_gate_n dc 0 ac 0
vstab_c {sense} stab_gate_c dc 0 ac 0
vstab_inject_p stab_inject_p 0 dc 0 ac 0
vstab_inject_n stab_inject_n 0 dc 0 ac 0
vstab_inject_c stab_inject_c 0 dc 0 ac 0
gstab_p 0 {sum_p} stab_inject_p 0 1
gstab_n 0 {sum_n} stab_inject_n 0 1
gstab_c 0 {sense} stab_inject_c 0 1
"""


class StabError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist records
# ------------------------------------------------------------------------------

def records(text):
    """Lists of physical line numbers, one list per logical line (continuations joined)."""
    lines = text.split("\n")
    found = []
    for number, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1].append(number)
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append([number])
    return lines, found


def words(lines, record):
    """The tokens of a record, with quoted or braced expressions reduced to one token each."""
    text = " ".join(lines[number].lstrip("+") for number in record)
    return re.sub(r"'[^']*'|\{[^}]*\}", "x", text).split()


def subckts(text, name):
    """(start record, end record, ports) of every definition of a subcircuit."""
    lines, found = records(text)
    blocks, start = [], None
    for index, record in enumerate(found):
        tokens = words(lines, record)
        first = tokens[0].lower()
        if first == ".subckt" and start is not None:
            raise StabError(f"a .subckt opens inside .subckt {name}, which has no .ends")
        if first == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            start, ports = index, [token.lower() for token in tokens[2:] if "=" not in token]
        elif first == ".ends" and start is not None:
            blocks.append((start, index, ports))
            start = None
    if start is not None:
        raise StabError(f".subckt {name} has no .ends")
    return lines, found, blocks


def element(tokens):
    """(name, nodes, model) of an X or M line; parameters are dropped."""
    plain = [token for token in tokens if "=" not in token and token.lower() != "params:"]
    if len(plain) < 3:
        raise StabError(f"cannot read the element line: {' '.join(tokens)}")
    return plain[0], [node.lower() for node in plain[1:-1]], plain[-1].lower()


def is_mos(name, nodes, model):
    return name[0].lower() in "xm" and len(nodes) == 4 and re.search(r"[np]fet|[np]mos", model) is not None


@dataclass
class Mos:
    name: str
    line: int
    drain: str
    gate: str
    source: str


def mos_devices(lines, found, start, end):
    devices = []
    for index in range(start + 1, end):
        tokens = words(lines, found[index])
        if tokens[0][0].lower() not in "xm":
            continue
        name, nodes, model = element(tokens)
        if is_mos(name, nodes, model):
            devices.append(Mos(name, found[index][0], nodes[0], nodes[1], nodes[2]))
    return devices


# ------------------------------------------------------------------------------
# The OTA's devices, found by their nets
# ------------------------------------------------------------------------------

@dataclass
class Site:
    """Where one integrator's OTA devices sit: inside its OTA's .subckt, or flat in the cell."""
    subckt: str
    suffix: str
    sum_p: str
    sum_n: str
    vcm: str
    rails: tuple
    pair_p: list = field(default_factory=list)
    pair_n: list = field(default_factory=list)
    sense: list = field(default_factory=list)
    sense_net: str = ""


def is_dummy(device, rails):
    return device.gate in rails or device.gate == device.source


def find_devices(devices, site):
    """Input pair (gates on the summing nets) and CMFB sense device (beside the vcm device)."""
    where = f".subckt {site.subckt}"
    site.pair_p = [device for device in devices if device.gate == site.sum_p]
    site.pair_n = [device for device in devices if device.gate == site.sum_n]
    if not site.pair_p or not site.pair_n:
        missing = site.sum_p if not site.pair_p else site.sum_n
        raise StabError(f"no MOS in {where} has its gate on {missing}, so the input pair is missing")
    if len(site.pair_p) != len(site.pair_n):
        raise StabError(f"{where}: {len(site.pair_p)} pair devices on {site.sum_p} against {len(site.pair_n)} on {site.sum_n}")
    tails = {device.source for device in site.pair_p + site.pair_n}
    if len(tails) != 1:
        raise StabError(f"{where}: the input pair has no single common source ({', '.join(sorted(tails))})")

    references = [device for device in devices if device.gate == site.vcm and not is_dummy(device, site.rails)]
    if not references:
        raise StabError(f"no MOS in {where} has its gate on {site.vcm}, so the CMFB pair is missing")
    common = {device.source for device in references}
    site.sense = [device for device in devices if device.source in common and device.gate != site.vcm
                  and not is_dummy(device, site.rails)]
    gates = {device.gate for device in site.sense}
    if len(gates) != 1:
        raise StabError(f"{where}: the CMFB sense device beside the {site.vcm} device is missing or split over {len(gates)} gates")
    site.sense_net = gates.pop()
    if site.sense_net in (site.sum_p, site.sum_n) or site.sense_net in site.rails:
        raise StabError(f"{where}: the CMFB sense gate is on {site.sense_net}")


def ota_instance(lines, found, start, end):
    """(instance name, nets on its pins, OTA cell) of the OTA inside a cell, or None for a flat cell."""
    for index in range(start + 1, end):
        tokens = words(lines, found[index])
        if tokens[0][0].lower() == "x":
            name, nodes, model = element(tokens)
            if model in OTAS:
                if len(nodes) != 9:
                    raise StabError(f"the {model} instance {name} has {len(nodes)} pins, not 9")
                return name.lower(), nodes, model
    return None


def sites(text):
    """The Site of each integrator, keyed by cell, and the ota's ports when it is used."""
    result = {}
    for _, _, cell in LOOPS:
        lines, found, blocks = subckts(text, cell)
        if not blocks:
            raise StabError(f"no .subckt {cell} in the netlist")
        start, end, ports = blocks[0]
        instance = ota_instance(lines, found, start, end)
        if instance is None:
            site = Site(cell, "", *SUMMING, FLAT_VCM, FLAT_RAILS)
            find_devices(mos_devices(lines, found, start, end), site)
        else:
            name, nets, model = instance
            if tuple(nets[:2]) != SUMMING:
                raise StabError(f"the {model} in {cell} has its inputs on {nets[0]} and {nets[1]}, not {SUMMING[0]} and {SUMMING[1]}")
            site = Site(model, "." + name, "", "", "", ())
        result[cell] = (site, ports)
    return result


def ota_site(cell, ports):
    return Site(cell, "", ports[0], ports[1], ports[4], (ports[7], ports[8]))


# ------------------------------------------------------------------------------
# Surgery
# ------------------------------------------------------------------------------

def rewire_gate(lines, device, node):
    tokens = lines[device.line].split()
    if len(tokens) < 5 or tokens[2].lower() != device.gate:
        raise StabError(f"the gate of {device.name} is not on the element's first line")
    lines[device.line] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+(?=\s)", rf"\g<1>{node}", lines[device.line])


def probe_netlist(text):
    """The netlist with every OTA's pair gates and CMFB sense gate reached through probes."""
    flat = [cell for cell, (site, _) in sites(text).items() if site.subckt == cell]
    lines, found, _ = subckts(text, OTAS[0])
    targets = [(cell, block) for cell in OTAS for block in subckts(text, cell)[2]]
    if not targets and len(flat) < len(LOOPS):
        raise StabError(f"no .subckt {' or '.join(OTAS)} in the netlist")
    for cell in flat:
        targets += [(cell, block) for block in subckts(text, cell)[2]]

    inserts = {}
    for name, (start, end, ports) in targets:
        if name in OTAS:
            if len(ports) != 9:
                raise StabError(f".subckt {name} has {len(ports)} ports, not 9")
            site = ota_site(name, ports)
        else:
            site = Site(name, "", *SUMMING, FLAT_VCM, FLAT_RAILS)
        find_devices(mos_devices(lines, found, start, end), site)
        for device in site.pair_p:
            rewire_gate(lines, device, "stab_gate_p")
        for device in site.pair_n:
            rewire_gate(lines, device, "stab_gate_n")
        for device in site.sense:
            rewire_gate(lines, device, "stab_gate_c")
        inserts[found[end][0]] = PROBE.format(sum_p=site.sum_p, sum_n=site.sum_n, sense=site.sense_net)
    return "\n".join(inserts.get(number, "") + line for number, line in enumerate(lines))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(drive_voltage, injected_voltage, probe_current, injected_current):
    """Tian's loop gain from a voltage-injection run and a current-injection run.

    drive_voltage is the driver-side node (sum or difference of both sides) with
    the probe source at injected_voltage; probe_current flows from the driver
    side to the output with injected_current pushed into the driver side.
    """
    drive_voltage = np.asarray(drive_voltage, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if drive_voltage.shape != probe_current.shape or drive_voltage.ndim != 1 or drive_voltage.size == 0:
        raise StabError("the two probe runs have different or empty sweeps")
    if not (np.all(np.isfinite(drive_voltage)) and np.all(np.isfinite(probe_current))):
        raise StabError("a probe vector holds a value that is not a finite number")
    output_voltage = drive_voltage - injected_voltage
    if np.any(output_voltage == 0) or np.any(probe_current == 0):
        raise StabError("a probe vector is exactly zero, so the probe is not in the loop")
    voltage_ratio = -drive_voltage / output_voltage
    current_ratio = (injected_current - probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(freq, gain, what):
    """Phase margin (deg) and gain margin (dB); fails where T cannot give one."""
    try:
        return measure.loop_margins(freq, gain)
    except ValueError as error:
        raise StabError(f"{what}: {error}") from None


# ------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------

PORTS = {
    "xint1": "inp inn dacp dacn v1p v1n vcm ib1 rst pd vdd 0",
    "xint2": "v1p v1n v2p v2n vcm ib2 rst pd vdd 0",
    "xquant": "v1p v1n v2p v2n vrefp vrefn vcm integ rdp rdn v3p v3n ib3 rst pd vdd 0",
}

# Probe sources and the vectors that each mode writes
MODES = {
    "dm": (("p", 0), ("n", 180)),
    "cm": (("c", 0),),
}


def top_node(instance, ports, top_ports, net):
    return top_ports[ports.index(net)] if net in ports else f"{instance}.{net}"


def control_lines(path, stem, mode):
    probes = MODES[mode]
    lines = [f"* {mode} loop of {path}"]
    for side, phase in probes:
        lines += [f"alter v.{path}.vstab_{side} acmag=1", f"alter v.{path}.vstab_{side} acphase={phase}"]
    lines += [f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
              f"wrdata {stem}_v.txt " + " ".join(f"v({path}.stab_gate_{side})" for side, _ in probes)]
    for side, phase in probes:
        lines += [f"alter v.{path}.vstab_{side} acmag=0",
                  f"alter v.{path}.vstab_inject_{side} acmag=1", f"alter v.{path}.vstab_inject_{side} acphase={phase}"]
    lines += [f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
              f"wrdata {stem}_i.txt " + " ".join(f"i(v.{path}.vstab_{side})" for side, _ in probes)]
    lines += [f"alter v.{path}.vstab_inject_{side} acmag=0" for side, _ in probes]
    return lines + ["destroy all", ""]


def deck(header, netlist, vdd, state, places, folder):
    """The bench at one quantizer state, with an ac pair for each loop that it measures."""
    integ, rdp, rdn = (level * vdd for level in STATES[state])
    dc_paths = []
    for _, instance, cell in LOOPS:
        cell_ports = places[cell][1]
        top = PORTS[instance].split()
        summing_p, summing_n, out_p, out_n = (top_node(instance, cell_ports, top, net) for net in (*SUMMING, "outp", "outn"))
        dc_paths.append(f"rdc_{cell}_p {summing_p} {out_n} {DC_PATH}")
        dc_paths.append(f"rdc_{cell}_n {summing_n} {out_p} {DC_PATH}")
    loops = LOOPS if state == "integ" else LOOPS[2:]
    control = []
    for suffix, instance, cell in loops:
        path = instance + places[cell][0].suffix
        for mode in MODES:
            control += control_lines(path, folder / f"{state}_{mode}{suffix}", mode)
    newline = "\n"
    return f"""* stab: integrator loops with the quantizer in its {state} state
.include {header}
.include {netlist}

* Supply, common mode and logic levels through source resistances
vdd    vdd      0 {{vdd}}
vvcm   vcm_src  0 {VCM}
rvcm   vcm_src  vcm 10
vpd    pd_src   0 0
rpd    pd_src   pd 1k
vrst   rst_src  0 0
rrst   rst_src  rst 1k
vinteg integ_src 0 {integ}
rinteg integ_src integ 1k
vrdp   rdp_src  0 {rdp}
rrdp   rdp_src  rdp 1k
vrdn   rdn_src  0 {rdn}
rrdn   rdn_src  rdn 1k
vclk   clk_src  0 0
rclk   clk_src  clk 1k

* Inputs, DAC ends and references at VCM through the source resistance. The
* references sit at VCM too, so the run-down state has a DC balance.
rinp   vcm inp   1k
rinn   vcm inn   1k
rdacp  vcm dacp  1k
rdacn  vcm dacn  1k
rrefp  vcm vrefp 1k
rrefn  vcm vrefn 1k

* Bias, the three integrators and the comparator that loads them
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
cok    ok 0 5f
xint1  {PORTS["xint1"]} int1
xint2  {PORTS["xint2"]} int2
xquant {PORTS["xquant"]} quant
xcomp  v3p v3n clk out ib4 pd vdd 0 comp
cout   out 0 5f

* DC path across each integrating cap, from the summing node to the opposite output
{newline.join(dc_paths)}

.control
set num_threads=1
set wr_singlescale
{newline.join(control)}
quit 0
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs and results
# ------------------------------------------------------------------------------

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"interrupted due to error|unable to open|undefined parameter|unknown subckt|"
                   r"could not find|no such device|unknown device")


def run(path):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT, cwd=path.parent)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (found := ERROR.search(text)):
        reason = found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise StabError(f"ngspice failed on {path.name} ({reason}); see {log}")


def read_vectors(path, count):
    """Frequency and count complex vectors from a wrdata file with a single frequency column."""
    if not path.exists():
        raise StabError(f"{path.name} was not written, so a vector is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StabError(f"{path.name} cannot be read: {error}") from None
    columns = 1 + 2 * count
    if table.shape[1] != columns or table.shape[0] < 2:
        raise StabError(f"{path.name} has {table.shape[1]} columns and {table.shape[0]} rows, expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise StabError(f"{path.name} holds a value that is not a finite number")
    return table[:, 0], [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(count)]


def measured_gain(folder, state, mode, suffix):
    stem = folder / f"{state}_{mode}{suffix}"
    count = len(MODES[mode])
    freq, gates = read_vectors(Path(f"{stem}_v.txt"), count)
    freq_i, currents = read_vectors(Path(f"{stem}_i.txt"), count)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise StabError(f"{stem.name}: the two probe runs have different sweeps")
    if mode == "dm":
        return freq, loop_gain(gates[0] - gates[1] + 2, 2, currents[0] - currents[1], 2)
    return freq, loop_gain(gates[0] + 1, 1, currents[0], 1)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, source = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"stab: the signoff environment is incomplete ({error})")

    try:
        text = source.read_text()
        places = sites(text)
        probed = folder / "stab_netlist.spice"
        probed.write_text(probe_netlist(text))
        for state in STATES:
            path = folder / f"stab_{state}.sp"
            path.write_text(deck(header, probed, vdd, state, places, folder))
            run(path)
    except (StabError, OSError) as error:
        sys.exit(f"stab: {error}")

    # Each loop is read on its own. A loop whose margin cannot be read prints
    # no figure, so its row fails as not measured while the others are still
    # judged (an unstable differential loop also spoils the common-mode one).
    figures, failures = {}, []
    for suffix, _, cell in LOOPS:
        form = "flat" if places[cell][0].subckt == cell else "schematic"
        states = STATES if cell == "quant" else ["integ"]
        for mode in MODES:
            try:
                found = {state: margins(*measured_gain(folder, state, mode, suffix), f"{cell} {mode} ({state})")
                         for state in states}
            except StabError as error:
                failures.append(str(error))
                continue
            for state, (phase, gain) in found.items():
                print(f"{cell:5s} {mode} {state:5s} ({form}): phase margin {phase:7.2f} deg, gain margin {gain:6.2f} dB")
            figures[f"pm_{mode}{suffix}_deg"] = measure.worst([value[0] for value in found.values()], largest=False)
            figures[f"gm_{mode}{suffix}_db"] = measure.worst([value[1] for value in found.values()], largest=False)

    for failure in failures:
        print(f"stab: no figure for {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
