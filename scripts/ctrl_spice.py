# ==============================================================================
# ctrl_spice.py   routed ctrl netlist as a SPICE subcircuit of kit cells
# ==============================================================================
"""Write build/ctrl/ctrl.spice from the flow's final Verilog netlist and SPEF.

Each net gets the routed wire capacitance that the flow's SPEF gives it, as one
capacitor to vss. The kit's cell netlists carry no wiring capacitance, and
without it the clock tree's leaves cross a whole edge in one time step of
ngspice (design notes, section 18).

The output is generated: run `make ctrl`, never edit it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The cells sit on vddl, which a 0 V source joins to the vdd pin, so that a
# bench reads the logic's own supply current (pd: the logic's share).
SUPPLIES = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}

# Output pins of the kit's cells, which may be left open (the tree's dummy loads, tie cells)
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT", "GCLK"}

# netlist/roaslope.spice instantiates ctrl with exactly these pins, in this order
PORTS = ["clk_c", "clk_s", "rst", "comp", "integ", "rdp", "rdn", "latch", "dump", "up_even", "up_odd", "dn_even", "dn_odd",
         "code_0", "code_1", "code_2", "code_3", "code_4", "drdy", "valid"]

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"
INSTANCE = re.compile(rf"^\s*(sky130_fd_sc_hd__\w+)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)")
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)


def kit_cells(path):
    """Pins of every kit subcircuit, and whether it holds any device."""
    cells = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm":
            cells[name]["devices"] += 1
    return cells


def net_name(name):
    name = name.strip().lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_")
    return f"n{name}" if name[:1].isdigit() else name


def read_netlist(text):
    """Ports (bit names) and instances (cell, name, pin to net) of a flat Verilog netlist."""
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if re.search(r"^\s*assign\b", text, re.M):
        raise SystemExit("the netlist holds an assign; only kit-cell instances can be written")
    ports = []
    for _direction, msb, lsb, name in DECLARATION.findall(text):
        if msb:
            low, high = sorted((int(msb), int(lsb)))
            ports += [f"{name}[{bit}]" for bit in range(low, high + 1)]
        else:
            ports.append(name)
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        if "'" in body:
            raise SystemExit(f"{name.strip()}: a pin is tied to a constant; map it to a tie cell")
        pins = {}
        for pin, net in CONNECTION.findall(body):
            pins[pin] = net.strip() if net else None
        instances.append((cell, name.strip(), pins))
    if not instances:
        raise SystemExit("no kit-cell instance found in the netlist")
    return ports, instances


def read_spef(text):
    """Total capacitance (F) of every net of a SPEF file, by its Verilog name."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not units:
        raise SystemExit("the SPEF has no *C_UNIT line")
    scale = float(units.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}[units.group(2).upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)^\s*$", text, re.M | re.S)
    for line in (block.group(1).splitlines() if block else []):
        index, name = line.split(None, 1)
        names[index] = name.strip()
    caps = {}
    for reference, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(reference, reference).replace("\\", "")] = float(total) * scale
    if not caps:
        raise SystemExit("the SPEF holds no *D_NET")
    return caps


def write_spice(ports, instances, cells, expected=PORTS, block="ctrl"):
    """The subcircuit's lines, and the number of cells left out for holding no device."""
    names = {}

    def node(net):
        name = net_name(net)
        if names.setdefault(name, net) != net:
            raise SystemExit(f"nets {names[name]} and {net} both become {name}")
        return name

    port_names = [node(port) for port in ports]
    if sorted(port_names) != sorted(expected):
        raise SystemExit(f"{block}'s ports {port_names} differ from {expected}")

    lines = []
    empty = {}
    for index, (cell, name, connections) in enumerate(instances):
        if cell not in cells:
            raise SystemExit(f"{cell} is not a sky130_fd_sc_hd cell")
        if cells[cell]["devices"] == 0:
            empty[cell] = empty.get(cell, 0) + 1
            continue
        pins = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif connections.get(pin):
                pins.append(node(connections[pin]))
            elif pin in OUTPUTS:
                pins.append(f"unused{index}_{pin.lower()}")
            else:
                raise SystemExit(f"{name}: pin {pin} of {cell} is not in the netlist")
        lines.append(f"x{index} {' '.join(pins)} {cell}")
    return lines, empty


def wire_caps(caps, nodes):
    """One capacitor line for each routed net that the subcircuit holds."""
    lines = []
    for index, (net, farads) in enumerate(sorted(caps.items())):
        name = net_name(net)
        if name not in nodes:
            raise SystemExit(f"SPEF net {net} is not in the netlist")
        if farads > 0:
            lines.append(f"cw{index} {name} vss {farads:.4g}")
    return lines


