#!/usr/bin/env python3
# ==============================================================================
# ota_sat.py      OTA pair and tail headroom in int1
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# int1 has an OTA cell of its own (ota1); int2 and quant share ota
OTAS = ("ota", "ota1")
FLAT_INPUTS, FLAT_RAILS = ("sp", "sn"), ("vdd", "vss")
INTEGRATORS = ("int1", "int2", "quant")
MOS_MODEL = re.compile(r"^(sky130_fd_pr__)?[np]fet_", re.IGNORECASE)
VCM = 0.9
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


class SatError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined, comments and quoted expressions dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SatError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [QUOTED.sub("0", line).lower() for line in lines]


def subckt(lines, name):
    """Ports and body lines of one .subckt."""
    for start, line in enumerate(lines):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0] == ".ends":
                    return ports, lines[start + 1:end]
            raise SatError(f".subckt {name} has no .ends")
    raise SatError(f"no .subckt {name} in the netlist")


def mos_devices(body):
    """Every MOS in a subckt body: name, drain, gate, source, bulk and model."""
    devices = []
    for line in body:
        tokens = [token for token in line.split() if "=" not in token]
        kind = tokens[0][0]
        if kind == "m" and len(tokens) >= 6:
            nodes, model = tokens[1:5], tokens[5]
        elif kind == "x" and len(tokens) == 6 and MOS_MODEL.match(tokens[5]):
            nodes, model = tokens[1:5], tokens[5]
        else:
            continue
        if kind == "m" or MOS_MODEL.match(model):
            devices.append(dict(name=tokens[0], drain=nodes[0], gate=nodes[1], source=nodes[2],
                                bulk=nodes[3], model=model, kind=kind))
    return devices


def is_dummy(device, rails):
    return device["gate"] in rails or device["gate"] == device["source"]


def find_pair_and_tail(inputs, devices, rails):
    """Input pair (every finger gated by the two inputs) and the tail under its common source."""
    pair = [device for device in devices if device["gate"] in inputs]
    sides = [[device for device in pair if device["gate"] == net] for net in inputs]
    if not sides[0] or not sides[1]:
        missing = inputs[0] if not sides[0] else inputs[1]
        raise SatError(f"no MOS has its gate on {missing}, so the input pair is missing")
    if len(sides[0]) != len(sides[1]):
        raise SatError(f"{len(sides[0])} pair fingers on {inputs[0]} against {len(sides[1])} on {inputs[1]}")
    sources = {device["source"] for device in pair}
    if len(sources) != 1:
        raise SatError(f"the input pair has no single common source ({', '.join(sorted(sources))})")
    common = sources.pop()
    tail = [device for device in devices
            if device["drain"] == common and device not in pair and not is_dummy(device, rails)]
    if not tail:
        raise SatError(f"no MOS has its drain on the pair's common source {common}")
    return pair, tail


def ota_of_int1(lines):
    """(instance path below int1, pair inputs, rails, devices) for int1 as a schematic or flat."""
    _, body = subckt(lines, "int1")
    for line in body:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0].startswith("x") and tokens[-1] in OTAS:
            ports, ota_body = subckt(lines, tokens[-1])
            if len(ports) != 9:
                raise SatError(f".subckt {tokens[-1]} has {len(ports)} ports, not 9")
            return "." + tokens[0], ports[:2], (ports[7], ports[8]), mos_devices(ota_body)
    return "", list(FLAT_INPUTS), FLAT_RAILS, mos_devices(body)


def vector(path, device, quantity):
    if device["kind"] == "m":
        return f"@m.{path}.{device['name'][1:]}[{quantity}]" if path else f"@{device['name']}[{quantity}]"
    return f"@m.{path}.{device['name']}.m{device['model']}[{quantity}]"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_values(text, names):
    """Values printed by ngspice as 'name = number' for each requested name."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if name in names:
            try:
                found[name] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise SatError(f"{name} is not a number: {parts[1].strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SatError("ngspice printed no value for " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise SatError(f"{name} is not a finite number")
    return found


def least_margin_mv(margins):
    """Least Vds - Vdsat in mV from (vds, vdsat) pairs in volts."""
    if not margins:
        raise SatError("no devices to judge")
    values = []
    for name, (vds, vdsat) in margins.items():
        for value in (vds, vdsat):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SatError(f"{name}: {value!r} is not a finite number")
        values.append(1e3 * (abs(vds) - abs(vdsat)))
    return min(values)


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

DECK = """* ota_sat: OTA pair and tail in the int1 operating point
.include {header}
{includes}
.temp {temp}

