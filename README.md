# Roaslope

Roaslope is a second-order continuous-time delta-sigma modulator for SKY130, built as a hard macro for an
industrial sensor interface. Two active-RC integrators feed a dual-slope quantizer whose own integrator
integrates the loop filter's output for four counter periods and then runs down against the reference; the
run-down time, counted at 4.096 MHz, is the code. A single tri-level PWM DAC feeds the code back as one pulse
of |q| counter periods centred in the sampling period, so its linearity needs no element matching. The
modulator samples at 256 kHz (OSR 128) for a 1 kHz band, with a differential full scale of +-0.8 V around
0.9 V, from one 1.8 V supply shared with a digital core. PD puts it to sleep and releasing PD wakes it. A
sinc3 decimation filter (decim) turns the codes into 24-bit words at 8, 4, 2 or 1 kS/s (R = 32 to 256,
set by RATE).

```
 INP --Rin--+                                  +---------------+
 INN --Rin--+-- int1 --V1--+-- int2 --V2------>| quant (int3)  |--V3--> comp --> ctrl --> CODE, DRDY, VALID
            |              +------------------>| integrate,    |                 |          |
          Rdac                                 | run-down      |<-- INTEG, RDP, RDN, DUMP   +--> decim --> DOUT, DOUT_RDY, DOUT_VALID
            |                                  +---------------+                                   ^
 VREFP/VREFN/VCM --> dac <-- UP, DN as even and odd strobes                                    RATE[1:0]
 (one pulse of |q| counter periods, centred on k = 8)
 bias --> every OTA and comp;  rst = PD or not bias.ok --> ctrl, decim and the integrating caps
```

## Results

The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum over the corners, the
model's parameters per corner, the untrimmed offsets and the curves. Its figures come from one whole sign-off
run as CI makes it (`make test` on a clean clone of commit 9172551, 2026-12-26, 107 minutes on 8 cores) and,
for the curves of the model, from `make model-runs` with the block parameters of each corner (commit 71932cd,
2026-12-25). int1 is drawn
(layout/int1.tcl) and every bench that holds it simulates its extracted netlist; the other blocks are
schematics with junction areas and estimated wire loads. The main rows, worst over tt, ss_cold and ff_hot
unless a corner is named, are given in the table.

| Row | Limit | Result | Source |
|-----|-------|--------|--------|
| Mean-code error at +-0.75 V, tt, PD released just after power-up | 1 % of span | 0.135 % | int1 extracted, ctrl gate level |
| Mean-code error at +-0.4 V | 1 % of span | 0.100 % | int1 extracted, ctrl gate level |
| Model against transistors at +-0.4 V | 0.5 % of span | 0.056 % | model, and int1 extracted with ctrl gate level |
| SNDR at -3 dBFS, 328 Hz | 72 dB | 87.4 dB | model |
| Supply tone, 20 mV at 1.0245 MHz (stretch) | -80 dBFS | -98.7 dBFS | model, supply gains from 10 mismatch samples |
| int1 noise, 0.5 Hz to 1 kHz (.noise estimate) | 60 uVrms | 18.2 uVrms | extracted |
| int1 supply rejection, 10 mismatch samples, DAC idle, up and dn (either strobe), input held at 0 V and at +-0.8 V | 46 dB | 50.2 dB, short of the plan's 56 dB target (signoff/pending) | extracted |
| DAC pulse-width offset, driven by ctrl's strobe cells | 0.2 ns | 0.103 ns | int1 and ctrl's strobe cells extracted |
| DAC odd against even codes | 0.1 ns | 0.009 ns | int1 and ctrl's strobe cells extracted |
| Wake from PD release, PD released just after power-up | 30 us | 4.21 us | int1 and ctrl's routed cells extracted |
| Power-down current at ff_hot | 5 uA | 1.75 uA | int1 and ctrl's routed cells extracted, decim's rail held at VSS behind its header |
| Active power at tt, logic included (11.5 uW) | 700 uW | 325 uW, past the plan's 250 uW target (signoff/pending) | int1 extracted, ctrl gate level; the logic's share from ctrl's routed cells extracted |
| Logic testbench failures, reset-test unknowns | 0 | 0, 0 | RTL, gate netlist |
| Flow: setup and hold slack, violations | 0 ns, 0 | 15.6 ns, 0.116 ns, 0 | routed netlist |
| decim's words, R = 32: SNDR at -3 dBFS, 328 Hz, 1 kHz band | 72 dB | 87.8 dB | model through decim's RTL |
| decim's words, R = 128: SNDR at -3 dBFS, 86 Hz, 256 Hz band | none | 94.0 dB | model through decim's RTL |
| decim's share of the power-down current at ff_hot, a bound: its header's current into a rail held at VSS | none of its own | 0.0017 uA | header schematic, decim's rail held at VSS; int1 and ctrl's routed cells extracted |
| decim flow: setup and hold slack, violations | 0 ns, 0 | 98.8 ns, 0.106 ns, 0 | routed netlist |
| decim flow: cell area, leakage at the ff, 100 C, 1.95 V Liberty | none | 18,941 um2, 21.1 uW | routed netlist |