EXTRACTED = "ex_"   # prefix of the extracted cells' subcircuits, apart from the kit's own


def extract_cells(names, folder):
    """Magic's extraction of the named kit cells (scripts/kit_cells.tcl) into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = Path(__file__).resolve().parent / "kit_cells.tcl"
    env = dict(os.environ, KIT_CELLS=" ".join(sorted(names)), OUT_DIR=str(folder.resolve()))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    missing = [name for name in names if not (folder / f"{name}.spice").is_file()]
    if done.returncode != 0 or missing:
        raise SystemExit(f"Magic did not extract {missing or 'every cell'}; see {folder / 'magic.log'}")


def read_extracted(folder, names, library):
    """Each extracted cell as a renamed subcircuit, with its own pin order.

    Capacitors of zero value are dropped. The pins must be the kit cell's.
    """
    cells, text = {}, []
    for name in sorted(names):
        body = []
        for line in (folder / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                if words[1] != name or sorted(words[2:]) != sorted(library[name]["pins"]):
                    raise SystemExit(f"{name}: Magic's pins {words[2:]} differ from the kit's")
                cells[name] = {"pins": words[2:], "devices": library[name]["devices"]}
                line = " ".join([".subckt", EXTRACTED + name] + words[2:])
            elif words[0][0] in "Cc" and float(words[-1].rstrip("fF") or 0) == 0:
                continue
            elif words[0].lower() == ".ends":
                line = ".ends"
            body.append(line)
        if name not in cells:
            raise SystemExit(f"{name}: no subcircuit in Magic's extraction")
        text += body
    return cells, text


# ------------------------------------------------------------------------------
# The DAC strobes alone
# ------------------------------------------------------------------------------

# The strobe flip-flops with every cell of their clock paths back to the ports,
# for dac_pulse: the whole ctrl as transistors costs about two CPU minutes per
# microsecond. The strobes' D and RESET_B become ports.
STROBES = ["up_even", "up_odd", "dn_even", "dn_odd"]
STROBE_PORTS = ["clk_c", "rst", "rst_n"] + [f"d_{name}" for name in STROBES] + STROBES


def strobe_cells(instances):
    """Indexes of the strobe flip-flops and their clock cone, and of the cells that load that cone."""
    drivers = {}
    for index, (_cell, _name, pins) in enumerate(instances):
        for pin, net in pins.items():
            if pin in OUTPUTS and net:
                drivers[net] = index
    cone, nets = set(), set()
    pending = []
    for strobe in STROBES:
        if strobe not in drivers or "CLK" not in instances[drivers[strobe]][2]:
            raise SystemExit(f"{strobe} is not driven by a flip-flop")
        cone.add(drivers[strobe])
        pending.append(instances[drivers[strobe]][2]["CLK"])
    while pending:
        net = pending.pop()
        if net in nets:
            continue
        nets.add(net)
        if net not in drivers:
            continue
        index = drivers[net]
        cone.add(index)
        pending += [net for pin, net in instances[index][2].items() if pin not in OUTPUTS and net]
    loads = {index for index, (_cell, _name, pins) in enumerate(instances) if index not in cone
             and any(pin not in OUTPUTS and net in nets for pin, net in pins.items())}
    return cone, loads, nets


# The kit's Liberty at tt gives each input pin's capacitance (pF).
KIT_LIBERTY = KIT_SPICE.parents[1] / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def pin_capacitances(text):
    """{(cell, pin): farads} from a Liberty text: the first capacitance of each pin."""
    found, cell, pin = {}, None, None
    for line in text.splitlines():
        words = re.match(r'\s*(cell|pin|capacitance)\s*[(:]\s*"?([\w.+-]+)"?', line)
        if not words:
            continue
        keyword, value = words.groups()
        if keyword == "cell":
            cell, pin = value, None
        elif keyword == "pin":
            pin = value
        elif cell and pin and (cell, pin) not in found:
            found[(cell, pin)] = float(value) * 1e-12
    return found


def write_strobes(instances, cells, caps, pin_caps):
    """ctrl_strobes: the cone as extracted cells, and each load cell as its Liberty pin capacitance.

    A load cell's output does not move (its other inputs are still), so only
    its input pins on the cone's nets load the path.
    """
    cone, loads, nets = strobe_cells(instances)
    strobe_drivers = {pins.get("Q"): index for index, (_cell, _name, pins) in enumerate(instances)
                      if pins.get("Q") in STROBES}
    lines = []
    for index in sorted(cone):
        cell, name, connections = instances[index]
        pins = []
        for pin in cells[cell]["pins"]:
            net = connections.get(pin)
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif index in strobe_drivers.values() and pin == "D":
                pins.append(f"d_{connections['Q']}")
            elif index in strobe_drivers.values() and pin == "RESET_B":
                pins.append("rst_n")
            elif pin in OUTPUTS:
                pins.append(net_name(net) if net and (net in nets or net in STROBES) else f"unused{index}_{pin.lower()}")
            elif net in nets:
                pins.append(net_name(net))
            else:
                pins.append("vss")
        lines.append(f"x{index} {' '.join(pins)} {EXTRACTED}{cell}")
    for index in sorted(loads):
        cell, name, connections = instances[index]
        for pin, net in sorted(connections.items()):
            if pin in OUTPUTS or net not in nets:
                continue
            if (cell, pin) not in pin_caps:
                raise SystemExit(f"no Liberty capacitance for {cell} pin {pin}")
            lines.append(f"cl{index}_{pin.lower()} {net_name(net)} vss {pin_caps[(cell, pin)]:.4g}")
    wires = [f"cw{index} {net_name(net)} vss {farads:.4g}"
             for index, (net, farads) in enumerate(sorted(caps.items())) if net in nets and farads > 0]
    return lines, wires, len(cone), len(loads)


def write_block(block, expected, verilog_path, spef_path, spice_path, script="scripts/ctrl_spice.py"):
    """One routed block as a subcircuit of extracted kit cells on its own metered rail.

    Returns its instances, its cells, the SPEF's wire capacitances and the
    extracted cells' definitions, for the netlists that are cut from it.
    """
    ports, instances = read_netlist(Path(verilog_path).read_text())
    library = kit_cells(KIT_SPICE)
    used = {cell for cell, _name, _pins in instances if library.get(cell, {}).get("devices")}
    folder = Path(spice_path).parent / "kit_cells"
    extract_cells(used, folder)
    extracted, definitions = read_extracted(folder, used, library)
    cells = dict(library, **extracted)
    lines, empty = write_spice(ports, instances, cells, expected, block)
    lines = [" ".join(line.split()[:-1] + [EXTRACTED + line.split()[-1]]) for line in lines]
    nodes = {word for line in lines for word in line.split()[1:-1]}
    spef = read_spef(Path(spef_path).read_text())
    caps = wire_caps(spef, nodes)
    total = sum(float(line.split()[-1]) for line in caps)

    # Tap and fill cells hold no device in the kit netlist, so they are left out
    left_out = ", ".join(f"{count} {cell}" for cell, count in sorted(empty.items())) or "none"
    header = [f"* {block}.spice: generated by {script} from {verilog_path}; do not edit",
              f"* {len(lines)} placed cells; left out for holding no device: {left_out}",
              f"* {len(caps)} routed nets with their wire capacitance from {spef_path} ({total * 1e15:.0f} fF in all)",
              f"* {len(used)} kit cells as Magic extracts them from the kit's layout (scripts/kit_cells.tcl),",
              "* with junction areas and inner wiring, named with the prefix ex_",
              *definitions,
              f".subckt {block} {' '.join(expected)} vdd vss",
              "vlogic vdd vddl 0"]
    Path(spice_path).write_text("\n".join(header + lines + caps + [f".ends {block}", ""]))
    return instances, cells, spef, definitions


def main(verilog_path, spef_path, spice_path):
    instances, cells, spef, definitions = write_block("ctrl", PORTS, verilog_path, spef_path, spice_path)

    strobe_lines, strobe_wires, cone, loads = write_strobes(instances, cells, spef,
                                                            pin_capacitances(KIT_LIBERTY.read_text()))
    header = [f"* ctrl_strobes.spice: generated by scripts/ctrl_spice.py from {verilog_path}; do not edit",
              f"* the DAC strobes' flip-flops and clock paths ({cone} cells, kit cells as Magic extracts them)",
              f"* and the {loads} cells that load those nets, each as its input pins' capacitance in {KIT_LIBERTY.name}",
              *definitions,
              f".subckt ctrl_strobes {' '.join(STROBE_PORTS)} vdd vss",
              "vlogic vdd vddl 0"]
    strobes_path = Path(spice_path).with_name("ctrl_strobes.spice")
    strobes_path.write_text("\n".join(header + strobe_lines + strobe_wires + [".ends ctrl_strobes", ""]))


if __name__ == "__main__":
    main(*sys.argv[1:])
