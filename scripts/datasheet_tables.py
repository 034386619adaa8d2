# ==============================================================================
# datasheet_tables.py   datasheet tables from a sign-off run
# ==============================================================================
"""Write doc/tables/*.rst, included by the datasheet, from the folders of one whole sign-off run.

Usage: python3 scripts/datasheet_tables.py SIGNOFF_OUT RUN_NAME
SIGNOFF_OUT is the build/signoff folder of the run, RUN_NAME the words that
name the run in the tables' sentences. decim_rates.rst comes from the sinc3
formula alone. The output is generated: rerun this script (make
datasheet-tables), never edit them.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sinc3  # noqa: E402
from run_logs import printed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = {"roaslope": ["signoff/roaslope.limits.toml", "signoff/roaslope.toml"],
           "int1": ["signoff/int1.toml"]}
SOURCES = {"model": "model", "logic": "RTL and gate netlist", "flow": "routed netlist"}
# The conditions of a row that its locked text leaves out
ROW_NOTES = {"psrr": "DAC idle, up and dn, input held at 0 V and at +-0.8 V",
             "wake": "PD released just after power-up"}
DRAWN = "int1"

# An instance of the drawn cell, or the top netlist that holds it
HOLDS_DRAWN = re.compile(rf"^x\S*\s.*\s{DRAWN}\s*$|^\.include\s+\S*netlist/roaslope\.spice\s*$",
                         re.IGNORECASE | re.MULTILINE)
# ctrl as its routed cells, each as Magic extracts it (a deck's include, or a
# bench script that includes them or runs the logic-power deck), and ctrl at
# gate level in Icarus through d_cosim (a bench script that runs the modulator)
CTRL_CELLS = re.compile(r"ctrl(_strobes)?\.spice|^import logic_power\b", re.MULTILINE)
CTRL_GATES = re.compile(r"\bmodulator\.simulate\b")
PARAMETERS = [
    ("param_tau_in", "int1 input time constant Rin C1", 1e6, "us"),
    ("param_tau_dac", "int1 DAC time constant Rdac C1", 1e6, "us"),
    ("param_gain1", "int1 OTA DC gain, loaded", 1, ""),
    ("param_funity1", "int1 OTA unity-gain frequency, loaded", 1e-6, "MHz"),
    ("param_tau_2", "int2 time constant R2 C2", 1e6, "us"),
    ("param_gain2", "int2 OTA DC gain, loaded", 1, ""),
    ("param_funity2", "int2 OTA unity-gain frequency, loaded", 1e-6, "MHz"),
    ("param_tau_31", "quantizer time constant R31 C3", 1e6, "us"),
    ("param_tau_32", "quantizer time constant R32 C3", 1e6, "us"),
    ("param_tau_ref", "quantizer run-down time constant Rref C3", 1e6, "us"),
    ("param_gain3", "quantizer OTA DC gain, loaded", 1, ""),
    ("param_funity3", "quantizer OTA unity-gain frequency, loaded", 1e-6, "MHz"),
    ("quant_integrate_ratio", "quantizer integrate charge against ideal, transient", 1, ""),
    ("model_integrate_ratio", "the same in the model", 1, ""),
    ("param_comp_offset", "comparator offset, worst of 10 mismatch samples", 1e3, "mV"),
    ("param_dac_gain", "DAC level against 0.8 V", 1, ""),
    ("param_width_even", "DAC pulse-width offset, even codes", 1e9, "ns"),
    ("param_width_odd", "DAC pulse-width offset, odd codes", 1e9, "ns"),
    ("param_sign_error", "DAC sign-dependent area", 1e9, "ns"),
    ("param_noise1", "int1 input-referred noise, 0.5 Hz to 1 kHz", 1e6, "uVrms"),
    ("param_supply_gain1", "supply gain to int1 output, 1.0245 MHz, worst of 10 mismatch samples", 1, "V/V"),
    ("param_supply_gain2", "supply gain to int2 output, 1.0245 MHz, worst of 10 mismatch samples", 1, "V/V"),
    ("param_supply_gain3", "supply gain to quantizer output, 1.0245 MHz, worst of 10 mismatch samples", 1, "V/V"),
]

# decim's figures: bench, printed name, label, unit, what was simulated
MODEL = "model, decim's RTL"
ROUTED = "routed netlist"
DECIM_FIGURES = [
    ("model", "sndr_db", "Modulator's codes: SNDR, -3 dBFS at 328.1 Hz, 1 kHz band", "dB", "model"),
    ("model", "decim_sndr_db", "Words at R = 32 from the same run: SNDR, 1 kHz band", "dB", MODEL),
    ("model", "decim_sndr_256_db", "Words at R = 128: SNDR, -3 dBFS at 85.9 Hz, 256 Hz band", "dB", MODEL),
    ("pd", "ipd_decim_ua", "decim's share of the power-down current: its header's current with the rail held at VSS, a bound",
     "uA", "header schematic, decim's rail held at VSS"),
    ("wake", "header_on_us", "Header turn-on after PD release", "us",
     "header schematic, decim gate level with its rail's capacitance, int1 and ctrl's routed cells extracted"),
    ("wake", "vdd_dip_mv", "VDD dip at the header's turn-on", "mV",
     "header schematic, decim gate level with its rail's capacitance, int1 and ctrl's routed cells extracted"),
    ("flow", "decim_setup_slack_ns", "Setup slack of the routed decim", "ns", ROUTED),
    ("flow", "decim_hold_slack_ns", "Hold slack of the routed decim", "ns", ROUTED),
    ("flow", "decim_violations", "DRC, antenna and unrouted violations of the routed decim", "", ROUTED),
    ("flow", "decim_area_um2", "Core cell area of the routed decim", "um2", ROUTED),
    ("flow", "decim_leakage_uw", "Leakage of the routed decim, OpenSTA at the ff, 100 C, 1.95 V Liberty", "uW", ROUTED),
]
NOT_RUN = "not in this run"


def log_of(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return folder / name
    raise SystemExit(f"datasheet_tables: no log in {folder}")


def rows_of(config):
    rows = []
    for path in CONFIGS[config]:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows


def benches_of(config):
    benches = {}
    for path in CONFIGS[config]:
        for bench in tomllib.loads((ROOT / path).read_text()).get("bench", []):
            benches[bench["name"]] = bench
    return benches


def source_of(bench, netlist, root=ROOT):
    """Source label of a row: signoff's netlist field says schematic whenever any cell of a
    bench is undrawn, so a bench is labelled from its deck or its script and cells: whether
    it holds int1, and whether ctrl runs as its extracted cells or at gate level."""
    if bench["name"] in SOURCES:
        return SOURCES[bench["name"]]
    if netlist == "layout":
        return f"{DRAWN} extracted"
    if netlist != "schematic":
        raise SystemExit(f"datasheet_tables: unknown netlist {netlist!r} for bench {bench['name']}")
    if "deck" in bench:
        deck = root / bench["deck"]
        if not deck.exists():
            raise SystemExit(f"datasheet_tables: missing deck {deck}")
        text = deck.read_text()
        held = HOLDS_DRAWN.search(text) is not None
    elif "command" in bench:
        words = bench["command"].split()
        scripts = [word for word in words if word.endswith(".py")]
        if len(scripts) != 1:
            raise SystemExit(f"datasheet_tables: no single script in the command of bench {bench['name']}")
        script = root / scripts[0]
        if not script.exists():
            raise SystemExit(f"datasheet_tables: missing script {script}")
        text = script.read_text()
        held = DRAWN in bench.get("cell", [])
    else:
        raise SystemExit(f"datasheet_tables: bench {bench['name']} has neither deck nor command")
    cells = CTRL_CELLS.search(text) is not None
    gates = CTRL_GATES.search(text) is not None
    parts = [f"{DRAWN} extracted"] if held else []
    if gates and cells:
        parts.append("ctrl gate level, its power from its routed cells extracted")
    elif gates:
        parts.append("ctrl gate level")
    elif cells:
        parts.append("ctrl's routed cells extracted")
    return ", ".join(parts + ["others schematic"]) if parts else "schematic"


def values_of(signoff, config):
    path = signoff / config / "spec/values.csv"
    if not path.exists():
        raise SystemExit(f"datasheet_tables: missing {path}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3e}"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def characteristics(signoff, run):
    body = []
    for config in ("roaslope", "int1"):
        values = values_of(signoff, config)
        benches = benches_of(config)
        for row in rows_of(config):
            chosen = [entry for entry in values if entry["row"] == row["name"]]
            if not chosen:
                body.append([f"{row['name']}: {row.get('about', '')}", "", "", "", "", row.get("unit", ""),
                             "no value in this run"])
                continue
            numbers = [float(entry["value"]) for entry in chosen]
            typical = [float(entry["value"]) for entry in chosen if entry["where"].split()[0] == "tt"]
            typ = number(sum(typical) / len(typical)) if typical else ""
            limit = " ".join(part for part in (f"min {row['min']}" if "min" in row else "",
                                               f"max {row['max']}" if "max" in row else "") if part)
            if row.get("stretch"):
                limit += " (stretch)"
            bench = row["figure"].split(".")[0]
            if bench not in benches:
                raise SystemExit(f"datasheet_tables: row {row['name']} names no bench of {config}")
            source = source_of(benches[bench], chosen[0]["netlist"])
            name = row["name"] + (" (int1 alone)" if config == "int1" else "")
            about = row.get("about", "")
            if config == "roaslope" and row["name"] in ROW_NOTES:
                about += f"; {ROW_NOTES[row['name']]}"
            body.append([f"{name}: {about}", limit, number(min(numbers)), typ,
                         number(max(numbers)), row.get("unit", ""), source])
    text = (f"The next table gives every row of the specification and of the project, from {run}. Min and "
            "max are taken over the corners and mismatch samples at which the row is judged, and typ is the "
            "value at tt (the mean of its samples for a sampled row).\n\n")
    return text + table(["Row", "Limit", "Min", "Typ", "Max", "Unit", "Source"], body, [40, 12, 9, 9, 9, 7, 14])


def parameters(signoff, run):
    logs = {corner: printed(log_of(signoff / "roaslope/spec/model" / corner)) for corner in CORNERS}
    body = []
    for key, label, scale, unit in PARAMETERS:
        if any(key not in logs[corner] for corner in CORNERS):
            raise SystemExit(f"datasheet_tables: the model bench printed no {key}")
        body.append([label] + [number(logs[corner][key] * scale) for corner in CORNERS] + [unit])
    text = (f"The next table gives the parameters that the model bench extracted at each corner and ran the "
            f"model with, from {run}.\n\n")
    return text + table(["Parameter"] + list(CORNERS) + ["Unit"], body, [46, 12, 12, 12, 8])


def offsets(signoff, run):
    body = []
    for corner in CORNERS:
        samples = sorted((signoff / "roaslope/spec/psrr").glob(f"{corner}_sample_*"))
        if not samples:
            raise SystemExit(f"datasheet_tables: no psrr samples at {corner}")
        int1 = [printed(log_of(folder))["offset_mv"] for folder in samples]
        whole = printed(log_of(signoff / "roaslope/spec/mod_dc" / corner))["offset_mv"]
        model = printed(log_of(signoff / "roaslope/spec/model" / corner))
        if "comp_offset_worst_mv" not in model or "comp_offset_seed" not in model:
            raise SystemExit(f"datasheet_tables: the model bench printed no comparator samples at {corner}")
        comp = f"{model['comp_offset_worst_mv']:+.2f} (sample {int(model['comp_offset_seed'])})"
        body.append([corner, f"{min(int1):.3f} to {max(int1):.3f}", f"{whole:+.3f}", comp])
    text = (f"The next table gives the offsets, untrimmed, from {run}: int1's input-referred offset over its "
            "mismatch samples (psrr bench), the whole modulator's offset from its mean codes at +-0.4 V "
            "(mod_dc, without mismatch), and the comparator offset of largest magnitude over the model bench's 10 "
            "mismatch samples, read in 0.5 mV steps.\n\n")
    return text + table(["Corner", "int1, mV (10 samples)", "Modulator, mV", "Comparator, mV (10 samples)"], body)


def bench_figure(signoff, bench, key):
    """A figure as each run of a bench printed it, by folder (corner or sample); None when no run printed it."""
    folder = signoff / "roaslope/spec" / bench
    if not folder.is_dir():
        return None
    logs = {}
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        log = log_of(place)
        logs[place.name] = printed(log)
        named = re.search(rf"^\s*{key}\s*=", log.read_text(errors="replace"), re.MULTILINE)
        if named and key not in logs[place.name]:
            raise SystemExit(f"datasheet_tables: {key} in {log} is not a number")
    found = {place: values[key] for place, values in logs.items() if key in values}
    if not found:
        return None
    if missing := [place for place in logs if place not in found]:
        raise SystemExit(f"datasheet_tables: {bench} printed {key} at {', '.join(found)} but not at {', '.join(missing)}")
    return found


def decim(signoff, run):
    report = signoff / "roaslope/report.json"
    if not report.exists():
        raise SystemExit(f"datasheet_tables: missing {report}")
    if json.loads(report.read_text()).get("name") != "roaslope":
        raise SystemExit(f"datasheet_tables: {report} is not a report of roaslope")
    body = []
    for bench, key, label, unit, source in DECIM_FIGURES:
        found = bench_figure(signoff, bench, key)
        if found is None:
            body.append([label, "", "", "", unit, NOT_RUN, source, f"{bench}.{key}"])
            continue
        typ = number(found["tt"]) if "tt" in found else ""
        body.append([label, number(min(found.values())), typ, number(max(found.values())), unit,
                     ", ".join(found), source, f"{bench}.{key}"])
    text = (f"The next table gives decim's figures from {run}, as its benches printed them at each corner "
            f"where they ran. A figure that no bench printed in that run reads \"{NOT_RUN}\".\n\n")
    return text + table(["Figure", "Min", "Typ", "Max", "Unit", "Where", "Source", "Printed as"], body,
                        [30, 8, 8, 8, 5, 12, 17, 12])


def decim_rates():
    body = [[f"{row['pin']}", f"{row['ratio']}", f"{row['output_hz'] / 1e3:g}", f"{row['band_hz']:g}",
             f"{row['droop_db']:.3f}", f"{row['nyquist_db']:.2f}", f"{row['delay_samples']:g}",
             f"{row['delay_us']:.1f}"] for row in sinc3.rows()]
    text = ("The next table gives each rate's output rate, band edge, droop and group delay, computed from "
            "the sinc3 formula (scripts/sinc3.py) at 256 kHz. A sample is one modulator period, 3.906 us, and "
            "the gain at half the output rate is the droop at the edge of the widest band that rate could "
            "carry.\n\n")
    return text + table(["rate[1:0]", "R", "Output rate, kS/s", "Band edge, Hz", "Droop at band edge, dB",
                         "Gain at fs/(2R), dB", "Group delay, samples", "Group delay, us"], body)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    signoff, run = Path(sys.argv[1]), sys.argv[2]
    parts = {"characteristics": characteristics(signoff, run),
             "parameters": parameters(signoff, run),
             "offsets": offsets(signoff, run),
             "decim": decim(signoff, run),
             "decim_rates": decim_rates()}
    out = ROOT / "doc/tables"
    out.mkdir(exist_ok=True)
    for name, part in parts.items():
        path = out / f"{name}.rst"
        path.write_text(f".. Generated by scripts/datasheet_tables.py from {run}; rerun it, never edit.\n\n{part}")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