That run ended SIGNOFF PASS for both configurations, with every row met at every corner of its row and the
five planted faults caught. It took 107 minutes on 8 cores, past the 45-minute bound and the 30-minute aim,
which stays open in signoff/pending (Roaslope design notes, section 30).

The long whole-circuit runs (mean-code error, power) simulate ctrl's and decim's routed gate-level netlists
through ngspice's d_cosim; the wake bench (release and power-up cases) and pd simulate ctrl as transistors,
with each kit cell as Magic extracts it from the kit's layout and the routed wire capacitance. In wake decim
runs at gate level behind its header's transistors. In pd decim's rail is held at VSS behind the header, so
its share is the header's off current, a bound; its extracted cells need 12.7 GB in one ngspice process and
are not yet in that deck. The power row leaves out decim's rail, and decim's header drops 27.1 mV at its
clock-edge peak at ss_cold against the 20 mV aimed at (header schematic, decim's cells extracted;
`signoff sim crossings/header.toml header_drop` on the design of da4e1b4, run by hand, design notes
section 28.8). All three stand in signoff/pending. Every analog
block is transistors in every run.

![int1 layout](doc/plots/int1_layout.png)

![Spectrum of the model](doc/plots/spectrum.png)

## Use

    make run        # the whole modulator at the typical corner: mean-code error and power
    make test       # CI: build, measurement tests, then signoff on every configuration
    make crossings  # the shortest benches at the five corner crossings (not in CI)
    make loop-step  # closed-loop steps of the three integrators at tt (not in CI)
    make layout     # int1's GDS (build/layout) and its picture
    make logic      # ctrl's self-checking testbench and its gate-level reset test

`make` builds the leaf netlists from the xschem schematics (build/cells), takes the control logic through
the stock OpenROAD flow on sky130hd (`make flow`, build/flow), writes the routed netlist's SPICE subcircuit
and d_cosim program (build/ctrl), and compiles the real-number model (build/model). `make model-runs` runs the
model bench at each corner in MODEL_CORNERS (tt unless set) and then the long model records with that corner's
block parameters (Roaslope design notes, section 15).

The schematics in cells/ are the sources of the leaf cells and are edited in xschem. `make plots` and `make datasheet-tables` (RUN names the run) write the
datasheet's plots and tables from the model runs and the last sign-off run. The benches and tests import numpy and pytest,
which .ci/run installs; the plots also need matplotlib.

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at
the corners of the locked limits and judges each figure. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Layout of the repository

The folders follow the blocks, as the table shows.

| Folder    | Content                                                             |
|-----------|---------------------------------------------------------------------|
| cells/    | xschem leaf cells: ota, int1, int2, quant, comp, dac, bias           |
| netlist/  | roaslope.spice, the top level above the cells                       |
| rtl/      | ctrl.sv, the conversion control; decim.sv, the decimation filter    |
| flow/     | ctrl's and decim's ORFS configurations, constraints and run script  |
| model/    | the real-number model, its bench and the coefficient runs           |
| benches/  | one deck or script per bench, the measurement code, ctrl's d_cosim wrapper |
| scripts/  | ctrl's SPICE writer, the plots and tables, decim's sinc3 response, VALID's held count |
| signoff/  | the sign-off configuration, the locked limits and the pending list   |
| layout/   | int1.tcl, the Magic script that draws int1                          |
| crossings/| the crossings configuration, run by make crossings outside CI       |
| tests/    | tests of the measurement code, test cases and the planted faults    |
| doc/      | design review, design notes, plots                                  |
