# ==============================================================================
# logic.py        ctrl's and decim's testbenches and the reset test
# ==============================================================================

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "build/flow/ctrl_final.v"
DECIM_NETLIST = "build/flow_decim/decim_final.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

MODEL_SOURCES = ["rtl/ctrl.sv", "model/roaslope_model.sv", "benches/logic_tb.sv"]
DECIM_SOURCES = ["rtl/decim.sv", "benches/decim_tb.sv"]
RESET_SOURCES = [str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]


def simulate(folder, name, top, sources, defines=()):
    """Compile with Icarus and run; the run's output, or SystemExit when either step fails."""
    binary = folder / f"{name}.vvp"
    for source in sources:
        if not Path(source).is_file():
            raise SystemExit(f"{name}: no file {source}")
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(binary), *sources],
                              capture_output=True, text=True)
    (folder / f"{name}_iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SystemExit(f"{name}: iverilog failed\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SystemExit(f"{name}: vvp failed\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def counts(text, names):
    """Counts printed as 'name = N', each a whole number of at least zero."""
    figures = measure.read_figures(text, names)
    for name, value in figures.items():
        if value < 0 or value != int(value):
            raise ValueError(f"{name} = {value} is not a count")
    return {name: int(value) for name, value in figures.items()}


def model_bench(folder):
    text = simulate(folder, "logic_tb", "logic_tb", MODEL_SOURCES)
    figures = counts(text, ["checks", "failures"])
    if figures["checks"] == 0:
        raise ValueError("the testbench made no check")
    return figures


def decim_bench(folder):
    text = simulate(folder, "decim_tb", "decim_tb", DECIM_SOURCES)
    figures = counts(text, ["words", "checks", "failures"])
    if figures["words"] == 0:
        raise ValueError("the decim testbench checked no word")
    return figures


def reset_test(folder, netlist, decim_netlist):
    sources = RESET_SOURCES + [netlist, decim_netlist, "benches/logic_reset.sv"]
    text = simulate(folder, "logic_reset", "logic_reset", sources, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    figures = counts(text, ["reset_ready_codes", "reset_words", "unknown_outputs"])
    if figures["reset_ready_codes"] == 0:
        raise ValueError("the netlist gave no DRDY after reset, so the test exercised nothing")
    if figures["reset_words"] == 0:
        raise ValueError("decim's netlist gave no word after reset, so the test exercised nothing")
    return figures


def totals(model, decim):
    """The bench's checks and failures: ctrl's and decim's together."""
    return {name: model[name] + decim[name] for name in ("checks", "failures")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=NETLIST, help="ctrl's gate-level Verilog netlist")
    parser.add_argument("--decim-netlist", default=DECIM_NETLIST, help="decim's gate-level Verilog netlist")
    args = parser.parse_args()
    netlist = str(Path(args.netlist).resolve())
    decim_netlist = str(Path(args.decim_netlist).resolve())
    os.chdir(ROOT)
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        model = model_bench(folder)
        decim = decim_bench(folder)
        reset = reset_test(folder, netlist, decim_netlist)
    except ValueError as error:
        raise SystemExit(f"logic: {error}")

    both = totals(model, decim)
    print(f"decim_words = {decim['words']}")
    print(f"decim_checks = {decim['checks']}")
    print(f"decim_failures = {decim['failures']}")
    print(f"checks = {both['checks']}")
    print(f"reset_ready_codes = {reset['reset_ready_codes']}")
    print(f"reset_words = {reset['reset_words']}")
    print(f"failures = {both['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