* Supplies, references and bias
Vdd    vdd    0 {vdd}
Vcm    vcm_s  0 {vcm}
Rcm    vcm_s  vcm 10
Vhi    hi     0 {vdd}
Vlo    lo     0 0
Ib1    vdd    ib1 10u
Ib2    vdd    ib2 5u
Ib3    vdd    ib3 5u
Vrp    vrefp  0 1.3
Vrn    vrefn  0 0.5

* DC loop of int1 through its input terminals, a 1 GOhm equivalent across C1
Esp    sfp    0 v1n vcm 1
Rsp    sfp    ffp 159.155k
Csp    ffp    0 1
Esn    sfn    0 v1p vcm 1
Rsn    sfn    ffn 159.155k
Csn    ffn    0 1
Edp    drvp   vcm vol='1e-3*v(sfp)+v(ffp)'
Edn    drvn   vcm vol='1e-3*v(sfn)+v(ffn)'
Rinp   drvp   inp 1k
Rinn   drvn   inn 1k
Rdp    vcm    dacp 1k
Rdn    vcm    dacn 1k

* int1 with int2 and quant as its loads, both held in reset
xi1    inp inn dacp dacn v1p v1n vcm ib1 lo lo vdd 0 int1
xi2    v1p v1n v2p v2n vcm ib2 hi lo vdd 0 int2
xq     v1p v1n v2p v2n vrefp vrefn vcm hi lo lo v3p v3n ib3 hi lo vdd 0 quant

.control
set num_threads=1
op
print v(v1p) v(v1n)
{prints}
quit 0
.endc
.end
"""


def build_deck(netlist_text, header, netlist, temp, vdd):
    lines = logical_lines(netlist_text)
    defined = {line.split()[1] for line in lines if line.split()[0] == ".subckt" and len(line.split()) > 1}
    for cell in INTEGRATORS:
        if cell not in defined:
            raise SatError(f"no .subckt {cell} in {netlist}; list it in the bench's cells")
    below, inputs, rails, devices = ota_of_int1(lines)
    pair, tail = find_pair_and_tail(inputs, devices, rails)
    includes = [f".include {netlist}"]
    path = "xi1" + below
    names = {}
    for device in pair + tail:
        names[device["name"]] = (vector(path, device, "vds"), vector(path, device, "vdsat"))
    prints = "\n".join(f"print {vds} {vdsat}" for vds, vdsat in names.values())
    deck = DECK.format(header=header, includes="\n".join(includes), temp=temp, vdd=vdd, vcm=VCM,
                       prints=prints)
    return deck, names, pair, tail


def main():
    try:
        environment = {key: os.environ[key] for key in
                       ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    except KeyError as missing:
        print(f"ota_sat: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        netlist = Path(environment["SIGNOFF_NETLIST"])
        deck, names, pair, tail = build_deck(netlist.read_text(), environment["SIGNOFF_HEADER"], netlist,
                                             float(environment["SIGNOFF_TEMP"]),
                                             float(environment["SIGNOFF_VDD"]))
        work = Path(environment["SIGNOFF_DIR"])
        (work / "ota_sat.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "ota_sat.sp"], cwd=work, capture_output=True, text=True)
        (work / "ota_sat.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise SatError(f"ngspice exited with {run.returncode}, see {work / 'ota_sat.log'}")
        wanted = [vector for pair_names in names.values() for vector in pair_names]
        values = read_values(run.stdout, wanted + ["v(v1p)", "v(v1n)"])
        common_mode = 0.5 * (values["v(v1p)"] + values["v(v1n)"])
        if abs(common_mode - VCM) > 0.05:
            raise SatError(f"int1 output common mode is {common_mode:.3f} V, not its operating point")
        margins = {name: (values[vds], values[vdsat]) for name, (vds, vdsat) in names.items()}
    except (SatError, OSError, ValueError) as error:
        print(f"ota_sat: {error}", file=sys.stderr)
        return 1

    for name, (vds, vdsat) in margins.items():
        role = "tail" if name in [device["name"] for device in tail] else "pair"
        print(f"{role:5s} {name:10s} vds {vds:.4f} V  vdsat {vdsat:.4f} V")
    print(f"margin_mv = {least_margin_mv(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
