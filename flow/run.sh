#!/usr/bin/env bash
# ==============================================================================
# run.sh          one block through the stock ORFS flow
# ==============================================================================
set -euo pipefail

# Usage: flow/run.sh DESIGN WORK, with the block's settings in flow/DESIGN.mk
design=$1
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/$2
results=$work/results/sky130hd/$design/base

# Stock flow, every stage under WORK_HOME. Its stages must run in order, so
# the jobserver of a parallel make above is not passed on.
unset MAKEFLAGS MFLAGS MAKEOVERRIDES
rm -rf "$work"
mkdir -p "$work"
make -j1 -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/$design.mk" \
  WORK_HOME="$work" \
  PROJECT_ROOT="$root" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

# The flow's 6_final.v leaves out tap, decap and fill cells, so the netlist
# for the transistor and d_cosim runs is written again from the final database.
cat > "$work/netlist.tcl" <<TCL
read_db $results/6_final.odb
write_verilog $work/${design}_final.v
TCL
openroad -no_init -no_splash -exit "$work/netlist.tcl" > "$work/netlist.log" 2>&1 \
  || { cat "$work/netlist.log"; exit 1; }
test -s "$work/${design}_final.v"

# The routed wire capacitance goes into the transistor netlist with it.
cp "$results/6_final.spef" "$work/${design}_final.spef"
