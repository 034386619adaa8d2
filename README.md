# Roaslope

Roaslope is a second-order continuous-time delta-sigma modulator for SKY130, built as a hard macro for an
industrial sensor interface. Two active-RC integrators feed a dual-slope quantizer whose own integrator
integrates the loop filter's output for four counter periods and then runs down against the reference; the
run-down time, counted at 4.096 MHz, is the code. A single tri-level PWM DAC feeds the code back as one pulse
of |q| counter periods centred in the sampling period, so its linearity needs no element matching. The
modulator samples at 256 kHz (OSR 128) for a 1 kHz band, with a differential full scale of +-0.8 V around
0.9 V, from one 1.8 V supply shared with a digital core. PD puts it to sleep and releasing PD wakes it.

```
 INP --Rin--+                                  +---------------+
 INN --Rin--+-- int1 --V1--+-- int2 --V2------>| quant (int3)  |--V3--> comp --> ctrl --> CODE, DRDY, VALID
            |              +------------------>| integrate,    |                 |
          Rdac                                 | run-down      |<-- INTEG, RDP, RDN, DUMP
            |                                  +---------------+
 VREFP/VREFN/VCM --> dac <-- UP, DN (one pulse of |q| counter periods, centred on k = 8)
 bias --> every OTA and comp;  rst = PD or not bias.ok --> ctrl and the integrating caps
```

## Results

The figures below come from the runs named in the last column: the whole sign-off run that CI makes
(`make test`, which runs `signoff run` on signoff/int1.toml and signoff/roaslope.toml, here on a clean clone
on 2026-12-23, 36.6 minutes on 8 cores), the ideal real-number model (`make model-runs`), and single benches
run with `signoff sim` after ctrl gained its reset synchroniser and VALID count (design notes, section 14).
The other rows of the sign-off run that hold ctrl as transistors come from the ctrl before that change. int1 is drawn
(layout/int1.tcl) and every bench that holds it simulates its extracted netlist; the other blocks are
schematics with junction areas and estimated wire loads. The worst value over the corners tt, ss_cold and
ff_hot is given unless the row states a corner.

| Row | Limit | Result | Source | Run |
|-----|-------|--------|--------|-----|
| Mean-code error at +-0.75 V, sinc2 over 64 periods, tt | 1 % of span | 0.068 % | int1 extracted | make test |
| Mean-code error at +0.4 V, 128 periods | 1 % of span | 0.100 % | int1 extracted | make test |
| Mean-code error at -0.4 V, 128 periods | 1 % of span | 0.100 % | int1 extracted | make test |
| Model against transistors, mean code at +-0.4 V, tt only | 0.5 % of span | 0.056 % | int1 extracted, model | signoff sim mod_dc --corner tt |
| int1 input-referred noise, 0.5 Hz to 1 kHz (.noise estimate) | 60 uVrms | 18.2 uVrms | extracted | make test |
| int1 alone, the same noise (signoff/int1.toml) | 60 uVrms | 18.2 uVrms | extracted | make test |
| int1 supply rejection, DC to 100 kHz, 10 mismatch samples | 46 dB | 57.5 dB | extracted | make test |
| OTA pair and tail headroom at 1.62 V, -40 C | 0 mV | 208.5 mV | extracted | make test |
| Phase margin, differential loops (int1, int2, quant) | 45 deg | 98.9, 84.3, 84.1 deg | int1 extracted | make test |
| Phase margin, common-mode loops (int1, int2, quant) | 45 deg | 86.7, 76.1, 74.6 deg | int1 extracted | make test |
| Bias start-up, settling after a 10 us or 1 ms ramp | 30 us | 0.005 us | schematic | make test |
| Bias start-up, slow against fast ramp | 1 % | 0.0001 % | schematic | make test |
| Wake from PD release | 30 us | 4.06 us | int1 extracted | make test |
| Settling after power-up with PD low (the project's row) | 30 us | 0.60 us | int1 extracted | make test |
| Wrong conversion phases of the transistor logic (the project's rows) | 0 | 0 | int1 extracted | make test |
| Power-down current at ff_hot, logic included | 5 uA | 2.49 uA | int1 extracted | make test |
| Active power at tt, references included | 700 uW | 240 uW | int1 extracted | make test |
| SNDR at -3 dBFS, 328 Hz, model with block parameters | 72 dB | 86.9 dB (ss_cold), 88.4 dB (tt) | model, int1 extracted | signoff sim model, each corner |
| Supply tone 20 mV at 1.0245 MHz, in band, model (no mismatch) | (-80 dBFS) | -98.8 dBFS (ff_hot) | model, int1 extracted | signoff sim model, each corner |
| SNDR at -3 dBFS, 332 Hz, ideal model | (72 dB) | 95.7 dB | model | make model-runs, before block parameters |
| DAC pulse centre from k = 8 (the project's row) | 50 ns | 2.2 ns | int1 extracted | make test |
| DAC area difference between signs (the project's row) | 0.2 ns | 0.010 ns | int1 extracted | make test |
| DAC pulse-width offset (the project's row) | 0.2 ns | 0.137 ns | int1 extracted | make test |
| Self-checking testbench of ctrl around the model: failed checks | 0 | 0 (165,510 checks) | RTL in the ideal model | signoff sim, logic |
| Reset test of ctrl's gate-level netlist: unknown outputs | 0 | 0 | kit cell models in Icarus | signoff sim, logic |
| VALID high over the wake and power-up runs (the project's rows) | 0 us | 0 us at tt | int1 extracted | signoff sim, wake and powerup at tt |
| Power-down current at ff_hot with the present ctrl | 5 uA | 2.72 uA | int1 extracted | signoff sim, pd at ff_hot |

int1 passes KLayout's and Magic's DRC and LVS (156 devices) in signoff/int1.toml. The long whole-circuit runs
(mean-code error, power) simulate the control logic's routed gate-level netlist through ngspice's d_cosim; wake,
powerup and pd simulate its transistor netlist (Roaslope design notes, sections 4 and 5). Every analog block
is transistors in every run. The crossings of the corners (`make crossings`, outside CI, schematic int1) are
in the design notes, section 11; the DAC's pulse-width offset misses there at sf. What is not met or not
built yet is listed in signoff/pending, which `make test` prints.

![int1 layout](doc/plots/int1_layout.png)

The codes plot is from the sign-off run of the previous landing, with int1 as a schematic (`make plots`
rewrites it from the last run).

![Codes of the whole circuit at +-0.75 V](doc/plots/mod_typ_codes.png)

![Spectrum of the ideal model](doc/plots/model_spectrum.png)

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

The schematics in cells/ are the sources of the leaf cells and are edited in xschem. `make plots` writes the
two plots above from the model runs and the last sign-off run. The benches and tests import numpy and pytest,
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
| rtl/      | ctrl.sv, the conversion control                                     |
| flow/     | ctrl's ORFS configuration, constraints and run script               |
| model/    | the real-number model, its bench and the coefficient runs           |
| benches/  | one deck or script per bench, the measurement code, ctrl's d_cosim wrapper |
| scripts/  | ctrl's SPICE writer, the plots, VALID's held count                  |
| signoff/  | the sign-off configuration, the locked limits and the pending list   |
| layout/   | int1.tcl, the Magic script that draws int1                          |
| crossings/| the crossings configuration, run by make crossings outside CI       |
| tests/    | tests of the measurement code, test cases and the planted faults    |
| doc/      | design review, design notes, plots                                  |
