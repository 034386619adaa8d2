# ==============================================================================
# Makefile        roaslope build, runs and CI
# ==============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
BUILD      := build
CELLS      := ota ota1 int1 int2 quant comp dac bias header
CELL_NETS  := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc -o $(BUILD)/cells \
              --tcl 'set undo_type memory; set top_is_subckt 1'
MODEL_SRC  := rtl/ctrl.sv rtl/decim.sv model/roaslope_model.sv model/tb_model.sv

.PHONY: all cells flow ctrl decim model layout run model-runs plots datasheet-tables logic check test crossings loop-step clean
all: cells flow ctrl decim model

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

cells: $(CELL_NETS)

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym $(wildcard cells/*.sym) $(wildcard cells/*.sch) xschemrc
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	$(XSCHEM) $< > $(BUILD)/cells/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat $(BUILD)/cells/$*.log; echo "xschem wrote no .subckt $* for $<"; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(BUILD)/layout/int1.gds doc/plots/int1_layout.png


# Magic runs in build/layout so that nothing it leaves lands in the source tree. It exits 0
# even when the script fails, so the old GDS goes first and the new one must exist.
$(BUILD)/layout/int1.gds: layout/int1.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	cd $(BUILD)/layout && INT1_GDS=int1.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/int1.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; echo "magic wrote no $@"; exit 1; }

doc/plots/int1_layout.png: $(BUILD)/layout/int1.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ > $(BUILD)/layout/png.log 2>&1 || { cat $(BUILD)/layout/png.log; exit 1; }

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

# ctrl and decim go through the stock ORFS flow, each as its own block; the
# transistor and d_cosim runs take their routed netlists, clock tree, hold
# buffers and taps included.
FLOW_NET  := $(BUILD)/flow/ctrl_final.v
DECIM_NET := $(BUILD)/flow_decim/decim_final.v

flow: $(FLOW_NET) $(DECIM_NET)

$(FLOW_NET): rtl/ctrl.sv flow/ctrl.mk flow/ctrl.sdc flow/run.sh
	flow/run.sh ctrl $(BUILD)/flow

$(DECIM_NET): rtl/decim.sv flow/decim.mk flow/decim.sdc flow/run.sh
	flow/run.sh decim $(BUILD)/flow_decim

ctrl: $(BUILD)/ctrl/ctrl.spice $(BUILD)/ctrl/ctrl_strobes.spice $(BUILD)/ctrl/ctrl_cosim.vvp

$(BUILD)/ctrl/ctrl.spice: $(FLOW_NET) scripts/ctrl_spice.py scripts/kit_cells.tcl
	@mkdir -p $(BUILD)/ctrl
	$(PYTHON) scripts/ctrl_spice.py $(FLOW_NET) $(BUILD)/flow/ctrl_final.spef $@

# Written with ctrl.spice: the DAC strobes and their clock paths for dac_pulse
$(BUILD)/ctrl/ctrl_strobes.spice: $(BUILD)/ctrl/ctrl.spice ;

# The same netlist for the long runs, simulated by Icarus inside ngspice
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
$(BUILD)/ctrl/ctrl_cosim.vvp: $(FLOW_NET) benches/ctrl_cosim.v
	@mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ctrl_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(FLOW_NET) benches/ctrl_cosim.v \
	  > $(BUILD)/ctrl/iverilog.log 2>&1 || { cat $(BUILD)/ctrl/iverilog.log; exit 1; }

# ------------------------------------------------------------------------------
# Decimation filter
# ------------------------------------------------------------------------------

decim: $(BUILD)/decim/decim.spice $(BUILD)/decim/decim_load.spice $(BUILD)/decim/decim_cosim.vvp \
       $(BUILD)/cosim/logic_cosim.vvp

$(BUILD)/decim/decim.spice: $(DECIM_NET) scripts/decim_spice.py scripts/ctrl_spice.py scripts/kit_cells.tcl
	@mkdir -p $(BUILD)/decim
	$(PYTHON) scripts/decim_spice.py $(DECIM_NET) $(BUILD)/flow_decim/decim_final.spef $@

# Written with decim.spice: decim's rail as one capacitor for the d_cosim runs
$(BUILD)/decim/decim_load.spice: $(BUILD)/decim/decim.spice ;

$(BUILD)/decim/decim_cosim.vvp: $(DECIM_NET) benches/decim_cosim.v
	@mkdir -p $(BUILD)/decim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s decim_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(DECIM_NET) benches/decim_cosim.v \
	  > $(BUILD)/decim/iverilog.log 2>&1 || { cat $(BUILD)/decim/iverilog.log; exit 1; }

# ctrl and decim in one program: Icarus runs one simulation per ngspice process
$(BUILD)/cosim/logic_cosim.vvp: $(FLOW_NET) $(DECIM_NET) benches/ctrl_cosim.v benches/decim_cosim.v benches/logic_cosim.v
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s logic_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(FLOW_NET) $(DECIM_NET) \
	  benches/ctrl_cosim.v benches/decim_cosim.v benches/logic_cosim.v \
	  > $(BUILD)/cosim/iverilog.log 2>&1 || { cat $(BUILD)/cosim/iverilog.log; exit 1; }

# ------------------------------------------------------------------------------
# Logic testbench and reset test
# ------------------------------------------------------------------------------

# benches/logic.py names the gate-level netlists that the reset test reads.
logic: ctrl decim
	SIGNOFF_DIR=$(BUILD)/logic $(PYTHON) benches/logic.py

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

model: $(BUILD)/model/tb.vvp

$(BUILD)/model/tb.vvp: $(MODEL_SRC)
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SRC)

# Long model records with the block parameters of each corner, two cores at most
MODEL_CORNERS ?= tt
model-runs: model
	@set -e -o pipefail; mkdir -p $(BUILD)/model/runs; for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/roaslope.toml model --corner $$corner -j 2 --out $(BUILD)/model/sim/$$corner; \
	  $(PYTHON) model/runs.py $(BUILD)/model/runs/$$corner --jobs 2 \
	    --parameters $(BUILD)/model/sim/$$corner/spec/model/$$corner/command.log | tee $(BUILD)/model/runs/$$corner.txt; \
	done

# Datasheet plots and tables from the model runs and the last sign-off run;
# RUN names that run in the tables
RUN ?= the last sign-off run
plots:
	$(PYTHON) scripts/plots.py $(BUILD)/model/runs $(BUILD)/signoff/roaslope

datasheet-tables:
	$(PYTHON) scripts/datasheet_tables.py $(BUILD)/signoff "$(RUN)"

# ------------------------------------------------------------------------------
# Runs and CI
# ------------------------------------------------------------------------------

run: all layout
	signoff sim signoff/roaslope.toml mod_typ --corner tt --out $(BUILD)/run

check:
	$(PYTHON) -m pytest -q tests

# The build runs four jobs side by side; signoff/int1.toml judges the drawn int1.
test:
	$(MAKE) -j4 all layout
	$(MAKE) check
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# Shortest bench of each block at the corner crossings, two cores at most
crossings: cells
	signoff run -j 2 crossings/crossings.toml --out $(BUILD)/signoff/crossings

# Closed-loop steps of the three integrators at tt, against the stab margins
loop-step: cells
	signoff sim crossings/loop_step.toml loop_step --corner tt --out $(BUILD)/sim/loop_step

clean:
	rm -rf $(BUILD)
