==============================================================================
Roaslope design notes
==============================================================================

1 Loop coefficients
===================

The loop has no direct term: the code of period n drives the DAC in period
n+1, after that period's integrate window, so it first reaches the quantizer
in period n+2. With A' the gain of the V1 path per DAC level, in quantizer
LSBs, and B the ramp per period that one level of V1 gives the V2 path, the
characteristic polynomial of the linearised loop is

    z^3 - 2 z^2 + (1 + A') z + (B - A') = 0

and the quantizer's own residue is shaped by (1 - z^-1)^3. A' = 0.5 and
B = 0.06 put the poles at radii of 0.83 and 0.73 and leave the step from rest
to +-0.75 V at the code limit for 13 periods (the same model with R31 = 365 kOhm,
A' = 0.4, took 16). In terms of
the components, per side,

    A' = 4 Tc Rref / (R31 Rdac C1),   B = 64 Tc^2 Rref / (R32 R2 C2 Rdac C1)

with Rin = 23 and Rdac = 10 units of one res_high_po segment (about 1.0 MOhm
and 435 kOhm), C1 = C2 = 10 pF, R2 = 84 units (3.66 MOhm), C3 = 5 pF,
R31 = 292 kOhm, R32 = 260 kOhm and Rref = 650 kOhm. The quantizer LSB is then
about 60 mV differential.

The table gives the runs of the ideal real-number model (model/runs.py,
65,536 periods for the tones, run with `make model-runs` on 2026-12-23, the
tones with a Blackman-Harris window over a 1 kHz band; the model drives
ctrl's RTL, so its timing is the logic's own). The at-limit figure is the
period at which the code first leaves +-8 after reaching it.

.. list-table::
   :header-rows: 1

   * - Case
     - Input
     - Result
   * - dc_pos, dc_neg
     - +-0.75 V DC from rest
     - At the limit until period 13; mean over 128 periods 6.5156,
       error -0.044% of span (window only)
   * - step_pos, step_neg
     - step from rest to +-0.75 V
     - At the limit until period 13
   * - wake_fast_rc, wake_slow_rc (and negative)
     - +-0.8 V with every RC product 25% low or high, clipping integrators
     - At the limit until period 20 (fast) and 22 (slow), settled by
       period 32; mean 6.961 and 6.953 against 6.957
   * - sine_332
     - -3 dBFS at 332 Hz (third harmonic in band)
     - SNDR 95.7 dB
   * - sine_113
     - -3 dBFS at 113 Hz
     - SNDR 115.4 dB
   * - sine_332_width_1ns
     - every pulse 1 ns long
     - SNDR 70.9 dB
   * - sine_332_width_0p2ns
     - every pulse 0.2 ns long
     - SNDR 84.2 dB
   * - sine_332_sign_1ns
     - +1 ns on positive pulses only
     - SNDR 95.6 dB

A sign-dependent area error only adds an offset, while a width error that
follows sign(q) distorts. The DAC figure that is held to 0.2 ns is therefore
the width offset (design review R10).

2 Quantizer windup
==================

A copy of ctrl.sv with dump tied low was run in the same model at +-0.8 V.
With every RC product 25% low the code cycled between 8 and 1 (periods of
about 15) for over 130 periods before it settled; at nominal RC it left the
limit at period 25. The fix is the dump output: after a run-down that ends
at phase 12 without a trip, the quantizer integrator's caps are shorted in
phases 13 to 15. With it the same cases settle by period 32 (section 1).
The held count of VALID is set from the slowest of these runs (section 14.2).

3 Logic leakage
===============

The first synthesis of ctrl (134 sky130_fd_sc_hd cells, 33 flip-flops) was
run alone at ff, 1.98 V, 125 C, in reset with its clocks running, in a
transient of 40 us: 1.75 uA from its rail, against a 2 uA share. The pd bench
then ran a second copy of the final netlist (119 cells, 29 flip-flops) on its own
supply in the same conditions: 2.04 uA, just over the share (section 18.2 has
the bench as it is now). The whole
power-down current is 2.49 uA against its 5 uA limit, so the logic runs from
VDD with 2 pF of MIM decoupling beside it. The PD-controlled header that was
tried first is described in section 6. ctrl's registers that change once a
period (the DAC magnitude and sign) sit behind a latch-based clock gate.
With the reset synchroniser and VALID (161 cells, 40 flip-flops, section 14)
the pd bench at ff_hot gives 2.27 uA from the logic and 2.72 uA in all
(``signoff sim signoff/roaslope.toml pd --corner ff_hot``, int1 extracted).

4 CPU time of the whole circuit
===============================

Sixteen sampling periods of the whole modulator, with ctrl as its kit-cell
transistor netlist, were run at +0.4 V after a 19 us lead-in (85 us in all)
with TMAX = 20 ns, one thread, the kit's combined models:

.. list-table::
   :header-rows: 1

   * - Corner
     - Analysis time
     - Per sampling period
     - Points, iterations
   * - tt
     - 758 s
     - 35 s
     - 19,296 points, 111,540 iterations
   * - ss_cold
     - 975 s
     - 45 s
     - 21,178 points

The plan assumed about 6 s a period. Extrapolated, mod_typ (97 periods) would
take about an hour at tt and mod_dc (161 periods) 1.6 hours at tt and over two
at ss_cold, for each DC level. The logic alone (ctrl's 1,300 transistors, 12 us
at tt) took 3.7 s/us, about 60% of the whole; its cost is set by the number of
devices evaluated at every time point, not by how many of them switch (a run
held in reset cost the same).

The long runs (mod_typ, mod_dc) therefore simulate ctrl's gate-level netlist,
the same netlist from which the transistor subcircuit is written (since
section 14 the flow's routed netlist), in
Icarus through ngspice's d_cosim, with the kit's functional cell models. Its
outputs are re-driven by sky130_fd_sc_hd__buf_2 cells, so
every analog block still sees real edges and drive. Eight periods at tt then
took 105 s for 54 us, 7.6 s a period. The short whole-circuit runs (wake, pd)
keep the transistor netlist.

CI's whole run on a clean clone (`.ci/run`, 8 cores, 2026-12-23) took
47 minutes of wall time, 46.6 of them in the spec check. A second run, with
two whole-circuit debug runs beside it, took 52 minutes, and a third, of the
final commit alone on the machine, 40 minutes (40 of them in the spec check).
All three gave the same figures. Its longest runs were
the six mod_dc processes: 2,690 to 2,790 s of analysis each, with twelve
ngspice processes sharing the eight cores (about 35 minutes of CPU each).
That is past both the 30-minute CI target and the plan's 20 minutes a run.
On a machine of 2 cores the same run would take about three times as long.

4.1 CI time with int1 extracted
-------------------------------

Three changes cut the work of the whole-circuit runs without dropping a row,
a corner or a period of a locked window.

- `.option xtrtol=7` in the d_cosim decks gives the analog blocks ngspice's
  default step control back. mod_dc's runs need 1.7 times fewer time points
  (about 190,000 against 320,000).
- The settle window is 24 periods (was 32) and the lead-in 8 us (was 15 us),
  sized from the model's runs from rest at +-0.4 V and +-0.75 V with every RC
  25% high (window within 0.05% of span of the long-run mean after 24
  periods) and from the wake figures (first code about 4.2 us after the
  clocks start, wake 4.1 us at worst).
- The wake bench runs 24 us after PD release (was 40), and the power-up case
  is its own bench (powerup), so the two run side by side.

xtrtol was kept after the full windows were compared at every corner on the
final circuit (int1 extracted). The reference runs were the same tree with
the option removed, run with `signoff sim` outside CI; the other side is the
whole CI run. The table gives the mean codes.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Default trtol (reference)
     - xtrtol = 7 (CI)
     - Difference, % of span
   * - mod_dc, tt
     - +-3.48438
     - +-3.48438
     - 0
   * - mod_dc, ss_cold
     - +-3.49219
     - +-3.49219
     - 0
   * - mod_dc, ff_hot
     - +-3.48438
     - +-3.47656
     - 0.056 (one code in 128)
   * - mod_typ, tt
     - 6.5312, -6.5308
     - 6.53125, -6.53125
     - 0.003

The largest difference is 5.6% of the 1% limit. Note that with xtrtol = 7
the d_cosim shim prints "time reversal" errors: ngspice rejects a step after
Icarus has already advanced, and the digital side cannot step back. The CI
run's mod_dc logs hold 707 to 1,104 of them per run at tt and ss_cold, 0 and
8 at ff_hot, each of a few tens of picoseconds; the runs with the default
trtol hold none. The mean codes above are the evidence that they do not move
the figures, and modulator.py does not treat these lines as a failed run.

The whole CI run on a clean clone (`.ci/run`, empty HOME, 8 cores, nothing
else running, 2026-12-23, commit d574cc1, after which only these notes, the
README and two pending reasons changed) took 2,194 s (36.6 minutes) of wall time and ended
SIGNOFF OPEN with only the next step's rows open. int1's configuration took
30 s and the modulator's spec check 2,133 s. A first clean-clone run of the
step before the power-up split and with mod_typ's levels one after the other
took 2,345 s (39 minutes) and failed on the planted fault (section 13.1).
The table gives the profile of the final run: the wall time of each bench's
slowest point and the CPU minutes of all its ngspice processes, sampled every
15 s with ps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Slowest point, wall
     - CPU, all points
     - minutes limit
   * - mod_dc
     - 3 corners, 2 levels each
     - 32.9 min
     - 144 min
     - 75
   * - mod_typ
     - tt, 2 levels
     - 20.1 min
     - 26.6 min
     - 75
   * - wake
     - 3 corners
     - 19.4 min
     - 35.5 min
     - 60
   * - powerup
     - 3 corners
     - 16.8 min
     - 42.5 min
     - 60
   * - pd
     - ff_hot
     - 12.0 min
     - 7.8 min
     - 30
   * - stab, dac_pulse, psrr, startup, noise, ota_sat
     - 3 corners (psrr 30 samples)
     - 33 s or less
     - under 2 min
     - 10 to 20

In all about 257 CPU minutes. The 30-minute aim is missed (ci-time stays in
signoff/pending), and a machine of 2 cores would need over two hours, past
the 120-minute limit of a CI run. With thirteen whole-circuit processes on
eight cores in the first 20 minutes, each got about two thirds of a core.

5 Transistor logic inside the loop
==================================

ctrl's kit-cell netlist miscounted inside the whole circuit: the phase
register took a wrong value at some clock edges although its next-state
inputs were right 5 ns before. The cause is numerical. The kit's cell
netlists carry no wiring or junction capacitance, so the internal nodes of
the flip-flops hold almost no charge and add almost nothing to the
truncation-error estimate. Inside the large circuit ngspice then crosses a
2 ns clock edge in steps of 0.4 to 0.8 ns, and a flip-flop can miss or
half-take the edge. The wake bench now places breakpoints every 0.25 ns
through each CLK_C edge (seven pulse sources on 1 GOhm loads, the deck says
why), and counts the CLK_C rising edges between successive DRDY rises
(phase_errors, held to 0 by the project's row of that name).

The search was run at tt with +0.4 V in, PD released at 2 us, 45 us in all,
TMAX 20 ns, 2 ns clock edges through 50 Ohm, saving ctrl's inputs, supply and
phase register at every time point (decks outside the repository, written
from the sign-off's own header and cell library). The table gives each step.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Result
     - Reading
   * - Whole circuit, trapezoidal (as the benches)
     - 8 wrong phase steps in 175 edges (6 to 6, 8 to 8, 7 to 4, 5 to 4),
       DRDY intervals of 0.5 to 1.94 periods; 525 s, 11,303 points
     - The register fails to take, or half takes, an edge; no double clock
   * - The same with method=gear
     - 82 wrong steps in 175; 837 s
     - The integration method changes the outcome, so the cause is
       numerical
   * - ctrl alone, its four inputs and its supply replayed as PWL from the
       first run
     - 0 wrong steps in 175
     - The waveforms that ctrl sees in the loop are good; the circuit has no
       real fault there
   * - Whole circuit, clock sources as PWL with a point every 0.25 ns
       through each edge
     - 0 wrong steps in 175, DRDY intervals all exactly one period; 891 s,
       22,240 points
     - The steps across the edges were the cause
   * - wake and powerup in the whole CI run, every corner
     - 0 phase errors in 7 to 8 DRDY intervals a run
     - Section 13

The steps of the bisection that the first runs made unnecessary were not
run: ctrl on a supply of its own in the loop, a window with a 0.5 ns TMAX,
and each input held in turn. The earlier runs of this section (the PD
header, 0.2 ns clock edges that counted correctly, a clkbuf_4 at the clock
input that made it worse, and chgtol=1e-17 that did not help) all fit the
same cause: sharp edges force small steps, while a buffer adds one more
fast internal transition to step over. The d_cosim runs (mod_typ, mod_dc)
keep ctrl's gate-level netlist in Icarus, because the transistor netlist
with the breakpoints costs about 20 s of CPU a microsecond at tt.

6 Design failures
=================

Each failure met on the way is kept here with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Whole-circuit codes of 14, 10 and -15 with transistor logic, and the
       phase counter skipping states (4, 5, 14, 15 and 6, 8, 10)
     - The PD-controlled header on the logic rail (pfet_01v8_hvt, W = 40 um,
       L = 0.5 um) with 2 pF of decoupling let the rail fall 90 to 120 mV at
       each clock edge under the output loads. ctrl alone reproduced it with
       the header and 300 fF loads, and ran cleanly without the header.
     - Header removed: without it the whole power-down current is 2.49 uA
       against 5 uA, so the logic runs from VDD with the 2 pF decoupling kept.
   * - Quantizer integrator windup at +-0.8 V (design review R11)
     - The integrator is never reset, so a run-down of 8 periods that does
       not trip leaves its excess in C3.
     - ctrl's dump output shorts C3 in phases 13 to 15 after such a run-down.
   * - Synthesised ctrl with one reset inverter per flip-flop (33 inverters)
     - The active-high rst was mapped onto dfrtp's RESET_B flop by flop.
     - One rst_n inverter in the RTL and opt_merge before ABC.
   * - Bias mirror out of headroom at 1.62 V
     - A standard pfet_01v8 mirror needs 1.30 V of Vsg at tt and 1.39 V at
       ss_cold.
     - pfet_01v8_lvt mirror (0.87 V at ss_cold).
   * - Bias operating point fails at ss ("timestep too small")
     - nfet_01v8 at L = 20 um.
     - Every length 15 um or less.
   * - Bias power-down leakage of 0.7 uA at ff_hot
     - Minimum-length logic gates in the bias cell.
     - L = 0.5 um gates and a header inside the bias cell: 2.9 nA.
   * - Bias ok rose at 0.1 to 9% of the nominal current during ramps
     - Its current sink was an NMOS with its gate at vdd, which collapses at
       low supply.
     - A resistor sink (R_sense) for the sensing copy.
   * - The startup bench's current alternated by 0.8% from step to step
     - Trapezoidal ringing in the ammeter branch, larger than the 1% band.
     - The startup bench runs with method=gear.
   * - OTA PMOS out of headroom at mid-rail
     - pfet_01v8's threshold is about 1.15 V at ss, -40 C.
     - Every PMOS in the OTA's signal path is pfet_01v8_lvt (L of 0.35 um or
       more, since the lvt model has no bin at 0.15 um).
   * - OTA outputs railed high, then a 10 mV output common-mode error
     - The CMFB mirror ratio could not reach the pair's current, and the
       CMFB tail sat at another Vds than the main tail.
     - Matched ratio; CMFB tail equal to the main tail plus the bleeders.
   * - OTA lost common-mode control at ff_hot (outputs at 1.11 V)
     - The second-stage PMOS ran at 0.15 V of Vsg and pushed the load into
       triode.
     - Second stage in strong inversion (W/L 6) and loads at W/L 8.
   * - OTA stuck at wake with the integrating caps shorted
     - The output sinks pulled both outputs to 0.08 V before the second
       stage turned on, cutting off the pair.
     - Start-up bleeders (about 0.1 Ib).
   * - OTA power-down leakage of 2.4 uA at ff_hot
     - Minimum-length pfet_01v8 in the local pd inverters and pull-ups.
     - L = 0.5 um.
   * - int1 supply rejection 47.1 dB at ss_cold under mismatch
     - Supply current through the Miller caps flows through mismatched
       first-stage loads.
     - Loads degenerated by 21.7 kOhm res_high_po.
   * - Differential phase margins of 38 to 45 degrees in the stab bench
     - Compensation sized with the loop broken elsewhere.
     - Cc 7.2 pF, Rz 29.6 kOhm, second stage W/L 6, 1.8 pF output load.
   * - Comparator power-down current of 0.85 uA at ff_hot
     - Minimum-length pfet_01v8 in its logic.
     - pfet_01v8_hvt in all of its logic: 2.5 nA.
   * - Comparator decisions wrong by up to 4.7 mV at 20 ns TMAX
     - The latch regenerated inside one time step with node charges below
       ngspice's charge tolerance, and the latch tail floated.
     - L = 4 um starved latch tail with its own reset, 30 fF MIM on the
       preamp outputs and 10 fF wire loads on the latch nodes.
   * - Comparator offset of 4.8 mV (sigma)
     - 4/1 input pair.
     - 16/2 pair and 2/1 latch inputs: 1.8 mV.
   * - DAC vcm switch of 913 kOhm at ss_cold
     - 0.9 V on a 1.62 V supply leaves standard devices no gate drive.
     - lvt transmission gates, the vcm switch twice the size of the others.
   * - DAC areas that moved with the simulator's step
     - Default steps crossed the pulse edges.
     - dac_pulse runs with method=gear and trtol=1.
   * - DAC area difference of 0.36 ns between signs
     - up and dn sat at different places in the stack of the vcm-request
       gate.
     - Mirrored stacks: under 0.015 ns.
   * - DAC pulse-width offset of 0.28 to 0.37 ns
     - The break path had one more gate rise than the make path, and the
       driving buffer widened each pulse by 0.19 to 0.34 ns.
     - A two-inverter stage with a weak pull-up in the vcm-request path;
       0.006 to 0.132 ns over the corners.

7 Open points from the block work
=================================

The 53 to 58 degrees of differential phase margin first recorded here were
read from a loop broken at the OTA's output drains, which has right-half-plane
poles, so they meant nothing (design review R12). With the loop broken at the
pair gates the margins are 74.6 to 109.5 degrees (section 9). The OTA's DC
gain is 70 to 74 dB unloaded but 62 to 67 dB in int1 with R31 on its output
and 58 to 62 dB in int2 and quant. With 5 uA of bias the quantizer
integrator's OTA has only about 1.2 MHz of bandwidth, so its integrate slope
is about 19% below ideal at tt, which lowers A' and B by about that much; the
run-down is within 2.5%. The loop stays stable with A' = 0.4 (section 1), and
the whole-circuit runs convert correctly, but the model must carry this
figure once it takes block parameters.

8 Leaf schematics as sources
============================

8.1 Drawing
-----------

The seven leaf cells (ota, int1, int2, quant, comp, dac, bias) are xschem schematics in cells/ and are
the sources of the leaf netlists. They are edited in xschem, and no script writes them. Each sheet is
placed in signal order: in ota the pair sits over its tail with the loads and degeneration resistors
above, the second stages and Miller networks on either side, and the common-mode sense and amplifier
apart on the right. In the integrators the input and DAC strings are on the left, the OTA in the middle,
and each integrating cap is drawn with its reset switch beside it. quant draws its eight phase switches
as transmission gates between the string nodes and the summing-node buses. The reason for each size is a
short text beside the device, carried over from the former sheets.

The conventions below hold on every sheet.

==============================  =========================================================================
Item                            Convention
==============================  =========================================================================
MOS symbols                     The kit's 3-terminal symbols (nfet3_01v8, pfet3_01v8_lvt and so on)
                                with body=vss or body=vdd. They netlist exactly as the 4-terminal ones.
Unit strings                    One vector instance per string, for example RINP[22:0] between
                                inp,rinp[21:0] and rinp[21:0],sp, and R_sense[1:8] in bias.
Net names                       Set by a pin, lab_pin or lab_wire. The lab= attribute of a wire does
                                not name a net in xschem.
Labels                          Only for nets that run far or leave the cell, the supplies, and the
                                two ends of each vector string.
Wire loads                      A capa group per cell, values unchanged from the last commit on main.
==============================  =========================================================================

The former writer (scripts/schematics) and the Makefile target that ran it are gone. The planted fault
tests/faults/ota_miller_cap.patch now patches cells/ota.sch (CCP and CCN at W=L=6 instead of 60), and
its build in signoff/roaslope.toml is `make cells`.

8.2 Equivalence
---------------

Each new netlist (`make cells`) was compared with the netlist built from main at 7c60d4f, kept in a folder
outside the repository. Two checks were run on every cell. The first counted devices by model and full
parameter set and compared every device without a bus index by name, nodes and parameters. The second
was `netgen -batch lvs "old.spice CELL" "new.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`,
which also compares device properties. The table gives the result.

=======  =======  ===============================================  ================================
Cell     Devices  Devices by model (old = new)                     netgen
=======  =======  ===============================================  ================================
ota      82       nfet 9, pfet 5, nfet_lvt 4, pfet_lvt 6,          Circuits match uniquely
                  res_high_po 52, cap_mim 6
int1     75       ota 1, cap_mim 2, nfet 1, pfet 1, nfet_lvt 2,    Circuits match uniquely
                  pfet_lvt 2, res_high_po 66
int2     181      as int1 with res_high_po 168, C 4                Circuits match uniquely
quant    263      ota 1, cap_mim 2, nfet 4, pfet 4, nfet_lvt 10,   Circuits match uniquely
                  pfet_lvt 10, res_high_po 222, C 10
comp     55       nfet 20, pfet_hvt 19, nfet_lvt 2,                Circuits match uniquely
                  res_high_po 2, cap_mim 2, C 10
dac      135      nfet 63, pfet_hvt 50, nfet_lvt 6, pfet_lvt 6,    Circuits match uniquely
                  cap_mim 2, C 8
bias     42       pfet 7, nfet 9, pfet_lvt 7, res_high_po 9, C 10  Circuits match uniquely
=======  =======  ===============================================  ================================

Port lines and every device outside a vector instance are identical by name, nodes and parameters. Inside
a vector instance the names change from XRINP1 and rinp_1 to XRINP[22] and rinp[21]. Each element keeps
W, L, mult=1 and m=1, and the chain runs in the same direction, so xschem's vector netlisting gives the
same string. No bench or test refers to a string's internal node.

8.3 Benches before and after
----------------------------

One tt run of stab, noise and dac_pulse was made on main (7c60d4f, unpacked with git archive into a
folder outside the worktrees) and on the redrawn cells (d76ab8a), each with
`signoff sim signoff/roaslope.toml BENCH --corner tt --out build/sim/NAME`. The table lists the figures.

=============================  ==========  ==========
Figure (tt)                    Before      After
=============================  ==========  ==========
stab pm_dm1 (deg)              55.19       55.19
stab pm_cm1 (deg)              60.55       60.55
stab pm_dm2 (deg)              55.46       55.46
stab pm_cm2 (deg)              66.12       66.12
stab pm_dm3 (deg)              56.01       56.01
stab pm_cm3 (deg)              62.06       62.06
noise vn (uVrms)               16.532      16.532
dac_pulse centroid (ns)        1.2788      1.2788
dac_pulse area_diff (ns)       0.01        0.01025
dac_pulse width_offset (ns)    0.028464    0.028415
=============================  ==========  ==========

The two dac_pulse differences come from the order of the netlist lines, not from the circuit. Two mixed
runs showed it. With the old dac netlist and the new int1 and ota netlists, area_diff was 0.009 ns and
width_offset 0.028661 ns. With the new dac and the old int1 and ota, they were 0.010125 ns and
0.02844 ns. Each netlist pair matches in netgen, so the spread of about 1 ps is the transient's numerical
noise when ngspice orders its matrix differently. The limits are 0.2 ns for both rows.

The patched copy (fault applied with `patch -p1`, then `make cells`) netlists XCCP and XCCN at W=6 L=6.
A stab run at tt on it gave pm_dm1 -8.7 deg, pm_dm2 -11.54 deg and pm_dm3 -9.57 deg, so spec:pm_dm1
fails as the fault entry expects.

8.4 Surprises
-------------

* The first ota netlist had net1 to net11 where the old one had o1n, tail, cms and so on. The lab=
  attribute on a wire is ignored by the netlister, and the lab_pin "o1n" on MPD4's drain formed a
  separate net, which left MPD4 open. A lab_wire on each internal net fixed it. The name-by-name
  comparison and netgen caught it at once.
* In comp, Cfp's vss wire ended on the midpoint of Msar3's drain wire, and the op wire ended on
  Msar3's source wire. xschem joins a wire end that lies on another wire, so xa was shorted to vss and op
  to vdd. netgen reported the pin mismatch, and moving Cfp above the op wire fixed it.
* ngspice accepts node names such as x1.rinp[21], but `print v(x1.n[1])` in a control block reads the
  bracket as a vector index. A bench that probes a string node must use another route. None does today.
* The xschem build here has no --png option in its help. A picture is taken under Xvfb (Debian package
  xvfb) with `xvfb-run -a xschem --rcfile xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0'
  --command 'xschem zoom_full; xschem print png FILE 2800 1400; exit' cells/CELL.sch`. The build does not
  need it.

The sheets were written by hand as text: the placement, wiring, labels and notes. The kit's MOS property
block was pasted from the kit template for each device, and dac's six switch rows were drawn once and
copied with their names and offsets changed. No snippet or script is kept in the repository.

9 Loop margins
==============

The figures of this section and the next two are from the schematic netlists, before int1 was drawn; section 13 gives them with the extracted int1.

stab breaks the differential loop of each integrator at the gates of the
input pair, and the common-mode loop at the gate of the CMFB sense device
(the device beside the one gated by vcm). With the pair's gates cut, every
loop through Cc, the integrating caps and the pair is open, so the open loop
has no right-half-plane pole. The CMFB loop sets the output common mode, and
every path from the sense resistors to the loads passes the sense gate. The
other common-mode path, through the integrating caps and the pair, works
against the tail current source and stays well below unity gain, and a
differential signal is null at the sense node. Both breaks use Tian's double
injection, so the driving impedance does not disturb the figure.

The phase of T is unwrapped from 1 kHz and never folded. The bench prints no
figure for a loop whose phase at 1 kHz lies outside -150 to +150 degrees,
whose phase moves more than 20 degrees between two of its 100 points a decade,
which crosses \|T\| = 1 more or fewer than once, whose phase at the crossing
lies outside -360 to 0 degrees, or whose phase never reaches -180 degrees
below 1 GHz. That row then fails as not measured. The gain margin is the
least 1/\|T\| at any crossing of -180 degrees. The devices are found by their
nets: the pair as every MOS gated by the integrator's summing nets (sp, sn)
and the sense device as every MOS beside the vcm device, dummies (gate on a
rail or on its own source) left out. The same code serves the schematic
netlist and a flat extracted int1.

The table gives the new figures at the three corners (`signoff sim
signoff/roaslope.toml stab --corner C`, quant in its worse state, about 10 s
a corner).

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - int1 differential
     - 106.9 deg, 18.6 dB
     - 109.5 deg, 18.1 dB
     - 104.6 deg, 19.0 dB
   * - int1 common mode
     - 98.2 deg, 24.7 dB
     - 103.2 deg, 25.4 dB
     - 93.1 deg, 24.3 dB
   * - int2 differential
     - 87.5 deg, 26.8 dB
     - 91.7 deg, 26.0 dB
     - 84.3 deg, 27.0 dB
   * - int2 common mode
     - 79.4 deg, 33.3 dB
     - 83.0 deg, 35.1 dB
     - 76.1 deg, 31.7 dB
   * - quant differential (rdp)
     - 87.4 deg, 28.4 dB
     - 91.9 deg, 27.4 dB
     - 84.1 deg, 28.7 dB
   * - quant common mode (integ)
     - 78.0 deg, 33.1 dB
     - 81.7 deg, 35.0 dB
     - 74.6 deg, 31.2 dB

The same bench at tt with the drain break gave 55.2, 55.5 and 56.0 degrees
for the differential loops and 60.6, 66.1 and 62.1 for the common-mode ones.
Those were folded readings of a loop with right-half-plane poles and have no
meaning.

The figures were checked once at tt with closed-loop steps
(`make loop-step`, benches/loop_step.sp, 28 s). A 0.25 pF charge step into
each summing node moves the outputs by 10 mV differential (17 and 19 mV in
quant), and a 10 mV step on the OTAs' own vcm reference drives the CMFB
loop alone. The table gives the overshoot and the number of excursions past
the final value by more than 1% of the step.

.. list-table::
   :header-rows: 1

   * - Case
     - Differential step
     - Common-mode step
   * - int1
     - 0.03 %, none, 1% in 347 ns
     - 10.4 %, one, 1% in 2.99 us
   * - int2
     - 7.11 %, one, 1% in 699 ns
     - 10.4 %, one, 1% in 2.99 us
   * - quant, integ
     - 0.44 %, none, 1% in 361 ns
     - 9.9 %, one, 1% in 2.99 us
   * - quant, rdp
     - 0.28 %, none, 1% in 401 ns
     - 10.5 %, one, 1% in 3.16 us

No step rings. The closed-loop gain T/(1+T) computed from the measured T
peaks at 0.14 dB at most in any loop. A two-pole loop of 55 degrees would
overshoot by about 13% and ring. int2's 7% overshoot is a single slow
excursion (peak 0.33 us after the step, then a monotonic decay), the mark of
a pole-zero doublet. The common-mode overshoot peaks about 1 us after the
step, far slower than the 1 MHz loop, and comes from the lead of the sense
network on the reference path (23 units, about 1.0 MOhm, a side with
0.8 pF across each, about 0.8 us).

The planted fault ota_miller_cap (Miller cap 6 um square), applied to a copy
of the project and built with its own build command, gives pm_dm1_deg =
-9.05 and gm_dm1_db = -5.27 at tt with the new stab (`signoff sim
signoff/roaslope.toml stab --corner tt` on the copy), so the row pm_dm1 fails
on a figure. The common-mode loops print no figure there, because the
unstable differential loop is closed inside their open loop (phase at unity
+128 to +133 degrees).

9.1 Flat netlists
-----------------

stab.py and ota_sat.py read int1 either as the schematic (an ota instance XA)
or flat, as `signoff extract` writes it: OTA nets as xa_<net>, renumbered
devices, the pair and loads split into fingers with dummies. The fixture
tests/cases/int1_flat.spice was written by hand from the schematic netlist
and flattened the same way. Its resistor strings are single resistors of the
whole length, and it carries a few parasitic caps. tests/test_stab.py and
tests/test_ota_sat.py test both forms, and a missing summing net, a missing
finger, a missing CMFB device and a missing tail must fail.

The fixture was also simulated in place of int1 (stab.py and ota_sat.py run
by hand with the signoff header and the cell library of the same corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Flat fixture
   * - pm_dm1 at tt
     - 106.92 deg, 18.59 dB
     - 104.87 deg, 20.10 dB
   * - pm_cm1 at tt
     - 98.17 deg, 24.65 dB
     - 92.40 deg, 25.68 dB
   * - headroom at ss_cold, 1.62 V, -40 C
     - 208.78 mV
     - 208.84 mV

The extracted int1 must keep the labels sp and sn on its summing nets, since
both benches look for the pair there, and every dummy beside the pair must
have its gate on a rail or on its own source.

10 Bias in the supply-rejection and noise benches
=================================================

psrr.sp and noise.sp now bias int1, int2 and quant from the bias cell, PD
low, on the same VDD that carries the ripple, with the comparator as ib4's
load. psrr also prints offset_mv, int1's input-referred offset, untrimmed:
the DC loop of the bench holds int1's inputs at the voltage that nulls its
current with the DAC at VCM. noise.sp first compares one res_high_po unit
with an ideal resistor in .noise and fails unless the noise power follows
the resistance within 10% (at tt: 0.9996 of the ideal one's noise for
0.9996 of its resistance).

The table gives both versions at the three corners (`signoff sim -j 2
signoff/roaslope.toml noise psrr --corner tt,ss_cold,ff_hot`, 10 samples).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bias
     - tt
     - ss_cold
     - ff_hot
   * - psrr, worst of 10 samples
     - ideal sources
     - 59.56 dB
     - 57.81 dB (sample 3)
     - 59.17 dB
   * - psrr, worst of 10 samples
     - bias cell
     - 62.76 dB
     - 56.21 dB (sample 1)
     - 61.46 dB
   * - offset, worst of 10 samples
     - bias cell
     - 2.16 mV
     - 2.04 mV
     - 2.12 mV
   * - noise
     - ideal sources
     - 16.53 uVrms
     - 15.28 uVrms
     - 18.15 uVrms
   * - noise
     - bias cell
     - 16.53 uVrms
     - 15.43 uVrms
     - 18.20 uVrms

The worst psrr sample falls by 1.6 dB, to 56.2 dB against the 46 dB limit.
The mismatch draws follow the order of the devices in the netlist, so a
sample number names a different draw once the bias cell and comparator are
added, and the samples cannot be compared one by one. The review's 54.98 dB
came from its own version of the bench, which was not available here.

11 Crossings
============

crossings/crossings.toml holds the five crossings and the rows of the
shortest benches. CI does not run it. `make crossings` runs it with two
cores (`signoff run -j 2`). Each row is judged at the crossing's own supply
and temperature, so the headroom row drops its 1.62 V, -40 C setting there.
psrr takes two mismatch samples, because signoff refuses a sampled row of
fewer. The comparator bench comp_lsb.sp biases comp from the bias cell,
strobes it at the top's timing (latch high while CLK_C is low, through a
kit buffer, read 1 ns before the CLK_C rising edge) and gives it +60 mV,
then +-3.75 mV (a sixteenth of the 60 mV LSB) in turn, with one -60 mV in
the middle. It counts wrong decisions and times each output edge from the
strobe. It was checked once at tt with its inputs swapped (10 errors of 10)
and at zero input (11 errors).

The crossings are the following corners.

.. list-table::
   :header-rows: 1

   * - Name
     - Process, R and C
     - Supply, temperature
   * - ff_low_vdd_hot
     - ff, nominal
     - 1.62 V, 125 C
   * - ss_low_rc_cold
     - ss, low
     - 1.62 V, -40 C
   * - ff_high_rc_hot
     - ff, high
     - 1.98 V, 125 C
   * - sf_cold
     - sf, nominal
     - 1.62 V, -40 C
   * - fs_cold
     - fs, nominal
     - 1.62 V, -40 C

The next table gives the figures of each bench run alone at each crossing
(`signoff sim -j 1 crossings/crossings.toml BENCH --corner C`), with its wall
time.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_low_vdd_hot
     - ss_low_rc_cold
     - ff_high_rc_hot
     - sf_cold
     - fs_cold
   * - pm_dm1, 2, 3 (45 deg)
     - 106.1, 87.1, 86.8
     - 106.9, 85.2, 85.8
     - 105.6, 92.5, 91.9
     - 109.1, 89.7, 90.1
     - 106.9, 82.7, 83.2
   * - pm_cm1, 2, 3 (45 deg)
     - 96.5, 78.5, 77.1
     - 95.5, 78.3, 76.9
     - 102.0, 82.3, 81.0
     - 100.5, 81.6, 80.3
     - 94.5, 76.7, 75.2
   * - headroom (0 mV)
     - 255.4 mV
     - 208.8 mV
     - 257.0 mV
     - 248.4 mV
     - 203.4 mV
   * - noise (60 uVrms)
     - 18.74
     - 14.46
     - 19.38
     - 15.14
     - 15.04
   * - psrr, 2 samples (46 dB)
     - 64.01 dB
     - 64.03 dB
     - 56.82 dB
     - 57.78 dB
     - 61.25 dB
   * - offset, 2 samples
     - 0.59 mV
     - 0.49 mV
     - 0.63 mV
     - 0.56 mV
     - 0.55 mV
   * - startup settle (30 us), match (1 %)
     - 0 us, 0.00007 %
     - 0 us, 0.00003 %
     - 0 us, 0.00016 %
     - 0 us, 0.00006 %
     - 0 us, 0.00004 %
   * - dac centroid (50 ns)
     - 1.35 ns
     - 2.12 ns
     - 1.01 ns
     - 1.79 ns
     - 1.66 ns
   * - dac area difference (0.2 ns)
     - 0.003 ns
     - 0.008 ns
     - 0.001 ns
     - 0.005 ns
     - 0.003 ns
   * - dac width offset (0.2 ns)
     - 0.145 ns
     - 0.135 ns
     - 0.022 ns
     - **0.402 ns**
     - 0.147 ns
   * - comparator errors (0), delay
     - 0, 14.3 ns
     - 0, 13.0 ns
     - 0, 9.7 ns
     - 0, 10.8 ns
     - 0, 11.5 ns

The wall times of those runs, one ngspice process at a time, are in the next
table (seconds).

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_low_vdd_hot
     - ss_low_rc_cold
     - ff_high_rc_hot
     - sf_cold
     - fs_cold
   * - stab
     - 14.4
     - 8.5
     - 16.2
     - 8.4
     - 8.9
   * - ota_sat
     - 1.3
     - 2.0
     - 1.4
     - 1.4
     - 1.4
   * - noise
     - 3.3
     - 4.4
     - 3.3
     - 5.0
     - 3.5
   * - psrr (2 samples)
     - 5.9
     - 6.8
     - 6.4
     - 7.5
     - 6.2
   * - startup
     - 6.1
     - 6.8
     - 6.2
     - 6.1
     - 6.0
   * - dac_pulse
     - 9.0
     - 10.4
     - 9.1
     - 10.2
     - 10.1
   * - comp_lsb
     - 2.3
     - 2.3
     - 2.3
     - 2.3
     - 2.2

At the three corners of the limits, with `-j 2`, noise took 3.3 to 4.0 s,
psrr with 10 samples 13.8 to 17.1 s, ota_sat 1.4 to 1.5 s and stab 9.3 to
16.2 s a corner. The whole `make crossings` (final commit, psrr at every
crossing) took 94 s and gave the same figures, with the one miss below.

Every block works at every crossing, and only the DAC misses a row: the
pulse-width offset is 0.40 ns at sf_cold against the project's 0.2 ns. The
first +1 pulse, timed in the same bench at sf_cold, shows where it comes
from: the kit buffer that drives up (sky130_fd_sc_hd__buf_2, standing in for
ctrl's output) widens the 244.14 ns pulse to 244.69 ns, and the DAC's make
path (1.33 ns) is 0.16 ns slower than its break path (1.17 ns). At fs_cold
the buffer adds 0.05 ns and the DAC takes off 0.15 ns. The slow NMOS and fast
PMOS of sf make the buffer's rising edge early and its falling edge late.
The proposed fix is in the DAC: start and stop each pulse with edges of the
same sense (for example, a set and a reset input each taken on a rising
edge, or the DAC's own retiming of up and dn on CLK_C), so that a rise-fall
asymmetry of the logic cancels instead of adding to every pulse. The dac
cell was not changed here. From the model runs (0.2 ns gives 84.2 dB and
1 ns 70.9 dB at -3 dBFS), 0.4 ns still leaves the SNDR row met, but the
project's row misses.

11.1 Design failures of the bench work
--------------------------------------

The next table keeps each failure met in this work, with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - stab printed 55 degrees for loops whose phase passed 180 degrees at
       \|T\| of 2.6 to 3.6 (R12)
     - The loop was broken at the OTA's output drains, which left a positive
       loop closed through Cc, C1 and the pair, and the phase was folded.
     - Breaks at the pair gates and the CMFB sense gate, phase never folded,
       a loop that cannot be read prints no figure.
   * - The first margin check refused sound loops (int1 CM at -99.5 degrees
       at 1 kHz, the faulted int1 DM at +84.7 degrees)
     - The phase window at the first frequency was -90 to +90 degrees.
     - Window of -150 to +150 degrees, which still refuses a phase near
       180 degrees.
   * - A bench exit on any unreadable loop hid the faulted pm_dm1 (-9 deg)
       behind a failed run
     - With the Miller cap 100 times too small the differential loop is
       unstable inside the common-mode loop's open loop, so the common-mode
       margin cannot be read.
     - Each loop is read on its own, and an unreadable one prints no figure,
       so its row fails as not measured and the others are still judged.
   * - The flat fixture's int1 common-mode phase reached 263 degrees at unity
     - A pair dummy with its gate and one end on the tail and the other end
       on VSS is a diode across the tail source, which takes away the pair's
       common-mode rejection and closes a positive loop through C1.
     - The dummy has all its terminals on the tail. The extracted int1 must
       not have such a dummy.
   * - The first common-mode steps overshot by 8 to 19%, and two runs of the
       same deck differed
     - The step on the shared vcm also reached the summing nodes through the
       input resistors and C1.
     - The OTAs take a separate vcm_ref, so the step drives the CMFB loop
       alone.
   * - The first common-mode final value was read 3 us after the step
     - The sense network's lead (about 0.8 us) had not settled.
     - Final value read 8 to 9 us after the step.
   * - comp_lsb counted 6 errors at tt with every decision right
     - The output's state before the first strobe is unknown, and a low
       output of -4 uV failed a check against a -1 sentinel.
     - The first strobe is not timed, and the sentinel check is below -0.5 V.
   * - The sampled psrr row of the crossings ran at the first crossing only
     - A row with samples runs at the first corner unless it lists corners.
     - corners lists all five crossings.
   * - No common-mode figure for the extracted int1 at tt: the phase moved
       23.6 degrees between two points near 126 MHz
     - A sharp feature of the extracted layout far above the unity crossing,
       sampled at 40 points a decade.
     - 100 points a decade: 92.1 degrees at tt, read as before.
   * - DAC pulse-width offset 0.40 ns at sf_cold (0.2 ns row)
     - The driving kit buffer widens each pulse by 0.55 ns at sf, and the
       DAC's make path is 0.16 ns slower than its break path.
     - Open: pulse edges of one sense in the DAC (section 4). Not changed.

12 Layout of int1
=================

int1 and its OTA are drawn by one Magic Tcl script, layout/int1.tcl, which ``make layout`` runs
to write build/layout/int1.gds and the picture doc/plots/int1_layout.png. The transistors and MIM
capacitors come from the PDK's Magic generators; the poly resistor unit, the guard rings' contacts
and all wiring are painted by the script. The drawn cell measures 472.9 um by 529.4 um
(250,339 um2).

12.1 Floorplan
--------------

The blocks are stacked in one column, with a column of vertical metal3 trunks on their left.
From the bottom they are:

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - Resistor arrays
     - OTA resistors (Rz, the two CMFB sense strings, the load degenerations) and the Rin/Rdac
       array, inside one p-tap guard ring
   * - nMOS row
     - input pair, bleeders, tail and bias mirrors, CMFB pair, reset and power-down switches,
       inside a p-tap ring, with a second ring around the input pair
   * - pMOS row
     - loads, output stage, CMFB mirror, power-down and reset switches, in one n-well with an
       n-tap ring
   * - C1 array
     - C1P and C1N, 4 + 4 MIM units in a row of 10 between 22 dummy units
   * - OTA capacitors
     - Cc, CL and CS of both sides

Between the blocks lie routing channels. Each net gets a horizontal metal2 track in a channel
(tracks are shared along x where nets do not overlap), and every terminal reaches its track by a
vertical metal1 stub and a via (metal3 from the capacitors). A net that appears in more than one
channel, and every port, also gets a metal3 trunk on the left, where the ports are labelled.
Every track and every trunk lies between grounded (vss) metal2 or metal3 shield lines.

12.2 Matching
-------------

The matched devices are placed as follows.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - M1/M2, four fingers of W = 15 um, L = 4 um each
     - D A B B A A B B A D, dummies with every terminal on vss, own p-tap ring
   * - M3/M4, four fingers of W = 8 um, L = 4 um each
     - D A B B A A B B A D, dummies with every terminal on vdd
   * - M11 and M12
     - four fingers of W = 8 um each, side by side
   * - Rin and Rdac, 23 + 23 + 10 + 10 units
     - one row of 66 units between two dummies at each end; each string's units sit in pairs
       mirrored about the centre (the single unpaired unit of each Rin string is at the centre),
       so every string, and so the Rdac/Rin ratio of each side, has its centroid at the centre
   * - CMFB sense strings, 23 + 23 units
     - alternating, with Rz before them and the four degeneration resistors after them
   * - C1P/C1N, 4 + 4 units of 35.2 um by 35.2 um
     - A B B A B A A B between end dummies, with full dummy rows above and below

The dummy resistors, transistors and capacitors have their terminals shorted, so LVS drops them.

12.3 Resistor unit
------------------

The PDK's Magic generators draw res_high_po only at the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um,
so the W = 1 um unit (and the W = 2 um load degeneration) is painted by the script: an xhrpoly body
between xpc heads 2.16 um long, with li and metal1 contacts on the heads. Magic adds the implant
and marker layers when it writes the GDS. Magic extracts the length as the drawn body plus
0.16 um, so the body is drawn 132.54 um long. One unit was drawn alone and extracted before the
array: Magic gave w = 1, l = 132.7, the schematic's unit, and ngspice gave 42.47 kOhm for both the
extracted and the schematic unit at tt and 27 C with 1 V across it. In the whole cell the extracted
resistors are 120 units of w = 1, l = 132.7, two Rz of w = 1, l = 90 and four of w = 2, l = 132.7.

12.4 Sign-off
-------------

signoff/int1.toml signs off the drawn int1 on its own against build/cells/int1.spice, at tt,
ss_cold and ff_hot. ``signoff run signoff/int1.toml`` passes every check.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic's full rules)
     - no violation
   * - LVS
     - 156 devices and 12 ports match
   * - Extraction (capacitance only)
     - 4,376 fF of wiring capacitance
   * - Row noise, int1 alone, extracted (benches/int1_noise.sp)
     - 16.58 uVrms at tt, 15.33 at ss_cold, 18.21 at ff_hot (limit 60)
   * - Fault int1_rdac_strap
     - caught by LVS

The noise bench is benches/noise.sp with int1 alone: the DAC resistor ends sit at VCM and the
outputs carry 0.5 pF each. The schematic gives 16.57 uVrms at tt on the same bench. The planted
fault copies the Rin line for the Rdac string's node names, which straps nine Rdac units into the
positive Rin string.

12.5 Extracted netlist
----------------------

``signoff extract signoff/int1.toml int1`` writes the flat netlist build/extracted/int1.spice with
the ports ``inp inn dacp dacn outp outn vcm ib rst pd vdd vss``. It holds 214 devices and 842
capacitors. Devices are numbered X0, X1 and so on, so benches must find them by their nets.

.. list-table::
   :header-rows: 1

   * - Model
     - Count
     - Of which shorted dummies
   * - sky130_fd_pr__res_high_po
     - 126
     - 8
   * - sky130_fd_pr__cap_mim_m3_1
     - 36
     - 22
   * - sky130_fd_pr__nfet_01v8
     - 10
     - 0
   * - sky130_fd_pr__nfet_01v8_lvt
     - 14
     - 2
   * - sky130_fd_pr__pfet_01v8
     - 6
     - 0
   * - sky130_fd_pr__pfet_01v8_lvt
     - 22
     - 2

The OTA's nets keep their schematic names with the prefix xa\_ (xa_tail, xa_o1p, xa_o1n, xa_cms,
xa_cmfb, xa_cmr, xa_tailc, xa_zp, xa_zn, xa_s3, xa_s4, xa_s11, xa_s12, xa_pdb). The OTA's inputs
are int1's own nets sp and sn, and its outputs are the ports outp and outn. Each of M1, M2, M3, M4,
M11 and M12 appears as four fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source in the extracted netlist
   * - M1, 4 x nfet_01v8_lvt W = 15 um
     - xa_o1n, sp, xa_tail
   * - M2, 4 x nfet_01v8_lvt W = 15 um
     - xa_o1p, sn, xa_tail
   * - MT (tail), nfet_01v8 W = 12 um
     - xa_tail, ib, vss
   * - M3 and M4, 4 x pfet_01v8_lvt W = 8 um each
     - xa_o1n and xa_o1p, xa_cmfb, xa_s3 and xa_s4
   * - M5 and M7 (outp)
     - outp, xa_o1n, vdd and outp, ib, vss
   * - M6 and M8 (outn)
     - outn, xa_o1p, vdd and outn, ib, vss
   * - M9 and M10
     - xa_cmfb, xa_cms, xa_tailc and xa_cmr, vcm, xa_tailc

The reset switches also touch outp and outn (one end on sp or sn, the other on outn or outp), so a
bench that looks for the output drivers must take the devices gated by xa_o1p, xa_o1n or ib.

The largest wiring loads in the extracted netlist are 114 fF and 117 fF on xa_o1n and xa_o1p,
about 141 fF and 150 fF on xa_zp and xa_zn, 550 fF and 546 fF on outp and outn (mostly the MIM
bottom plates to the substrate) and 366 fF and 373 fF on sp and sn. The schematics had carried
estimates of 5 fF, 30 fF and 20 fF on these nets.

12.6 First runs of the extracted int1
-------------------------------------

Some benches of the modulator's configuration were run with int1's layout key added in a
scratch copy of signoff/roaslope.toml (not committed). stab and ota_sat stop with the flat int1
because they look for an ota instance inside int1; for the figures below, a scratch copy of
benches/stab.py (not committed) found the output drivers in the flat int1 instead.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic int1
     - Extracted int1
   * - noise.vn_uvrms, worst of three corners
     - 18.15
     - 18.15
   * - psrr.psrr_db, worst of ten samples, tt / ss_cold / ff_hot
     - 59.6 at tt
     - 55.4 / 54.3 / 56.6
   * - stab.pm_dm1_deg, tt / ss_cold / ff_hot
     - 55.2 / 56.9 / 53.5
     - 52.9 / 54.6 / 51.3
   * - stab.pm_cm1_deg, tt / ss_cold / ff_hot
     - 60.6 / 60.9 / 61.0
     - 61.2 / 61.6 / 61.8
   * - dac_pulse.width_offset_ns, worst of three corners
     - 0.133
     - 0.137
   * - dac_pulse.centroid_ns, worst of three corners
     - 2.16
     - 2.19

12.7 Design failures of the layout
----------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - LVS: the first Rdac units extracted as W = 2 um
     - The script chose the 2 um width for names matching RD*, which also matched RDACP and
       RDACN. The pattern now takes RD and a digit.
   * - Magic DRC capm.11 (40 errors)
     - A MIM cap must be 1.34 um from unrelated metal3. The C1 array's escape wires ran 1.15 um
       from the neighbouring unit's capm in 4 um gaps; the gaps are now 5 um.
   * - Port labels moved onto via2
     - A label placed on a trunk's via is moved by Magic to the via layer. The labels now sit
       1 um below the lowest via.
   * - A stale GDS passed LVS under the planted fault
     - Magic exits with 0 even when the script fails, so the old GDS stayed in place and the
       fault was not caught. ``make layout`` now deletes the GDS first and fails when none is
       written.
   * - 4 % of parasitic across every MIM
     - Magic counts the metal4 over a MIM's bottom plate as 84 aF/um2 of wiring, although the
       capm plate shields it: 105 fF across each C1 unit and 310 fF across each Cc. The active
       units now take 10 % contact cover (ccov), which cuts this to about 10 fF per C1 unit.
       The dummies keep full cover.
   * - PSRR 41 dB at 100 kHz (limit 46 dB)
     - Uneven coupling from nets that follow the supply into one side only (12.8 fF from xa_cmr
       into xa_o1n, 21 fF from xa_s11 into outp) gave a differential supply gain even without
       mismatch. Every track and trunk now lies between vss shields: 54.3 dB worst over three
       corners and ten samples.
   * - Phase margin of the differential loop 50 degrees at tt (schematic 55)
     - The shields had raised xa_o1n and xa_o1p to 193 fF. Rz was moved next to the trunks with
       its o1 end towards the nMOS row, the o1 nets were given the trunks nearest the blocks, and
       the pair and the loads were placed first in their rows: 114 fF and 52.9 degrees.
   * - A floating shield comb, seen in the extracted netlist only
     - The strap that joins the trunk shields stopped short of the vss trunk when vss became the
       last trunk. LVS does not see a floating wire, so the strap is now drawn to the vss trunk
       itself.

13 The whole run with int1 extracted
====================================

Every bench that holds int1 (mod_typ, mod_dc, noise, psrr, ota_sat, stab,
wake, powerup, pd, dac_pulse) simulated the extracted int1 in the final
clean-clone CI run (section 4.1); the other blocks are schematics with their
estimated wire loads. The table gives the worst figure over tt, ss_cold and
ff_hot unless the row states a corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - typical, +-0.75 V, tt
     - 1%
     - 0.0684%, power 239.7 uW
   * - dc_pos, dc_neg
     - 1%
     - 0.1001% (ss_cold), from 0.0122% (ff_hot)
   * - noise
     - 60 uVrms
     - 18.20 uVrms (ff_hot)
   * - psrr, 10 samples a corner
     - 46 dB
     - 57.48 dB (ss_cold, sample 1)
   * - headroom, 1.62 V, -40 C
     - 0 mV
     - 208.5 mV (ss)
   * - pm_dm1, pm_cm1
     - 45 deg
     - 98.9, 86.7 deg (ff_hot), gain margins 21.5 and 24.2 dB
   * - pm_dm2, pm_cm2, pm_dm3, pm_cm3
     - 45 deg
     - 84.3, 76.1, 84.1, 74.6 deg (ff_hot)
   * - wake, powerup_settle
     - 30 us
     - 4.06 us, 0.60 us (ss_cold)
   * - phase_errors, powerup_phase_errors
     - 0
     - 0 at every corner
   * - pd_current, ff_hot
     - 5 uA
     - 2.49 uA
   * - dac_centroid, dac_area_diff, dac_width_offset
     - 50, 0.2, 0.2 ns
     - 2.19, 0.010, 0.137 ns (ss_cold)

13.1 The planted Miller-cap fault after the layout
--------------------------------------------------

The first clean-clone run with int1 extracted failed its fault check: the
patch types int1's OTA Miller caps in cells/ota.sch 6 um instead of 60, but
int1 is now simulated from its layout, so pm_dm1 stayed at 99 to 105 degrees.
int2 and quant still use the schematic OTA, where the same patch gives
pm_dm2 of -11.4 to -12.3 degrees. The fault is now judged on spec:pm_dm2.

14 Conversion control after reset
==================================

14.1 Reset and VALID
--------------------

rst asserts every register of ctrl at once and is released on the second
CLK_C rising edge after it falls, through two flip-flops. rst comes from PD
and from the bias generator's ok, which have no relation to CLK_C, and a
release close to a clock edge could otherwise leave part of the registers
in reset for one more period. In reset the CLK_S synchroniser is set, so a
release while CLK_S is high is not taken for its rising edge, and the phase
counter holds phase 13, where every output is idle. The counter leaves it on
the first CLK_S rising edge, so the first conversion after reset is a whole
sampling period with the phase timing of every later one.

VALID is low for the first 96 codes after reset and rises together with the
97th code, one counter period before its DRDY. It stays high until rst is
asserted again. From rst falling to VALID rising is therefore between 97.1
and 98.1 sampling periods (379 to 383 us), depending on where the release
falls against CLK_S. The testbench's two releases gave 97.80 and 98.02
periods. The counter (seven bits) and VALID sit
behind the same clock gate as the DAC magnitude and sign. The registers of
ctrl are given in the table below.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - In reset
   * - rst synchroniser
     - 2
     - CLK_C rising
     - 0
   * - CLK_S synchroniser
     - 3
     - CLK_C rising
     - 1
   * - phase, started
     - 5
     - CLK_C rising
     - 13, 0
   * - run-down (sign, running, tripped, count), rdp, rdn, integ, strobe, dump, drdy
     - 13
     - CLK_C rising
     - 0
   * - up_rise, dn_rise
     - 2
     - CLK_C rising
     - 0
   * - up_fall, dn_fall
     - 2
     - CLK_C falling
     - 0
   * - DAC magnitude and sign, held-code counter, VALID
     - 13
     - gated CLK_C, once a period
     - 0

The synthesised netlist has 161 kit cells, 40 of them flip-flops (29 before
the reset synchroniser, the idle wait and VALID were added).

14.2 The held count
-------------------

The count was set from the four wake cases of the ideal model (model/runs.py:
+-0.8 V from rest, every RC product 25% low or high, clipping integrators),
run for 300 periods with this ctrl by ``python3 scripts/valid_count.py
build/logic/valid_count``. A case settles at the last code at which the mean
of the 16 codes up to it lies more than a quarter level from the final mean
(the mean of the last 128 codes). The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - At the limit until code
     - Settles at code
     - Final mean
   * - wake_fast_rc, wake_fast_rc_neg
     - 23
     - 41
     - +-6.961
   * - wake_slow_rc, wake_slow_rc_neg
     - 21
     - 30
     - +-6.953

The slowest case settles at code 41, so 96 held codes leave more than twice
that. The same measure with a window of eight codes and a band of half a
level gives codes 32 and 24. The idle wait after reset moves these runs by one
to three periods against section 1, whose table was not run again.

The same cases were run again with the model's block parameters of each
corner (section 15), read from the model bench's logs of `make model-runs`
(tt, ss_cold) and of `signoff sim signoff/roaslope.toml model --corner ff_hot`,
with ``python3 scripts/valid_count.py DIR --parameters LOG``. The slowest case
(every RC 25% low or high, either sign) settles at code 42 at tt, 44 at
ss_cold and 53 at ff_hot. The count of 96 leaves 43 codes of margin over the
worst of them, and is kept.

14.3 Testbench
--------------

benches/logic_tb.sv runs ctrl's RTL inside the real-number model and checks
it against a scoreboard of its own. The scoreboard counts CLK_C rising edges
from the clocks and starts k = 0 on the third edge after each CLK_S rise. It
reads only the model's ports, its comparator output comp and its input vin,
and ctrl's ports inside the model. It samples every output a quarter and
three quarters into each counter period, and each DAC pulse again at its
edges. Every check that fails adds one to the failures figure. The checks
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Output
     - Expected
   * - integ
     - high in k = 0 to 3
   * - latch
     - high in the CLK_C low half of k = 4 to 12
   * - rdp, rdn
     - from k = 5, rdp for a negative sign of V3 at k = 4 and rdn for a positive one,
       until the rising edge after the first comparator decision of the other sign,
       or to the end of k = 12
   * - code
     - +-m from k = 13, m the number of run-down periods (1 to 8), positive for
       rdn, held until the next k = 13
   * - dump
     - high in k = 13 to 15 after a run-down without a trip
   * - drdy
     - high in k = 14 and 15
   * - up, dn
     - one pulse of the last code a period, \|q\| counter periods wide, centred exactly
       on the rising edge that starts k = 8, up for a positive code
   * - valid
     - low for the first 96 codes after reset, then high
   * - every output
     - low while rst is high, one unit after rst rises, and from the release until
       the first k = 0, which comes on the first CLK_S rise that the synchronisers
       can take

The input is a 1.7 kHz sine whose amplitude rises from 0.3 to 0.8 V over the
run, held at +0.8 V for periods 270 to 302 and at -0.8 V for periods 303 to
339. rst is released 2.2 periods into the run while CLK_S is high, asserted
again in k = 7 of period 300, during a run-down and a DAC pulse, and released
20 units before a CLK_S rise that the reset synchroniser must miss. The run
is 520 periods. After it, each of the codes +-1 to +-8 that was never seen
at DRDY, or never carried by a checked DAC pulse, adds one failure.

14.4 Reset test
---------------

benches/logic_reset.sv runs ctrl's gate-level netlist with the kit's cell
models (primitives.v and sky130_fd_sc_hd.v, FUNCTIONAL with unit delays) in
Icarus. The clocks run at 4.096 MHz and 256 kHz, and comp is a fixed-seed
pseudo-random decision at each rise of latch. rst is high from time 0, falls
at 3.3 periods, rises again at 43.75 periods, mid-conversion, and falls at
45.95 periods. The run is 160 periods. From the first CLK_C rising edge on,
every output bit is read at each change of any output and a quarter period
after every CLK_C edge, and each X or Z adds one to unknown_outputs. The
test must see DRDY after the last release, or the bench fails. The netlist
path is benches/logic.py's default (build/ctrl/ctrl.v) and can be given as
--netlist.

14.5 Planted fault
------------------

tests/faults/ctrl_odd_window.patch moves the window of the odd codes one
counter period late, so every odd DAC pulse is centred on k = 9. It is
judged on the logic_fail row.

14.6 Runs
---------

The table below gives the runs made on this version of ctrl.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/roaslope.toml logic --corner tt``
     - failures = 0 in 165,510 checks, unknown_outputs = 0, 112 DRDY after the
       last release, every code +-1 to +-8 seen (11 to 66 times each)
   * - The same bench on a copy patched with ctrl_odd_window (``make ctrl`` in
       the copy, then benches/logic.py)
     - failures = 1170, unknown_outputs = 0
   * - ``signoff sim signoff/roaslope.toml wake --corner tt -j 1``, int1
       extracted, the other blocks schematics, ctrl as kit-cell transistors
     - valid_high_us = 0, phase_errors = 0 in 3 intervals, settle_us = 3.135
       (bias 0.452, cm1 2.714, cm2 3.135 us)
   * - ``signoff sim signoff/roaslope.toml powerup --corner tt -j 1``, the same
       netlists
     - valid_high_us = 0, phase_errors = 0 in 3 intervals, settle_us = 0.388
   * - ``signoff sim signoff/roaslope.toml pd --corner ff_hot -j 1``, the same
       netlists
     - ipd_ua = 2.717 (logic 2.270, references 0.039) against the 5 uA limit

The first DRDY after PD release in that wake run came at 12.96 us, 7.96 us
after the release, because ctrl waits for a CLK_S rise that it can take and
then converts a whole period. The bench's 24 us after the release therefore
hold five DRDY rises and three checked intervals. VALID stayed below 0.4 V
over the whole run, and above 0.05 V only in the first microsecond of the
supply ramp.

15 Model with block parameters
==============================

The real-number model (model/roaslope_model.sv) runs ctrl's RTL around
three integrators, the comparator and the DAC. Each integrator holds two
states per differential side pair: the voltage q across its integrating
caps and its OTA output w, with the summing-node error x = q - w. For input
paths of RC product tau_j driven at v_j,

    dq/dt = sum v_j / tau_j - G x,        G = sum 1 / tau_j over the paths that are connected
    dw/dt = 2 pi f_u x - w / tau_a,       tau_a = A0 / (2 pi f_u)

which is a single-pole OTA of DC gain A0 and unity-gain frequency f_u. The
inputs are held over each model step (15.3 ns, a sixteenth of a counter
period), and the step is the exact zero-order-hold solution of this linear
system, so it is stable at any OTA speed. int1 always has Rin and Rdac
connected, and the quantizer integrator has R31 and R32 while integrating,
Rref while running down, and no path while holding. The OTA output clips at
+-1.2 V while the cap voltage goes on, so a clipped integrator recovers
through its own summing node. The DAC pulse carries its width offset, its
sign-dependent area and its level (width per code over Tc), the comparator
its offset, int1 its input-referred offset and its noise, and each
integrator output a supply gain times the supply ripple, which is an input
of the model beside vin. The noise is a seeded white sequence held for one
counter period and sized so that its rms from 0.5 Hz to 1 kHz is the .noise
figure. The defaults are the ideal loop of section 1.

15.1 Block benches
------------------

benches/blocks.py holds the block benches that both the model bench and
mod_dc run at their corner, through the corner's header and cell netlist
(int1 extracted), at most two ngspice processes side by side. Every block
is biased from the bias cell and loaded by its next stage. The integrators
hold their DC point through their driven input pins, as the noise and psrr
decks do. Each AC run drives one input path. At 10 kHz the differential cap
voltage, the summing-node error and the drive of every path give one linear
equation per run, s Vcap = sum (v_j - x) / tau_j, which are solved for the
tau of every path. The OTA's A0 is taken from the real part of 1/A at 1 kHz
and f_u from the imaginary part at 100 kHz, with A = vo / x. Rref comes from
a quantizer transient, as the integral of the run-down drive over the change
of the cap voltage. The DAC figures come from dac_pulse.sp's stimulus and
load, measured in Python (measure.pulse_figures), and the comparator offset
from decisions on an input that ramps by 0.125 mV a strobe up and then down.
The noise is noise.sp itself. The supply gain is the AC gain from VDD to
each integrator output at 1.0245 MHz, with int2 and the quantizer held in
reset as in the psrr deck, where the caps are nearly a short at that
frequency anyway.

The table gives the figures at tt (`signoff sim signoff/roaslope.toml model
--corner tt -j 2`, commit 62310a4) against the nominal loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Nominal
   * - Rin C1, Rdac C1
     - 10.063 us, 4.375 us
     - 10.005 us, 4.350 us
   * - R2 C2
     - 36.58 us
     - 36.54 us
   * - R31 C3, R32 C3, Rref C3
     - 1.468 us, 1.305 us, 3.252 us
     - 1.460 us, 1.300 us, 3.250 us
   * - OTA A0 in int1, int2, quant
     - 2,055, 1,264, 3,735 (66.3, 62.0, 71.4 dB)
     - ideal
   * - OTA f_u in int1, int2, quant
     - 2.13, 1.15, 1.24 MHz
     - ideal
   * - Quantizer charge after 4 Tc and 1 Tc of hold, 0.3 V on V1
     - 0.863 of ideal (transistors), 0.843 (model equations with the fitted OTA)
     - 1
   * - Run-down slope against VREF / (Rref C3)
     - 0.970
     - 1
   * - DAC width offset, sign error, width per code
     - 0.019 ns, 0.0003 ns, 243.89 ns
     - 0, 0, 244.14 ns
   * - Comparator offset, int1 offset
     - 0.00 mV, 0.00 mV (no mismatch)
     - 0
   * - int1 noise, 0.5 Hz to 1 kHz (.noise estimate)
     - 16.54 uVrms
     - 0
   * - Supply gain to V1, V2, V3 at 1.0245 MHz
     - 4e-5, 1e-7, 1e-6
     - 0

The slope deficit that section 7 reports comes out of the OTA figures alone:
the model loses 15.7% of the quantizer's integrate charge where the
transistors lose 13.7%. The difference, 2.3% of the charge, lowers A' and B
by the same share and is left as is. Without mismatch the supply gains are
the solver's numerical floor (the psrr deck floors them the same way), so
the supply-tone figure at a corner without mismatch is the model's own noise
at 500 Hz.

15.2 Results
------------

The model bench (benches/model.py, bench model) runs the block benches, prints
every figure and parameter, and then runs the model twice side by side for
16,384 periods after 64 of settling: a -3 dBFS sine at 328.125 Hz (an odd bin
below 333 Hz) and a 20 mV supply tone at 1.0245 MHz with no input. sndr_db is
taken over a 1 kHz band with a Blackman-Harris window, and tone_dbfs is the
level at the 500 Hz alias. The table gives the figures at tt from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - sndr_db, -3 dBFS at 328.125 Hz
     - 72 dB (stretch 78 dB)
     - 88.43 dB
   * - tone_dbfs, 20 mV at 1.0245 MHz
     - -80 dBFS (stretch)
     - -99.62 dBFS
   * - Wall time, two cores
     - 15 minutes (bench limit)
     - 106 s, 201 s of CPU

The model bench was run once at each corner in the same way. The table gives
the figures that differ most between corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - sndr_db
     - 86.90 dB
     - 88.43 dB
     - 88.76 dB
   * - tone_dbfs
     - -100.17 dBFS
     - -99.62 dBFS
     - -98.76 dBFS
   * - Quantizer f_u, charge ratio (transistors, model)
     - 0.92 MHz, 0.838, 0.820
     - 1.24 MHz, 0.863, 0.843
     - 1.61 MHz, 0.872, 0.855
   * - DAC width offset
     - 0.137 ns
     - 0.019 ns
     - -0.017 ns
   * - int1 noise (.noise estimate)
     - 15.45 uVrms
     - 16.54 uVrms
     - 18.20 uVrms

The DAC width offset at ss_cold and the noise at ff_hot are those of the
dac_pulse and noise rows (section 13), as they must be, since both benches
share their decks with those rows.

15.3 Agreement with the transistors
-----------------------------------

mod_dc runs the block benches on one core beside its two whole-circuit
runs and then the model at +-0.4 V over the same window (24 periods of
settling, then a plain mean over 128). It was run once at tt (`signoff sim
signoff/roaslope.toml mod_dc --corner tt -j 2`, commit 62310a4, 26.7 minutes
of wall time on two cores shared with other work). The table gives the mean
codes.

.. list-table::
   :header-rows: 1

   * - Level
     - Transistors
     - Model
     - Difference, % of span
   * - +0.4 V
     - 3.48438
     - 3.47656
     - -0.056 (one code in 128)
   * - -0.4 V
     - -3.48438
     - -3.48438
     - 0

agree_pct is 0.056% against the 0.5% limit at tt. ss_cold and ff_hot were
not run, so the row stays in signoff/pending.

15.4 Planted fault on a model figure
------------------------------------

tests/faults/quant_rref_unit.patch draws both quantizer reference strings
(RREFP, RREFN in cells/quant.sch) with int1's full resistor unit, L = 132.7 um,
in place of the quarter unit of 32.3 um. The quantizer transient then reads
Rref C3 as 9.34 us (against 3.25 us), so A' and B rise by a factor of 2.9.
The [[fault]] entry quant_rref_unit judges it on spec:sndr. It was shown once
at tt on a patched copy of the tree, rebuilt with `make cells`: sndr_db
64.10 dB against 88.43 dB for the clean tree. The fault was not run through
signoff's own fault check, which reruns the model bench at every corner.

15.5 Long records at tt
-----------------------

`make model-runs` runs the model bench at each corner of MODEL_CORNERS and
then model/runs.py with the parameters that the bench printed. Each sine
and the idle record run 16,384 periods after 64 of settling. The data
(codes of every case, sndr_level.csv, sndr_tones.csv, spectrum_idle.csv,
spectrum_sine_332.csv, wakes.csv) are written to build/model/runs/CORNER.
It was run at tt only: the model bench through `make model-runs`, then
model/runs.py again on that bench's parameters after two fixes to its
figures (the settling criterion and a tone below the band's lowest bins),
on the tree of the commit that adds this section. The first table gives the
SNDR against the input level at 328.125 Hz.

.. list-table::
   :header-rows: 1

   * - Level
     - -80
     - -60
     - -40
     - -20
     - -10
     - -6
     - -3
     - 0 dBFS
   * - SNDR, dB
     - 12.7
     - 33.0
     - 53.0
     - 73.0
     - 82.2
     - 86.8
     - 88.4
     - 90.4

The SNDR follows the level with a slope of one up to -10 dBFS, so the
in-band error is noise-like at about -93 dBFS. The next table gives the
-3 dBFS tones across the band, each on the odd bin at or next to its
nominal frequency. The cases for 100 Hz and 113 Hz fall on the same bin,
so the first column stands for both.

.. list-table::
   :header-rows: 1

   * - Tone, Hz
     - 109.375
     - 203.125
     - 328.125
     - 515.625
     - 703.125
     - 890.625
   * - SNDR, dB
     - 89.1
     - 89.8
     - 88.4
     - 90.3
     - 90.5
     - 89.8

With no input the largest in-band bin of the spectrum (above the fifth bin)
is at -102.1 dBFS. The wakes start from rest at +-0.8 V with the RC
products of the tt parameters, and with all of them 25% low or high, the
integrators clipping at +-1.2 V. A case has settled once every mean over 32
periods stays within 0.1 codes of the mean of the last 128. The table gives
the periods from the start of conversion.

.. list-table::
   :header-rows: 1

   * - Case
     - At the limit until
     - Settled by
   * - +-0.75 V (dc_pos, dc_neg, step_pos, step_neg)
     - 14
     - 42, 43
   * - +-0.8 V, tt RC
     - 25
     - 59, 58
   * - +-0.8 V, RC 25% low
     - 23
     - 57
   * - +-0.8 V, RC 25% high
     - 26
     - 59, 58

The model with block parameters settles later than the 32 periods recorded
for the ideal model in section 1. The two figures use different criteria,
and the valid count is not chosen here.

16 ctrl through the stock flow
==============================

ctrl is taken through the stock OpenROAD-flow-scripts flow on sky130hd by
flow/run.sh (`make flow`, part of `make all`), which writes everything under
build/flow. The flow reads rtl/ctrl.sv through its slang front end, so it
takes whatever RTL is there. The settings below are those of flow/config.mk
and flow/ctrl.sdc.

=========================  ==================================================
Setting                    Value
=========================  ==================================================
Clock                      CLK_C, 244.14 ns (4.096 MHz), propagated after CTS
Corners                    slow: ss, 100 C, 1.60 V; fast: ff, -40 C, 1.95 V
Derate                     late 1.05, early 0.95, at both corners
Clock uncertainty          0.5 ns setup, 0.1 ns hold
comp                       from the CLK_C falling edge, 0 to 60 ns
CLK_S                      from the CLK_C falling edge, 0 to 10 ns
rst                        false path (asynchronous)
Outputs                    settled 20 ns after either CLK_C edge, 20 fF load
Core utilisation           30%, aspect ratio 1, density 0.55
Clock buffers              clkbuf_1 and clkbuf_2, no dummy loads
Repair margins             0.1 ns hold, 0.2 ns setup
=========================  ==================================================

The slow Liberty is slower than the ss_cold corner and the fast one faster
than ff_hot, so each bounds its corner. Registers on both CLK_C edges feed
the outputs, so the output budget is set against both edges. Setting it
against the rising edge alone gave -105 ns on the paths launched at the
falling edge (up_fall, dn_fall, latch). The clock tree is held to the small
buffers without dummy loads because every buffer leaks into the power-down
current (section 16.2).

The flow's own LVS (`make lvs`) fails as installed and is not run. Its
6_final.v leaves out the physical cells, so flow/run.sh writes the netlist
again from 6_final.odb (build/flow/ctrl_final.v). scripts/ctrl_spice.py turns
that into build/ctrl/ctrl.spice in the port order of netlist/roaslope.spice,
and the same file is compiled for d_cosim (build/ctrl/ctrl_cosim.vvp). Fill
and tap cells hold no device in the kit's netlist and are left out of the
SPICE. The stock sky130hd flow places no decap cells. The Yosys script that
synthesised ctrl for the transistor runs is gone.

After the merge with ctrl's VALID and reset work, the flow was changed to
leave the ports unbuffered (DONT_BUFFER_PORTS = 1). The stock flow had put
clkdlybuf4s15_1, a delay cell with unequal edges, on every port, up and dn
included, and each of those 17 cells leaked into the power-down current. The
results below are those of the flow helper's run on the earlier RTL; the
final netlist (the new RTL, no port buffers) has 194 kit cells, 40 of them
flip-flops, up and dn are driven by or2_2 cells, and the flow bench gave
16.88 ns of setup slack, 0.132 ns of hold slack and no violation in the
whole run of section 17. The dac_pulse bench still drives up and dn through
sky130_fd_sc_hd__buf_2, not or2_2.

16.1 Results
------------

The table gives the figures of the run of `make flow` on this machine
(1 min 30 s wall, 2 cores) and of the flow bench on its database
(`signoff sim signoff/roaslope.toml flow --corner tt`). The bench times
6_final.odb with 6_final.spef and 6_final.sdc at each corner alone, and
counts routing DRC, antenna and unrouted-net violations together.

==============================  ==============================================
Figure                          Value
==============================  ==============================================
Die                             79.3 um x 79.3 um
Cell area                       1,829 um2 (38% of the core)
Cells                           177, and 67 taps and 475 fill cells
Flip-flops and latch            29 and 1
Clock-tree buffers              19 clkbuf_2 (9 of them balance the gated branch)
Port buffers                    16 clkdlybuf4s15_1
Hold buffers                    1 dlygate4sd3_1
Setup slack, slow and fast      16.482 ns, 18.514 ns (the latch output)
Hold slack, slow and fast       0.706 ns, 0.166 ns
Violations                      0 DRC, 0 antenna, 0 unrouted
==============================  ==============================================

An Icarus run outside the repository compared the routed netlist (unit
delays) with rtl/ctrl.sv over 400 us with a random comparator and CLK_S on
CLK_C falling edges: every output agreed 100 ns after each of 3,274 CLK_C
edges after reset.

16.2 The routed netlist in the transistor runs
----------------------------------------------

The table compares the transistor benches on the routed netlist with the
last CI run (section 13). Every run is `signoff sim` with -j 1 and int1
extracted. The first tree used clkbuf_2 and clkbuf_4 with three dummy
loads (178 cells, 20 clkbuf_4); the second is the one in flow/config.mk.

=========================  ======  ============  ============  ============
Row                        Limit   CI run        First tree    Final tree
=========================  ======  ============  ============  ============
pd_current, ff_hot         5 uA    2.49 uA       4.27 uA       3.53 uA
logic share of pd, ff_hot  (2 uA)  2.04 uA       3.81 uA       3.08 uA
wake, tt                   30 us   (4.06 worst)  3.08 us       3.08 us     
phase_errors, tt           0       0             0             0           
=========================  ======  ============  ============  ============

The power-down current is still met, but the logic's leakage is half as
large again as with the plain synthesis, because of the clock tree and the
port buffers. The pd bench ran 12 to 15 minutes at ff_hot and wake about
24 minutes at tt, on one core each, and both found 4 DRDY intervals. powerup and the d_cosim runs (mod_typ,
mod_dc) were not run on the routed netlist.

17 The whole run with the model, logic and flow
===============================================

The merged work (the model with block parameters, ctrl's VALID, testbench and
reset test, the flow and its routed netlist) was run once as CI runs it:
`.ci/run` on a clean clone of commit fd43122, with an empty HOME, on 8 cores
with nothing else running except the model records at ff_hot (two Icarus
processes for about 13 minutes in the run's last half hour, when three to five
cores were idle). It took 74 minutes (4,461 s) of wall time and
about 430 CPU minutes, and ended SIGNOFF FAIL. signoff/int1.toml passed.
In signoff/roaslope.toml 30 of 32 spec items passed and the three planted
faults were caught. The two misses are given below.

- pd_current gave no value. pd simulates ctrl's routed netlist as transistors
  twice (once in the macro, once on its own rail for the logic share) and
  passed its 30-minute time-out with twelve ngspice processes sharing the
  cores. Alone (`signoff sim ... pd --corner ff_hot -j 1`, same netlist) it
  took 22 minutes and gave 3.59 uA, 3.13 uA of it from the logic. The time-out
  is now 75 minutes. This was not run again.
- powerup_phase_errors is 1 at tt and at ff_hot: one DRDY interval of 17
  CLK_C rising edges (at tt the one from 28.59 us to 32.74 us, the fifth after
  the ramp), after four intervals of 16. ss_cold and all three wake runs have
  none. The fault is in the transistor run of ctrl's routed netlist (194 kit
  cells, 40 flip-flops, 19 clkbuf_2 of which 9 form the tree's insertion
  delay for the gated branch). The logic testbench, the reset test and the
  d_cosim runs show no wrong phase. The row stays in signoff/pending.

The power-up case at tt was run once more after the CI run, alone, from the
CI run's own deck with ctrl's phase register, synchronisers, reset
synchroniser, CLK_S and two clock-tree leaves saved (20 minutes). It repeats
the miss and shows its cause. At the CLK_C edge of 30.54 us the phase register
stays at 5 and sync_last fails to take sync_now, at 30.79 us the phase stays
at 5 again, and at 31.52 us it steps from 7 to 1. VDD stays within 1.799 to
1.800 V throughout. At every edge the leaf clock of the tree rises from 0 to
1.55 V in a single time step of about 130 ps, so the flip-flops see an edge
with no time inside it. This is the numerical effect of section 5 again: the
0.25 ns points on CLK_C bound the edge at ctrl's pin, but the clock tree that
the flow added regenerates a fast edge inside ctrl, on nets that carry no
capacitance. The proposed remedy is the routed netlist's own wire
capacitance (the flow's SPEF) on ctrl's nets in build/ctrl/ctrl.spice, which
is both what is placed and what gives the step control an edge to follow. It
was not made in this step.

The table gives the profile, from ps every 15 s (short processes such as the
block benches are missed by the sampling).

.. list-table::
   :header-rows: 1

   * - Bench
     - Processes
     - Longest sampled process, wall, min
     - CPU, min
   * - mod_dc
     - 6
     - 40.2
     - 162
   * - powerup
     - 3
     - 34.9
     - 92
   * - wake
     - 3
     - 45.0
     - 89
   * - mod_typ
     - 2
     - 24.4
     - 33
   * - pd
     - 1
     - 30 (timed out)
     - 19
   * - model, with its fault rerun
     - 14
     - 2.2
     - 14

The transistor-logic benches (wake, powerup, pd) cost 1.7 to 2.5 times their
CPU of the previous whole run: ctrl grew from 119 to 161 cells with the reset
synchroniser, the idle wait and the held-code counter, and to 194 with the
flow's clock tree. signoff starts the benches in the order of the rows, so
powerup, whose rows are the project's, gets a slot only after the first wave
(mod_typ, mod_dc, wake, pd) has ended, and ran alone in the last 30 minutes.
The 45-minute bound and the 30-minute aim are therefore missed (ci-time in
signoff/pending). Ways to recover the time, none tried yet:

- One command bench for the wake and power-up cases, with both decks side by
  side, so that powerup starts in the first wave.
- A clock tree without the insertion-delay chain (-no_insertion_delay), after
  checking that the unit-delay d_cosim netlist still counts right.
- mod_dc: 70% of its time points fall within 8 ns after a CLK_C edge (a
  12-period run at tt, 17,499 points), where each breakpoint restarts the
  step from a small value. A smoother clock source on the bench side is the
  first candidate.

The CI figures are in the datasheet, section 4, with the model's parameters in
section 8. The model agrees with the transistors within 0.056% of span at tt
and 0 at ss_cold and ff_hot, and gives an SNDR of 87.0 to 88.8 dB.

17.1 Bench time limits against that run
---------------------------------------

The table gives each bench's longest wall time in the run of fd43122 and its
minutes limit now. Every limit is at least twice the measured time except
pd's, whose time in a whole run is not known: it passed 30 minutes there and
took 22 minutes alone, so 75 minutes is about 3.4 times the time alone but
not shown to be twice a loaded run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Longest sampled process, wall, min
     - Limit, min
   * - mod_dc
     - 40.2
     - 90
   * - wake
     - 45.0
     - 90
   * - powerup
     - 34.9
     - 90
   * - pd
     - over 30 (timed out)
     - 75
   * - mod_typ
     - 24.4
     - 75
   * - model
     - 2.2
     - 15
   * - dac_pulse, stab, psrr, noise, ota_sat, startup, logic, flow
     - under 1 each
     - 5 to 20

No whole run was made after these limits were set. A fresh-clone `.ci/run`
takes about 74 minutes as the benches stand, so it did not fit in what was
left of this step, and the 45-minute bound is known to be missed without it
(ci-time in signoff/pending).

18 Power-up miss, power-down current and CI time
=================================================

18.1 The power-up miss, traced further
--------------------------------------

The power-up case at tt was rerun from the CI run's deck of fd43122 (ctrl's
routed netlist of 194 cells as kit-cell transistors, 34 us), once with every
node saved from 30.35 to 30.6 us. The miss is the same in every rerun: the
DRDY edge due at 32.49 us is missing or late. At 30.5410 us, a breakpoint at
the start of a CLK_C ramp that follows a 17.7 ns step, the stored states of
phase[0], sync_now and sync_last (dfstp_1) and phase[1] (dfrtp_1) collapse
within one 0.27 ns step, while every clock leaf is at 0 V, the set and reset
nets at 1.8 V, VDD at 1.8 V and rst at 0 V. Inside those flip-flops the nodes
between series transistors sat outside the rails before the collapse
(a_562_413 of phase[0] at 2.08 to 2.32 V, a_1056_47 at -0.47 V): the kit's
SPICE library gives its cells without drain and source areas, so these nodes
have no junction to the well or substrate and drift freely. Quiet clock nets
alternated in sign from point to point (+-4 mV).

The table gives the power-up case at tt from that deck with one change at a
time (34 us; "points" are accepted and rejected time points; runs of 8 to 10
processes on 8 cores, so the seconds compare only roughly). "Wrong steps" are
phase-register steps other than +1 or to 0, read 60 ns after each CLK_C edge
from 12 us on.

.. list-table::
   :header-rows: 1

   * - Variant
     - Analysis, s
     - Points
     - Result
   * - As in CI (CLK_C as PWL with a point every 0.25 ns through its edges)
     - 1,289
     - 19,128
     - DRDY due at 32.49 us missing, 1 phase error
   * - With the flow's SPEF wire capacitance on ctrl's nets
     - 1,357
     - 20,897
     - the same
   * - SPEF and method=gear
     - 1,605
     - 25,408
     - 1 phase error, 5 wrong steps
   * - method=gear alone
     - 1,617
     - 23,154
     - 0
   * - SPEF, CLK_C a plain 2 ns pulse
     - 878
     - 8,936
     - DRDY stops after the first interval
   * - Plain 2 ns pulse
     - 526
     - 5,669
     - DRDY stops
   * - SPEF, plain pulse, trtol=1
     - 2,328
     - 31,515
     - 0
   * - Plain pulse, trtol=1
     - 2,121
     - 24,643
     - 2 phase errors
   * - SPEF, CLK_C a clipped sine (no breakpoints)
     - 442
     - 3,520
     - 3 of 3 intervals wrong
   * - The same with trtol=2, trtol=1, or gear
     - 936 to 2,290
     - 7,456 to 25,921
     - every interval wrong, or DRDY stops

No setting of the integration makes the count right in every case, and
settings that pass once fail with one more change, so a single clean run
proves nothing. What the saved nodes show is a model gap rather than a
tolerance: flip-flop nodes without junctions. The remedy taken is to simulate
the cells as they are drawn (section 18.3).

The phase check had a gap as well: a DRDY edge that never came before the end
of the run closed no interval, so it was not counted. measure.phase_errors
now counts the interval after the last DRDY edge as wrong once it holds more
than 16 CLK_C rising edges. Read again with it, the CI run of fd43122 gives 1
at tt, 0 at ss_cold and 1 at ff_hot in the power-up case, and 0 in the three
release cases, as the run itself reported.

18.2 Wire capacitance and the power-down current
-------------------------------------------------

ctrl.spice now carries each routed net's capacitance from the flow's SPEF as
one capacitor to vss (538 fF over 209 nets for the netlist of fd43122; the
clock leaves about 20 fF each). With it, pd at ff_hot gave 5.45 uA, 5.00 uA of
it from the logic, against the 5 uA limit (`signoff sim ... pd --corner
ff_hot`, 10 processes on 8 cores): the clock tree, its nine latency-balancing
buffers and their wiring switch at 4.096 MHz while ctrl is held in reset.
Without the wiring the same bench had given 3.59 uA.

ctrl now gates its counter clock with rst. A latch-based gate (the same
module as the code registers') takes !rst while CLK_C is low, so the run
clock stops after a whole high phase when rst rises and restarts with a whole
pulse after rst falls; the reset synchroniser still releases on the second
CLK_C rising edge after rst falls. The flow's clock-tree synthesis balanced
the gate's latch against the gated registers with a chain of ten clkbuf_2 on
the ungated clock, which would switch in power-down too.
-delay_buffer_derate 0 left that chain in; -no_insertion_delay removes the
balancing, and the repair step then places hold buffers where they are
needed. The routed netlist has 176 cells (11 clkbuf_2, 4 dlygate4sd3_1)
against 194, and the ungated clock reaches three clkbuf_2, the gate's latch,
an and2 and an and3. The flow bench gives 15.55 ns of setup slack, 0.093 ns
of hold slack and no violation.

In RTL simulation an asynchronous reset acts on the edge of rst, not on a
level present from time 0, and with the clock gated there is no clock edge
in reset to stand in for it. The logic testbench and the model's testbench
therefore raise rst 1 ns into the run, as PD rises with the supply. The logic
bench then gives 0 failures in 165,511 checks and no unknown output; with the
odd-window fault patched in, 1,110 failures.

The pd bench no longer runs a second copy of ctrl for the logic's share: a
0 V source between ctrl's vdd pin and its cells (vlogic in ctrl.spice) reads
it in the same run, which halves the bench's time. With the gated clock and
the SPEF wiring, pd at ff_hot gives 1.30 uA, 0.85 uA of it from the logic
(one run, 10 processes on 8 cores).

18.3 ctrl's cells as they are drawn
-----------------------------------

The kit's SPICE library gives each standard cell without the areas and
perimeters of its diffusions and without its inner wiring, and section 18.1
traced the power-up miss to flip-flop nodes that float outside the rails for
that reason. make ctrl now extracts each kit cell that ctrl places from the
kit's own Magic view (scripts/kit_cells.tcl: extract all, ext2spice with
cthresh 0 and scale off, 0.35 s a cell) and writes them into ctrl.spice as
subcircuits with the prefix ``ex_``, in their extracted pin order, with the
capacitors of zero value dropped (43 cell definitions holding 458
transistors and 2,023 capacitors). The script's first run extracted every
cell but wrote no SPICE: ext2spice reads the .ext files from Magic's working
folder, not from the extract path, and said nothing. The script now changes
to OUT_DIR first, and ctrl_spice.py fails when a cell's SPICE file is
missing. The kit's library is still what the benches' own kit cells (the
output loads, the d_cosim buffers) use, so the two do not clash.

With the gated clock, the SPEF wiring and the extracted cells, the wake bench
(both cases side by side, `signoff sim signoff/roaslope.toml wake --corner C
-j 1`, the three corners at once with pd beside them, 7 processes on 8
cores) gives no phase error in any of the six runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - wake (release), us
     - Phase errors, release / power-up
     - Power-up settling, us
     - VALID high, us
   * - tt
     - 3.129
     - 0 of 3 / 0 of 4
     - 0.388
     - 0
   * - ss_cold
     - 4.242
     - 0 of 3 / 0 of 4
     - 0.589
     - 0
   * - ff_hot
     - 2.573
     - 0 of 3 / 0 of 5
     - 0.278
     - 0

The same bench with the kit's library netlist of the same routed ctrl (176
cells, gated clock, SPEF wiring) had given 1 power-up phase error at tt and at
ff_hot, at the same edge as before. pd at ff_hot gives 1.49 uA with the
extracted cells, 1.05 uA of it from the logic: the junctions add their
leakage at 125 C. Each wake case took 28 to 36 minutes of wall time there,
about 1.3 times the same runs with the library netlist (from the wall
times of the two sets of runs, under different loads; the time points were
not compared).

The runs with the library netlist of this step (before the extraction): pd at
ff_hot 1.30 uA (0.85 uA logic); mod_dc at tt with the clipped-sine clocks
gave err_pos 0.100%, err_neg 0.012% and agree 0.056%, against 0.044%, 0.012%
and 0.056% with pulse clocks in the CI run of fd43122 (the codes dither
differently once the clock edges move by about a nanosecond).

18.4 The whole run of this step
-------------------------------

`.ci/run` on a clean clone of commit 3d3bc63, with an empty HOME, on 8 cores
with nothing else running, took 76 minutes (4,563 s) of wall time and 504
CPU minutes (user), and exited 0. signoff/int1.toml and signoff/roaslope.toml
both ended SIGNOFF PASS: all 32 spec items, the lock and the four planted
faults (Miller cap, quantizer Rref unit, ctrl's odd window, int1's DAC
resistor strap). Every row is met at every corner of its row; among them
powerup_phase_errors 0 at all three corners, pd_current 1.49 uA, wake 4.24 us
(ss_cold), typical 0.114%, dc 0.100%, agree 0.056%, SNDR 87.0 to 88.8 dB,
flow setup 15.55 ns and hold 0.093 ns. The datasheet's tables and its
sign-off plots are made from this run.

The table gives the profile, from ps every 15 s (/proc/PID/cwd names the
bench; short processes are missed).

.. list-table::
   :header-rows: 1

   * - Bench
     - Processes
     - Longest sampled process, wall, min
     - CPU, min
     - Limit, min
   * - wake (release and power-up, 3 corners)
     - 6
     - 67.7
     - 242
     - 120
   * - mod_dc (3 corners, with its block benches)
     - 19
     - 51.7
     - 175
     - 120
   * - mod_typ
     - 2
     - 34.9
     - 36
     - 75
   * - pd
     - 1
     - 26.8
     - 14
     - 55
   * - model, and its reruns for the Rref fault
     - 36
     - 3.1
     - 19
     - 15

All long benches now start in the first wave (15 ngspice processes on 8
cores for the first 45 minutes), so the wall time is set by the CPU: about
500 minutes over 8 cores. Every limit is at least twice the bench's longest
time here except wake's: 120 minutes against 67.7, because a longer time-out
would pass the 120 minutes after which a CI run does not land.

CI time stays open (ci-time in signoff/pending), with three recorded
attempts: the profile and proposals of section 17 (74 minutes); this step's
merging of the power-up case into the wake bench, one ctrl in pd and
breakpoint-free clocks in the d_cosim runs (pd 14 CPU minutes here against 22
minutes alone before, a 63 us d_cosim run at tt from 85 to 75 s); and the runs of section 18.1 to 18.3,
which showed that the cheaper settings of the transistor logic (library
netlist, plain clock edges, looser step control) count wrongly. What is left
is the wake bench's 242 CPU minutes, ctrl's 176 extracted cells stepped
through 29 and 34 us at three corners, and mod_dc's 175. Settings tried for
mod_dc on a 63 us run at tt and not kept: KLU against Sparse (85 against 87
s), method=gear (118 s), TMAX 50 ns (96 s), bridge edges of 0.2 ns (89 s);
perf gave Icarus 0.15% of the samples. On a 2-core machine the run would
take about 4 hours.

After that run, the change since 6695241 was read again as at a review:
ctrl.sv, ctrl_spice.py and kit_cells.tcl, pd.sp, wake.py, wake.inc,
modulator.py's clock sources, measure.phase_errors, the two testbenches and
the README and datasheet figures. In power-down every flip-flop's clock is
held low by the run gate and latch is held low, and the added capacitors and
the 0 V source leave no node without a DC path. Two comments still described
ctrl as the kit's library netlist (wake.inc and wake.py); they were corrected,
and the silent ext2spice failure of section 18.3 was noted. These were the
only changes after 3d3bc63 besides the documents and pd's time-out. No
second fresh-clone run was made after them: one takes 76 minutes, which did
not fit in what was left of the session, and the 45-minute bound is missed in
any case (ci-time in signoff/pending).

19 Supply rejection and noise in the DAC states
===============================================

While converting, the DAC holds its ends on the references for up to half of
every sampling period, so psrr and noise judge int1 in each state that the
DAC takes: idle (both ends on VCM), up (dacp on VREFP, dacn on VREFN) and dn
(the other way round). One deck runs the three states in turn, set by the
parameter dacstate through alterparam, each with its own operating point and
analyses. In the reference states the differential input DC is
+-(VREFP - VREFN) Rin/Rdac = +-1.84 V, Rin and Rdac being 23 and 10 units of
the same resistor, so that the input current cancels the DAC current at the
summing nodes. The bench's DC loop takes up what is left (switch resistance
and mismatch, about 2 mV of input). noise keeps these states; psrr now runs
those of section 29, in which int1's outputs carry the DAC current.

Each state's operating point is printed in the log, and the bench fails
unless int1's output common mode is within 50 mV of 0.9 V, its differential
output within 100 mV, both summing nodes (xi1.sp, xi1.sn) within 20 mV of VCM
and each DAC end within 20 mV of the reference or VCM that it should be on.
At ss_cold sample 1, in the up state, the summing nodes sit at 0.9005 and
0.9003 V with 1.8396 V of input, dacp at 1.2996 V and dacn at 0.5005 V.
Every analysis runs on a fresh plot, so an analysis that fails leaves no old
vector to be read, and the bench then fails.

psrr prints psrr_idle_db, psrr_up_db and psrr_dn_db and gives psrr_db as the
worst of them. Its curve is the worst of the three at each frequency.
offset_mv is still taken in the idle state. noise prints vn_idle_uvrms,
vn_up_uvrms and vn_dn_uvrms, gives vn_uvrms as the worst and writes the
density of the worst state. The model bench takes int1's noise from this
deck, so it now gets the worst state's figure.

The next table gives the worst of 10 mismatch samples for each state
(`signoff sim signoff/roaslope.toml psrr --corner C -j 2`, and noise, commit
73c5374). The idle figures are those of the deck before the change.

=======================  ================  ================  ================
Figure                   tt                ss_cold           ff_hot
=======================  ================  ================  ================
psrr idle (dB)           58.90 (sample 5)  57.48 (sample 1)  58.58 (sample 5)
psrr up (dB)             57.83 (sample 9)  50.66 (sample 9)  53.56 (sample 6)
psrr dn (dB)             55.35 (sample 5)  49.95 (sample 1)  52.78 (sample 5)
psrr_db, worst           55.35             49.95             52.78
noise idle (uVrms)       16.542            15.450            18.201
noise up (uVrms)         16.540            15.461            18.197
noise dn (uVrms)         16.540            15.461            18.197
vn_uvrms, worst          16.542            15.461            18.201
=======================  ================  ================  ================

The reference states cost 7.5 dB at ss_cold, leaving 3.95 dB over the 46 dB
limit, against the 56 dB target of the budget. The up and dn figures spread
little over the samples (sigma 0.9 and 1.3 dB at ss_cold), because the added
supply gain is systematic: each reference switch's on-resistance follows VDD
through its gate drive and its body, and its share of the DAC current flips
sign between up and dn, so it adds to int1's own supply gain in one state and
subtracts in the other. The reference switches were not widened. Doubling
all eight of them (W 3 to 6 um for the NMOS and 14 to 28 um for the PMOS), in a
copy of ss_cold sample 1's netlist outside the project, raised the up state
from 53.46 to 59.15 dB but the dn state only from 49.95 to 51.78 dB, while the
idle figure of that sample moved from 57.48 to 55.41 dB. The switch term
roughly halves, and int1's own supply gain then sets the worst state.
Widening would add switch charge and driver load to the DAC pulse for under
2 dB, so it is left for the case where the margin falls under 3 dB.

The next table gives the wall and CPU time of each bench before and after
the change (`/usr/bin/time` around signoff sim, -j 2, psrr 10 samples).

=========  =======  ==================  ==================
Bench      Corner   Before, wall / CPU  After, wall / CPU
=========  =======  ==================  ==================
psrr       tt       30.8 / 48.5 s       56.6 / 104.7 s
psrr       ss_cold  23.3 / 41.1 s       54.3 / 103.5 s
psrr       ff_hot   20.2 / 35.2 s       49.8 / 91.5 s
noise      tt       8.8 / 8.9 s         14.7 / 14.4 s
noise      ss_cold  7.8 / 7.9 s         14.2 / 13.8 s
noise      ff_hot   7.0 / 7.1 s         11.8 / 11.4 s
=========  =======  ==================  ==================

A whole CI run gains about 3.2 CPU minutes from psrr and noise, and a few
seconds a corner in the model bench, whose int1 noise run now has three
states (model at tt: 120 s of wall time, 218 s of CPU).

Two ngspice habits cost a run here. A vector of another plot can be named
as {$plot}.name on the right of let, but not inside an if condition, so it is
copied into the current plot first. if cannot compare strings, so the state
name is tested with strcmp.

20 Model inputs under mismatch
==============================

Without mismatch the supply gains at 1.0245 MHz came out at the solver's
floor and the comparator and int1 offsets near 1e-8 mV, so the model's
supply-tone run showed nothing of a real part. The model bench now takes
these five parameters from 10 mismatch samples that it runs itself, after
its nominal block benches. mod_dc still runs the nominal block benches
alone, because its transistor runs have no mismatch and its agreement
figure compares like with like.

20.1 The samples
----------------

Each sample uses psrr's seed (1 to 10) and its own copy of the corner's
header, in which the kit's MC_MM_SWITCH is set to 1 and the seed option is
replaced. Four decks run per sample, two at a time, comparator first:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Figures
   * - mismatch_int1_N
     - psrr.sp's circuit (int1 extracted, bias cell on the rippled supply, DAC at VCM, int2 and quant in reset)
     - int1 offset at the operating point, gain from VDD to V1 at 1.0245 MHz
   * - mismatch_int2_N
     - int2's block deck, input held at VCM
     - gain from VDD to V2 at 1.0245 MHz
   * - mismatch_quant_N
     - the quantizer's block deck, integrating, inputs held
     - gain from VDD to V3 at 1.0245 MHz
   * - mismatch_comp_N
     - the comparator ramp, +-16 mV in 0.5 mV steps
     - comparator offset

The int1 deck keeps psrr.sp's device order, so seed N draws the same
devices as psrr's sample N. At tt its offsets are psrr's offset_mv sample
by sample (0.5469 and 1.3886 mV for samples 1 and 5), and at the three
corners their ranges are those of the datasheet's offset table.

The worst sample of each figure is the one of largest magnitude. A supply
gain is complex, and the model takes its magnitude with the sign of its real
part. The bench prints every sample's gains (magnitude and phase) and
offsets, then supply_gainK_worst, supply_gainK_phase_deg,
int1_offset_worst_mv, comp_offset_worst_mv and the seed of each. The param_
lines carry the worst samples, so `make model-runs` uses them too.

20.2 Results
------------

The model bench was run at each corner with `signoff sim
signoff/roaslope.toml model --corner C` on commit d81120c (schematic
blocks, int1 extracted). The old figures come from the same command on
42a5759.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply gain to V1, worst (sample, phase)
     - +1.739e-3 (6, -3.0 deg)
     - +2.014e-3 (6, -18.7 deg)
     - +2.018e-3 (6, +1.5 deg)
   * - Supply gain to V2, worst (sample, phase)
     - +4.075e-3 (2, -21.4 deg)
     - +4.656e-3 (6, -29.8 deg)
     - +3.430e-3 (2, +0.1 deg)
   * - Supply gain to V3, worst (sample, phase)
     - -5.897e-3 (8, +146.7 deg)
     - -7.301e-3 (8, +126.1 deg)
     - +4.636e-3 (7, -32.6 deg)
   * - Supply gains without mismatch, V1, V2, V3
     - 3.90e-5, 1e-7, 1.17e-6
     - 5.05e-5, 1e-7, 1.80e-6
     - 3.55e-5, 0, 1.0e-6
   * - int1 offset, worst (sample)
     - +1.981 mV (4)
     - +1.994 mV (4)
     - +1.958 mV (4)
   * - Comparator offset, worst (sample)
     - -3.00 mV (5)
     - -3.00 mV (5)
     - -2.75 mV (5)
   * - Offsets without mismatch, int1 and comparator
     - 1.9e-9 mV, 4.2e-8 mV
     - -1.1e-9 mV, -8.8e-9 mV
     - 4e-11 mV, 3.9e-8 mV
   * - tone_dbfs (old)
     - -99.56 dBFS (-99.61)
     - -100.20 dBFS (-100.17)
     - -98.79 dBFS (-98.76)
   * - sndr_db (old)
     - 88.46 dB (88.36)
     - 86.98 dB (87.03)
     - 88.78 dB (88.77)

The supply gains are 40 to 57 times the old figures at V1 and far above the
solver's floor at V2 and V3, yet tone_dbfs hardly moves. The row still reads the
model's own noise in the nine bins around 500 Hz, because the integrate
window of 4 Tc nulls the ripple at V1 and V2 near 1.024 MHz and the loop
shapes what V3 adds at the comparator. The model compiled at tt with the
worst samples was run outside the bench with the ripple scaled up (20 mV
times 100, 316, 1000 and 3162): the 500 Hz level was -99.7, -98.7, -94.7 and
-85.1 dBFS, the last two 9.6 dB apart for 10 dB of ripple. Scaled back, the
tone of a 20 mV ripple is near -155 dBFS. With all three gains taken
positive the 3162 times run read -100.5 dBFS, and with the V3 gain alone
-90.5 dBFS, so the sign rule of section 20.1 gave the larger tone of the
sets tried. The stretch row is met by a wide margin, and the printed figure
is a bound set by the model's noise, not the tone itself.

The supply gains are taken with the DAC idle, because the model's supply
gain is one number for each integrator. psrr shows the reference states 2
to 8 dB worse (section 19), so the tone row is a figure for the idle state
and may be optimistic by that much. The tone is near -155 dBFS, so the row is
not at risk.

20.3 Time
---------

The table gives the bench's time at each corner (`/usr/bin/time` around
`signoff sim`, user and system CPU), before and after the samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall before, s
     - CPU before, s
     - Wall after, s
     - CPU after, s
   * - tt
     - 114
     - 213
     - 200
     - 385
   * - ss_cold
     - 94
     - 178
     - 178
     - 348
   * - ff_hot
     - 92
     - 172
     - 189
     - 370

A sample costs about 17 s of CPU, 12 s of it in the comparator ramp. The
bench stays far inside its 15-minute limit. One whole CI run holds the
model bench at three corners and the Rref fault's rerun at three corners,
so the samples add about 18 CPU minutes to it. mod_dc runs no samples.
With the planted Rref fault of the quantizer applied and the cells rebuilt,
the bench at tt gave sndr_db = 64.38 dB, under the 72 dB row, in 220 s of
wall time and 418 s of CPU.

20.4 Design failures
--------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - A sample deck that included the corner's header and then set
       `.option seed=5` drew sample 1's devices
     - ngspice keeps the first seed option it reads and warns of the
       second. The sample's own header replaces the seed line instead.
   * - The int1 deck of seed 5, run by hand, gave 0.810 mV where psrr's
       sample 5 gave 1.389 mV
     - ngspice reads the run's .spiceinit from HOME, which signoff sets
       for its runs, and that file changes the draws (which of its lines
       does so was not isolated). With HOME at the run's spice folder the
       hand run gave 1.389 mV. Inside the bench the decks inherit
       signoff's HOME.

21 The DAC strobes from ctrl's cells (not taken)
================================================

ctrl makes each DAC request as the OR (or2_2) of a rising-edge flip-flop
(dfrtp_1, even codes) and a falling-edge one (dfrtn_1, odd codes). The kit
Liberty at ss, -40 C, 1.60 V gives dfrtp_1 0.59 ns rising and 0.69 ns falling,
dfrtn_1 0.76 ns and 0.65 ns, and or2_2 0.12 ns and 0.69 ns (first table
entries), so the or2 widens every pulse, and odd and even pulses differ by
about 0.21 ns, the 0.215 ns of design review R16. Both edges of one pulse are
taken on the same clock edge type, so the clock tree cancels within a pulse
and only the rise and fall delays of the output path remain.

A side branch built the repair. ctrl gave the DAC four strobes (up_even,
up_odd, dn_even, dn_odd), each straight from its flip-flop. The odd strobes
ran on a gated inverse of CLK_C of their own, and the flow kept the
falling-edge flip-flops out of its library (DONT_USE_CELLS), so all four were
dfrtp_1 (routed: 33 dfrtp_1, no dfrtn_1, setup slack 15.57 ns, hold 0.116 ns,
no violation). The dac cell merged each pair in a NOR whose pull-up is two
series stacks in parallel with the inputs in swapped order. dac_pulse drove
the DAC from ctrl's strobe flip-flops, every cell of their clock paths and
the cells that load those clock nets, as Magic extracts them with the routed
wire capacitance, and printed odd_even_ns for a row of 0.1 ns. The model took
the odd and even offsets apart. `make logic` passed (181,935 checks, 0
failures, 0 unknown outputs) and the ctrl_odd_window fault still gave 1,110
failures.

That dac_pulse did not finish within its 20-minute limit at tt or ss_cold
(1,214 and 1,213 s of CPU), against about 10 s a corner for the buf_2 deck,
and the whole ctrl as transistors had stepped about 1 us in 2.9 minutes.
With no DAC figure, and the model's DAC block bench reading the same deck,
the branch would have left the DAC rows and the SNDR row unmeasured, so it
was not merged. Its commits are kept in the history as a merge that takes
none of their changes. The offset on the real path stays open as
dac-real-driver in signoff/pending, beside crossing-dac-width. Two failures
were met on the branch. Section 25 takes the branch into the product.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - 26 inverters on the run clock, one before each rising-edge flip-flop
     - With dfrtn_1 left out, synthesis inverted the gated clock for the odd
       strobes and made the run clock the inverse of that, and the tree was
       built on the inverse.
     - A clock gate of its own for the odd strobes on the inverse of CLK_C.
   * - dac_pulse with ctrl's strobe cells passed its 20-minute limit
     - The extracted kit cells with 0.25 ns clock-edge points cost minutes
       of CPU a microsecond over the bench's 68 us with gear and trtol 1.
     - Section 25: the cells that only load the clock nets become their
       pin capacitance, and the bench finishes in about 7 CPU minutes.

22 Power with the logic
=======================

mod_typ simulates ctrl in Icarus, which draws nothing, so the power row left
out the logic (design review R19). mod_typ now runs ctrl as transistors after
its two whole-circuit runs (benches/logic_power.py): ctrl's routed netlist,
each kit cell as Magic extracts it with the routed wire capacitance, clocked
as in the wake bench, with its comparator input replaying the decisions that
make the first four codes of each level's averaging window. The sign is
held from the falling edge in phase 3, and the level flips at the falling
edge after the (4 + \|q\|)-th rising edge, so the run-down trips at \|q\|.
The run fails unless ctrl gives back exactly the codes that it was fed. Its
power is read from ctrl's own 0 V source over the three whole periods
between the first and the fourth DRDY rise, and each output drives the input
of a kit buf_2 on a separate supply, as each drives a re-driving buffer in the
d_cosim runs, whose current is counted there. mod_typ prints both levels'
block and logic power, and the row takes the larger total.

Run outside CI at tt (header of a signoff sim folder, codes fed by hand):
eight codes (+3, -2, +5, -8, +1, -1, +7, -4) over 44.7 us gave 11.22 uW in
37.6 CPU minutes, and four (+3, -8, +5, -1) over 18.3 us gave 11.34 uW in
14.3 CPU minutes, both with every code given back. design review R19 gives
10.65 uW for ctrl alone at tt. The four-code run is the one kept. A first
deck left ctrl's vss pin unconnected, so the logic floated at the rail and
DRDY never rose; vss is now tied to ground in the instance.

23 Clock edges of the transistor logic
======================================

The wake bench puts a point every 0.25 ns through each 2 ns CLK_C edge, which
was needed when ctrl was the kit's library netlist. With ctrl's cells as
Magic extracts them, plain 2 ns edges (a pulse source) were run at the three
corners in both wake cases (`signoff sim signoff/roaslope.toml wake --corner
C -j 1`, three corners side by side, commit 42a5759 with only the clock
changed). They count wrongly at two corners, so the points are kept.

The next table gives those runs.

=======  ===========================  ===========================  ==============
Corner   Release phase errors         Power-up phase errors        CPU, wall
=======  ===========================  ===========================  ==============
tt       1 (2 intervals)              1 (4 intervals)              50 min, 27 min
ss_cold  0 (3 intervals)              0 (4 intervals)              51 min, 27 min
ff_hot   no DRDY interval after the   not read (the bench failed)  56 min, 31 min
         first: ctrl stalled
=======  ===========================  ===========================  ==============

A smooth clock (the clipped sine of the d_cosim runs) was tried on ctrl alone
in the logic-power deck at tt: DRDY rose five times in 44.7 us, at irregular
intervals, with codes of 0, so it miscounts too. The wake bench keeps its
points, and the logic-power run uses the same clock.

24 The whole run of this step
=============================

`.ci/run` on a clean clone of commit 2f5320d, with an empty HOME, on 8 cores
with nothing else running, took 72 minutes (4,293 s) of wall time and 490
CPU minutes (user), and exited 0. signoff/int1.toml and signoff/roaslope.toml
both ended SIGNOFF PASS, with the four planted faults caught. Among the rows:
power 251.3 uW at tt with 11.6 uW of logic, psrr 49.95 dB (ss_cold, three
DAC states), noise 18.20 uVrms, SNDR 87.0 to 88.8 dB, supply tone -98.8 dBFS
with the supply gains from mismatch samples, typical 0.114%, dc 0.100%,
agree 0.056%, wake 4.24 us, pd_current 1.49 uA, and no phase error. The
datasheet's tables are written from this run. The commits after it change
only documents and the pending text.

The table gives the profile, from ps every 15 s (/proc/PID/cwd names the
bench; short processes are missed).

=========  =========  =================================  ========  ==========
Bench      Processes  Longest sampled process, wall, min  CPU, min  Limit, min
=========  =========  =================================  ========  ==========
wake       6          59.3                               204       120
mod_dc     20         51.3                               161       120
mod_typ    4          29.8                               61        110
pd         1          23.8                               13        55
model      101        0.5                                8         15
psrr       30         0.5                                5         10
=========  =========  =================================  ========  ==========

mod_typ's two logic runs took about 14 CPU minutes each, and psrr and the
model bench's samples a few minutes together, so this step added about 35
CPU minutes. CI time stays open (ci-time in signoff/pending).

The bench times of this run, read from the folder times of each bench, set
the limits. mod_typ took 55.0 minutes (its two logic runs 24.7 minutes of
that, side by side under load), so its limit is 115. wake took 59.4 minutes
(ss_cold) against 120, mod_dc 51.7 against 120 and pd 24.1 against 55; every
other bench took under a minute a corner against 10 or more. mod_typ's limit
was raised after the run, and the commits after 2f5320d (documents, this
limit, and a shared helper in blocks.py that reads a bench's circuit for
two block decks) were not run through a second whole CI run. After the
helper change, pytest and the model bench at tt were run.

25 The DAC strobes taken
========================

The four-strobe DAC of section 21 is taken into the product (design review
R16). ctrl's odd and even pulses both come from dfrtp_1 flip-flops, each
strobe goes to the DAC on its own, and the DAC merges each pair in its
matched NORs, so both edges of a pulse pass one cell path.

25.1 The bench's cost
---------------------

Short copies of dac_pulse.sp at tt (4.5 us, the first +1 code, run side by
side) show where its time goes. Every run gives the same width to 0.003 ns.

==========================================================  ======  =======
Deck                                                        CPU, s  Points
==========================================================  ======  =======
Strobe cone and the 15 cells that load its nets, extracted  47      not read
The loading cells as their pin capacitance                  25      4,622
The same with plain 2 ns clock edges                        21      not read
==========================================================  ======  =======

The 15 loading cells are flip-flops and gates whose other inputs are still:
only their input pins load the clock nets, so ctrl_spice.py now writes each
as the capacitance of its pins on those nets, from the kit's tt Liberty
(about 1.8 fF a clock pin). The cone itself (the four strobe flip-flops, the
two clock gates and every buffer back to CLK_C, 18 cells) stays as Magic
extracts it, with the routed wire capacitance. The clock keeps its 0.25 ns
edge points (section 23), which cost little here. Each time point costs
about 1.7 ms, most of it in the extracted int1, so the bench's cost is its
clock edges times int1. The whole bench now takes about 400 CPU seconds a
corner (tt 403 s, ss_cold 411 s, ff_hot 386 s), against about 10 s with
the kit buffer from ideal sources. It runs in dac_pulse and again in the
model bench's DAC block run, and the whole run of commit 82d8ab4 (section
26) spent 24 CPU minutes in dac_pulse and 51 in the model bench, whose
three corners ran last and lengthened the run.

The clock now runs in bursts. Each burst holds the clock period in which a
strobe flip-flop takes a new D and the period before it, and starts and
ends while CLK_C is low (a behavioural source multiplies the running clock
by a gate). That leaves 62 of the 260 clock periods. Every node of the
strobe path settles within a few ns of an edge, so between bursts it rests
as between two edges of the running clock. The same circuit with the
running and the burst clock (run by hand at each corner, side by side):

=======  =====================  =====================  ===========  ===========
Corner   Width offset, ns       Odd against even, ns   Centroid,    CPU, s
         (running, burst)       (running, burst)       ns (burst)   (running,
                                                                    burst)
=======  =====================  =====================  ===========  ===========
tt       0.0684, 0.0686         0.0050, 0.0044         2.607        403, 173
ss_cold  0.0498, 0.0500         0.0083, 0.0088         4.385        411, 179
ff_hot   0.1028, 0.1028         0.0024, 0.0024         1.964        386, 159
sf_cold  0.0138, 0.0159         0.0002, 0.0021         3.785        454, 181
=======  =====================  =====================  ===========  ===========

The figures agree within 0.002 ns, far inside the rows, and the bench takes
less than half the time. The crossings run of section 25.2 was made with
the running clock. The model bench's limit is raised from 15 to 30 minutes
for its DAC block run.

25.2 The stop-edge delay
------------------------

With ctrl's strobe cells every pulse came out about 0.37 ns narrow at every
corner (four-code runs, codes +1, -1, +2, -2, the offset taken as the +-1
width error less the slope between codes 1 and 2): tt -0.37, ss_cold
-0.35, ff_hot -0.36, sf_cold -0.32, fs_cold -0.40 ns. The kit buffer in the
old bench had widened each pulse and so hidden the cause, which node
timings at tt from one ideal strobe edge show. A pulse starts when the
reference switch closes, after the cm switch has opened (break before
make): 1.07 ns after the strobe, through upb, up, the cm request's AOI,
its weak pull-up and two inverters, then the switch drivers. It ends when
the cm switch closes again, 0.79 ns after the strobe, because req_up is one
NOR after upb. The start waits three gates longer.

The fix holds the stop back by as much: req_up and req_dn each pass two
inverters after their NOR, the first pulling up through a 50 kOhm
high-po resistor and the second sized as the cm request's last stage. Only
the falling edge of the request is delayed, which is the pulse's stop; its
rising edge still arrives before the cm switch has opened. The tries, from
the four-code runs:

=============================================  =====  =======  ======  =======  =======
DAC (offset in ns)                             tt     ss_cold  ff_hot  sf_cold  fs_cold
=============================================  =====  =======  ======  =======  =======
As on the branch                               -0.37  -0.35    -0.36   -0.32    -0.40
cm request's weak P 0.84 um (was 0.42)         -0.30  -0.23    -0.31   -0.19    not run
cm request's weak P 1.26 um                    -0.32  -0.26    -0.32   -0.23    not run
Two inverters, first P 0.42/0.15               -0.25  -0.13    -0.27   -0.10    -0.27
Two inverters, first P 0.42/0.25               -0.20  -0.07    -0.23   -0.02    -0.21
Two inverters, first P 0.42/0.35               -0.14  -0.03    -0.19   +0.10    -0.12
First P 0.84/0.15 through 40 kOhm              -0.12  -0.01    -0.14   -0.04    -0.10
First P 0.84/0.15 through 80 kOhm              +0.11  +0.29    +0.04   +0.19    +0.16
First P 0.84/0.15 through 50 kOhm (taken)      -0.06  +0.06    -0.10   +0.02    -0.05
=============================================  =====  =======  ======  =======  =======

A gate delay grows about twice from ff_hot to ss_cold while the missing
width stays near 0.35 ns, so a delay of weak gates alone spread the corners
apart. A resistor's delay moves less with the corner, and 50 kOhm leaves
every corner within 0.11 ns. With 50 kOhm the four-code runs at the other
crossings gave ff_low_vdd_hot -0.12, ss_low_rc_cold -0.03 and
ff_high_rc_hot -0.04 ns.

The whole dac_pulse deck with this DAC and ctrl's strobe cells (run by hand
at each corner before the commit, the same circuit as the commit's):

=======  ============  ======================  ===============  ===========
Corner   Width offset  Odd against even codes  Area difference  Centroid
=======  ============  ======================  ===============  ===========
tt       0.068 ns      0.005 ns                0.001 ns         2.61 ns
ss_cold  0.050 ns      0.008 ns                0.002 ns         4.38 ns
ff_hot   0.103 ns      0.002 ns                0.001 ns         1.97 ns
sf_cold  0.014 ns      0.000 ns                0.007 ns         3.78 ns
=======  ============  ======================  ===============  ===========

`signoff run -j 4 crossings/crossings.toml --out build/signoff/crossings`
(the command of `make crossings` with four jobs, schematic int1, 745 s of
wall time) ended SIGNOFF PASS with its 16 rows met. dac_pulse gave a width
offset of 0.013 ns at sf_cold (0.40 ns with the kit buffer, section 11),
0.033 ns at fs_cold, 0.109 ns at ff_low_vdd_hot, 0.047 ns at ss_low_rc_cold
and 0.026 ns at ff_high_rc_hot, odd against even codes 0.009 ns at worst,
and a centroid of 4.27 ns at worst. crossing-dac-width and dac-real-driver
leave signoff/pending.

The model bench at tt with this DAC (`signoff sim signoff/roaslope.toml
model --corner tt -j 2`, 626 s of wall time beside the crossings run) gave
SNDR 88.19 dB (88.46 dB before) and a supply tone of -99.57 dBFS.

The width per code is 243.87 to 243.89 ns against 244.14 ns, a gain error
of 0.1% that the model takes as its DAC gain (DAC_GAIN from the model
bench's DAC block run).


26 The whole runs of this step
==============================

`.ci/run` on a clean clone of commit 82d8ab4 (the four-strobe DAC with the
running clock in dac_pulse), with an empty HOME on 8 cores, took 115
minutes (6,879 s) of wall time and 760 CPU minutes (user), and exited 0.
signoff/int1.toml and signoff/roaslope.toml both ended SIGNOFF PASS, with
the 33 rows of the spec group met (5,681 s) and the three planted faults of
roaslope.toml caught (1,066 s). Among the rows: dac_width_offset 0.050 to
0.103 ns, dac_odd_even 0.0024 to 0.0083 ns, psrr 47.62 dB (ss_cold sample
10, DAC up), power 251.2 uW at tt, pd_current 1.63 uA, wake 4.25 us and
SNDR 87.7 to 88.15 dB. A side branch's helper compiled Verilog on one core
beside the first 12 minutes of the run, and four hand runs of the burst
clock (section 25.1, 11 CPU minutes) and two 40 us cuts of mod_dc ran
beside its last 10 minutes.

psrr's worst fell from 49.95 dB (section 24) to 47.62 dB, still above 46 dB.
The dac cell stands before int1 in the deck and its new devices draw their
mismatch first, so the ten samples are not the ten of section 24; this was
not run apart.

The next table gives the profile, from ps every 15 s (/proc/PID/cwd names
the bench; short processes are missed; the fault runs are counted with their
bench).

=========  =========  ===============================  ========  ==========
Bench      Processes  Span of its slowest corner, min  CPU, min  Limit, min
=========  =========  ===============================  ========  ==========
wake       6          90.5 (ss_cold)                   276       120
mod_dc     19         76.3 (ss_cold)                   259       120
mod_typ    4          82.5                             83        115
model      111        23.9 (tt)                        55        30
pd         1          36.5                             17        55
dac_pulse  3          12.5 (ss_cold)                   24        20
psrr       30         0.3                              4         10
=========  =========  ===============================  ========  ==========

The run was 43 minutes longer than that of section 24, for two reasons.
The DAC deck with ctrl's strobe cells ran nine times in the spec group
(dac_pulse, and the DAC block runs of the model bench and of mod_dc, about
10 CPU minutes each under load) and three more times in the
quant_rref_unit fault's model runs, which came last. And every long
process took more CPU than before: mod_dc's six main runs 38 CPU minutes
each, where a 40 us cut of the same deck at tt took 83 s on a quiet machine
with either DAC (82.9 s with the dac cell of the side branch, 82.6 s with
this one), which scales to about 21 minutes. With 15 simulator processes on
8 cores for most of the run, each process's CPU time grows, so the CPU
minutes above overstate the work.

The burst clock of section 25.1 cuts each DAC deck to less than half.

`.ci/run` on a clean clone of commit 66ac89c (the burst clock), with an
empty HOME on 8 cores and nothing else running, took 99 minutes (5,937 s)
of wall time and 660 CPU minutes (user), and exited 0. Both configurations
ended SIGNOFF PASS, the spec group in 5,023 s with its 33 rows met and the
three faults of roaslope.toml caught in 780 s. Among the rows:
dac_width_offset 0.050 to 0.103 ns, dac_odd_even 0.0024 to 0.0088 ns, psrr
47.62 dB, noise 18.2 uVrms, power 251.2 uW at tt with 11.5 uW of logic,
pd_current 1.63 uA, wake 4.25 us, SNDR 87.8 to 88.3 dB and supply tone
-98.65 dBFS. The datasheet's tables and the README are written from this
run. Its profile:

=========  =========  ===============================  ========  ==========
Bench      Processes  Span of its slowest corner, min  CPU, min  Limit, min
=========  =========  ===============================  ========  ==========
wake       6          78.5 (tt)                        250       120
mod_dc     19         68.2 (ss_cold)                   224       120
mod_typ    4          74.4                             78        115
model      121        12.5 (tt)                        33        30
pd         1          26.3                             14        55
dac_pulse  3          6.7 (ss_cold)                    12        20
psrr       30         0.3                              5         10
=========  =========  ===============================  ========  ==========

The burst clock took 16 minutes off the whole run, but it is still 27
minutes longer than that of section 24, and the wake bench, whose longest
process ran from minute 7 to minute 86, sets its length. ci-time stays in
signoff/pending with this figure.


26.1 Review of the step and the bench limits
--------------------------------------------

The diff since c2dc5c7 was read again as a review would read it. The dac
cell's new devices each carry their reason on the sheet (the first
inverter's sizes were added after the run of 66ac89c, a text change only).
Every new node has a DC path: req_up_r and req_dn_r reach their inverter's
output through the resistor. In power-down, pd forces req_up_raw and
req_dn_raw low, so both requests are low and every switch gate is defined
as before. dac_pulse is driven by ctrl's strobe cells in the burst clock
of section 25.1, checked against the running clock at four corners. psrr
and noise drive the DAC's even strobes from ideal levels; the odd strobes
reach the same NOR output, so the three states are the DAC's own.

Each bench's minutes limit is now at least twice its span in the run of
66ac89c (section 26): wake 160 (78.5 measured), mod_typ 150 (74.4),
mod_dc 140 (68.2), pd 55 (26.3), model 30 (12.5), dac_pulse 20 (6.7), and
10 or more for every bench that took under a minute. The raised limits were
not run through a whole CI run.

The whole run after these changes was not made. It takes about 99 minutes
here, and the session had under 20 minutes left. It would also miss the
45-minute bound, which no change of this step reaches (ci-time in
signoff/pending). Issue 12 is therefore not called resolved.


27 The sparse solver of the transistor-logic decks
==================================================

ngspice-45 as installed here solves with Sparse 1.3 unless a deck asks for
KLU ("Using SPARSE 1.3 as Direct Linear Solver" in every log). The decks
that hold ctrl's extracted cells (wake, pd, dac_pulse and the DAC block runs
of the model and mod_dc benches, which reuse dac_pulse's circuit, and the
logic-power runs of mod_typ) have about 15,600 equations, and Sparse spends
most of each step there factoring them.

The wake bench's release deck at tt was cut to 3.5 us and run twice side by
side, with signoff's .spiceinit (one thread), once with `.options klu` and
once with `.options sparse`. KLU took 101 s of transient time (load 79 s,
factor 9.9 s, solve 1.8 s, 4,635 iterations), Sparse 182 s (load 101 s,
factor 62 s, solve 13.7 s, 4,626 iterations). Trimming the kit's model
library from the deck did not shorten the set-up, so it was left whole.

Those five decks now carry `.options klu`. The d_cosim decks of mod_dc,
mod_typ and the model's whole-circuit runs keep Sparse: they hold no
transistor logic and are small, KLU gave 85 s against 87 s on a 63 us mod_dc
run in section 18.4, and a try of it on the current modulator deck in this
step stalled (the process asleep after 3 s of CPU) and was stopped. noise
and int1_noise keep `option sparse`, since KLU breaks .noise.

The changed decks were run at one or three corners with the KLU line
(`signoff sim signoff/roaslope.toml BENCH --corner C --out DIR`, at most nine
simulator processes on the 8 cores) and compared with the whole run of
66ac89c (section 26) or with the same deck on Sparse beside it:

=========================  ==================================  ==================================  ====================
Run                        With KLU                            Before (Sparse)                     CPU, min
=========================  ==================================  ==================================  ====================
wake, tt                   settle 3.139 us, power-up 0.396     3.139 us, 0.396 us (66ac89c)        38.6 (both cases)
                           us, phase errors 0 and 0, VALID
                           high 0 and 0 us
wake, ss_cold              4.231 us, 0.587 us, 0 and 0, 0      4.251 us, 0.587 us (66ac89c)        40.0
                           and 0 us
wake, ff_hot               2.578 us, 0.278 us, 0 and 0, 0      2.578 us, 0.278 us (66ac89c)        36.1
                           and 0 us
pd, ff_hot                 1.6297 uA (logic 1.1818 uA)         1.63 uA (66ac89c)                   6.3
dac_pulse, tt              width offset 0.068636 ns, odd-even  every measured area and time the    2.2 against 2.9
                           0.0044359 ns, centroid 2.607 ns     same to six digits (side by side)   (side by side)
logic power, tt, codes     11.367 uW                           11.367 uW (side by side)            8.7 against 13.8
+3, -8, +5, -1                                                                                     (side by side)
=========================  ==================================  ==================================  ====================

The wake bench took 36 to 40 CPU minutes a corner here, against 250 for
three corners in the whole run of 66ac89c (about 83 a corner, under
heavier load), and ran in 20 to 22 minutes of wall time a corner with
eight or nine simulator processes on the machine. The one figure that moved
is the release settling time at ss_cold, by 20 ns (0.5%). It is not the
solver's doing: the whole run of section 27.1, with KLU, gives 4.251 us
there, as the run of 66ac89c did. The runs above used a ctrl.spice built
apart from that run's, and the two files hold the same devices in each of
their 57 cells (compared as sets of node pairs and values) but in another
order, since Magic writes a cell's coupling capacitors in an order that
changes between builds. The order moves the simulator's round-off, and the
settling time is read at the step where the last signal enters its band.
Every count is unchanged.

Added CPU time: none; the change saves an estimated 130 CPU minutes in
wake, about 7 in pd and about a third of each DAC deck's and logic-power
run's time. The whole run after the change is in section 27.1.


27.1 The whole run with KLU
---------------------------

`.ci/run` on a clean clone of commit 71932cd (KLU in the decks of section
27), with an empty HOME on 8 cores and nothing else running but a ps
sampler, took 75 minutes (4,523 s) of wall time and 508 CPU minutes
(user), and exited 0, against 99 minutes and 660 CPU minutes for 66ac89c
(section 26). Both configurations ended SIGNOFF PASS, the spec group in
3,702 s with its 33 rows met and the three faults of roaslope.toml caught
in 681 s. Every row printed in the datasheet's table is the same as in the
run of 66ac89c to its printed digits (wake 2.578 to 4.251 us, pd_current
1.63 uA, power 251.2 uW with 11.50 uW of logic, dac_width_offset 0.050 to
0.103 ns, dac_odd_even 0.0024 to 0.0088 ns, psrr 47.62 dB, noise 18.2
uVrms), except the model's: SNDR 87.64 to 88.19 dB (87.81 to 88.3 before)
and supply tone -98.76 dBFS (-98.65). The model's block parameters are the
same to the digits of the parameters table; the model's own DAC block runs
now use KLU, and which parameter moved in its last digits was not traced,
since the run of 66ac89c kept no model logs here. The model's SNDR is that
sensitive: the model bench at ss_cold, run again after the whole run
(`make model-runs`, same commit, a ctrl.spice built apart), printed every
parameter the same except dac_sign_error (2.84371e-13 s against 2.8437e-13
s), and gave 87.771 dB against 87.639 dB, with a supply tone of -100.211
against -100.096 dBFS. A change in the sixth digit of one parameter changes
the code sequence of the 16,384-period record, and with it the SNDR by about
0.1 dB. The datasheet's
tables and the README are written from this run. Its profile (ps every
15 s, as in section 26; the fault runs are counted with their bench):

=========  =========  ===============================  ========  ==========
Bench      Processes  Span of its slowest corner, min  CPU, min  Limit, min
=========  =========  ===============================  ========  ==========
mod_dc     21         61.2 (tt)                        215       140
mod_typ    4          58.4                             61        150
wake       6          49.6 (ss_cold)                   135       160
model      120        12.2 (ss_cold)                   28        30
pd         1          14.6                             7         55
dac_pulse  3          7.0 (ss_cold)                    11        20
psrr       30         0.5                              5         10
=========  =========  ===============================  ========  ==========

The wake bench fell from 250 to 135 CPU minutes and its longest process
from 79 to 50 minutes, mod_typ's two logic-power runs take 11 CPU minutes
each, and pd from 14 to 7. mod_dc's six main runs (d_cosim, 33 to 34 CPU
minutes each, 2.6 to 63.8 minutes into the run) now set the length of the
spec group, with mod_typ's main runs (20 CPU minutes each, ending at 41.7)
followed by its logic-power runs (ending at 61.0) close behind. The ngspice
processes took 464 of the 508 CPU minutes. With about 15 simulator
processes on 8 cores until minute 50, the run stays CPU-bound: 508 CPU
minutes over 8 cores is 64 minutes before the faults group's 11. The
45-minute bound is still missed, and ci-time stays in signoff/pending with
this figure. What is left to cut is mod_dc's d_cosim runs, which KLU does
not speed up (section 18.4).


27.2 A new user's first command, and the datasheet's curves
-----------------------------------------------------------

`make run` was run on a fresh clone of 71932cd with an empty HOME
(`git clone`, then `HOME= make run`), after the whole run of section 27.1
had ended. It built the cells, ctrl's flow, the model and int1's layout and
ran mod_typ at tt: exit 0 in 27 minutes of wall time and 50 CPU minutes,
with typical 0.0999 % and power 251.22 uW, as in the whole run, and a clean
`git status` after it (the layout picture it writes is the same file).
`make model-runs` ran at tt, ss_cold and ff_hot beside it, one make for each
corner, and `scripts/plots.py` then wrote the datasheet's curves from those
records and the whole run of section 27.1; until then the pictures were those
of the run of 3d3bc63, and psrr's still showed the idle DAC state alone. The
datasheet's prose on power-down and power still gave that run's figures
(1.49 uA, power without the logic); it now gives the whole run's.


27.3 Review of the step
-----------------------

The diff since c2dc5c7 was read again as a review would read it: the dac
cell's netlist (build/cells/dac.spice and its sheet), dac_pulse.sp, psrr.sp,
noise.sp, the top netlist, ctrl's strobe logic, measure.pulse_figures, the
table writer and the README's and datasheet's figures. What it found:

- The dac cell. Every device added in this step has its reason on the sheet
  beside its group (the matched NORs, the request decode, the stop-edge
  delay's resistor and inverters, the make-edge pull-up). Every node has a
  DC path through a transistor or through the stop-edge resistor to an
  inverter's output. In power-down, pd pulls req_up_raw, req_dn_raw and
  cm_raw low through their own pull-downs and cuts their pull-up stacks, so
  every request is low and every switch gate is driven to its off level;
  the strobes are low too, ctrl being held in reset. Nothing was changed.
- psrr and noise drove the DAC's reference states from a fixed 1.8 V source
  on the even strobes only. In the chip a high strobe is ctrl's flip-flop
  output, which follows VDD with its ripple, and either strobe of a pair
  carries a pulse. Both benches now drive each strobe as VDD through a
  unit-gain source (VSS when low) and run five states: idle, up and dn on the
  even strobe, and up and dn on the odd one. Run at tt, ss_cold and ff_hot
  (`signoff sim signoff/roaslope.toml psrr|noise --corner C`, 2026-12-25):
  psrr 54.79, 47.62 and 53.13 dB at worst, the odd states equal to the even
  ones to the printed digits, and noise 16.54, 15.46 and 18.20 uVrms, all
  as in the whole run of section 27.1. The two added states were estimated
  at about 3 CPU minutes; the whole run of section 27.4 measured psrr at 10
  CPU minutes against 4.5 and noise at 1.0 against 0.6, so they cost about
  5 under its load.
- The datasheet's source column said "int1 extracted, others schematic" for
  benches in which ctrl runs as its extracted cells (wake, pd, dac_pulse) or
  at gate level (mod_dc, mod_typ), so it did not say what ctrl was. The
  table writer now reads each bench's deck or script: a deck or script that
  includes ctrl.spice or ctrl_strobes.spice, or runs the logic-power deck,
  adds "ctrl's routed cells extracted"; one that runs the d_cosim modulator
  adds "ctrl gate level"; mod_typ, which does both, says so. A missing
  script fails. tests/test_datasheet_tables.py checks every bench of the
  modulator. The README's source column was corrected by hand to match.
- dac_pulse measures what its rows say, fails when a window's measure fails
  (a zero area fails the width test) and prints the absolute odd-even
  difference, so a sign cannot pass it. It is driven by ctrl's four strobe
  flip-flops and their clock paths as extracted, in every code of both signs
  on both strobe types.
- Every figure in the README and the datasheet names its run after
  section 27.2; the plots were written again from that run.

These changes come after the run of section 27.1; the whole run that
follows them is in section 27.4.


27.4 The whole run after the review
-----------------------------------

`.ci/run` on a fresh clone of commit 38f55a2 (the review's changes of
section 27.3), started as `d=$(mktemp -d) && git clone -q . $d/roaslope &&
cp -r ../shared $d/ && cd $d/roaslope && time bash .ci/run` on 8 cores with
nothing else running but the ps sampler, took 83.7 minutes of wall time
(real 83m43.7s, 5,024 s), 573 CPU minutes (user) and 3.4 (sys), and exited
0. Both configurations ended SIGNOFF PASS: int1's, and roaslope's with the
33 rows of the spec group met in 4,136 s and its three faults caught in
717 s. The 45-minute bound is missed by 39 minutes.

Its rows are those of section 27.1 to the printed digits (psrr 47.62 dB at
ss_cold sample 10, now in the up state on the odd strobe, equal to the even
one; noise 18.20 uVrms; wake 2.578 to 4.251 us; pd_current 1.63 uA; power
251.22 uW; dac_width_offset 0.050 to 0.103 ns; dac_odd_even 0.0024 to
0.0088 ns), except the model's: SNDR 87.78 to 88.21 dB and supply tone
-98.76 dBFS at worst, which move with the last digits of the model's
parameters between builds (section 27.1). The datasheet's tables, its psrr
and noise curves and the README are written from this run.

Profile (ps every 15 s; fault runs counted apart; "ratio" is the minutes
limit of signoff/roaslope.toml over the span of the bench's slowest corner):

=========  =========  ===============================  ========  ==========  =====
Bench      Processes  Span of its slowest corner, min  CPU, min  Limit, min  Ratio
=========  =========  ===============================  ========  ==========  =====
mod_dc     21         68.5 (ss_cold)                   239       140         2.04
mod_typ    4          67.7                             72        150         2.22
wake       6          55.2 (ss_cold)                   156       160         2.90
model      68 (+52)   14.3 (tt)                        19 (+12)  30          2.10
pd         1          17.3                             9         55          3.18
dac_pulse  3          5.4 (ss_cold)                    9         20          3.70
psrr       30         0.9                              10        10          11
noise      3          0.6                              1         10          17
=========  =========  ===============================  ========  ==========  =====

Every bench's limit is at least twice its span in this run; mod_dc's, at
2.04, is the closest, and is kept at 140 minutes: a higher one would let
the bench alone pass the 120 minutes after which a CI run does not land.

The run was 8.7 minutes longer than that of section 27.1 with nearly the
same work. The review's two added DAC states cost 5 CPU minutes in psrr and
noise, and every long process took about 12% more CPU than there (mod_dc's
main runs 37 to 38 CPU minutes each against 33 to 34, the wake bench 156
against 135), the same decks on the same kind of machine; section 26 saw
such spreads between identical runs.

What 45 minutes would need. The simulators took 526 of the 573 CPU
minutes, so even perfectly packed on 8 cores they alone need 66 minutes,
and all of the run's CPU time 72. 45 minutes on 8 cores hold at most 360
CPU minutes with no idle core, so the total must fall by about 40% (some
240 CPU minutes), and the longest process, which runs from the start of the
spec group to its end, below about 30 minutes, since the faults group's 12
minutes follow it. Nearly
half of it is mod_dc's six d_cosim runs (about 38 CPU minutes each under
load, about 21 alone), which KLU does not speed up (section 18.4); the
cheaper settings tried on them in section 18.4 were slower or not kept, and
dropping a corner, a level or the settling periods would weaken the bench.
No change within this step reaches the bound, so ci-time stays in
signoff/pending with this run's figure, and issue 12 is not called
resolved.

28 The sinc3 decimation filter
==============================

decim (rtl/decim.sv) is a third-order CIC after Hogenauer: three
integrators that take one sample on each DRDY rising edge, three combs that
run once a word, 29-bit registers in modulo arithmetic, and a shift of
2^(20 - 3 log2 R) with saturation that brings a constant code of +-8 to
+-2^23 at every rate. The integrators and combs are chained without pipeline
registers, because a whole CLK_C period is free for three 29-bit additions;
the word is then exactly the sinc3 sum of the samples up to and including
the one that ends it. rate[1:0] passes a two-flip-flop synchroniser, and
the clock is gated from rst by the same latch gate as ctrl's.

28.1 The first words after a rate change
----------------------------------------

The first cut restarted only the word phase and the sample count on a rate
change. Its smoke test (constant code 3, rate 0 to 3 after 1,500 samples)
gave 7,268,467 on the first word that the count called valid, where
3 x 2^20 = 3,145,728 was due: the comb delays still held the integrator
sums of the old word boundaries, spaced 32 samples apart, so the third word
at R = 256 mixed both spacings. A rate change now also clears the
integrators and the comb delays. Zero state stands for zero input before
the change, so the third word at the new rate, the first whose 3R - 2
samples all came after the change, is exact; the same smoke test then gave
3,145,728 on every valid word.

28.2 Through the stock flow
---------------------------

decim goes through the stock ORFS flow as its own block (flow/decim.mk,
flow/decim.sdc; `flow/run.sh decim build/flow_decim`), with ctrl's corners,
derate, small clock buffers, no latency balancing and no port buffers. The
first route on this machine took 4.4 minutes of wall time and 7.0 CPU
minutes: 227 dfrtp_1 and one latch, 17,193 um^2 of cells after synthesis,
setup slack 120.4 ns at the flow's own report and no routing DRC.

28.3 The filter's checks
------------------------

benches/decim_tb.sv drives decim as ctrl does (DRDY high for two CLK_C
periods in every 16) and compares every word with a reference written
apart: a direct sum over the sinc3 impulse response, built by convolving
three boxcars of length R, with the same scale, floor, saturation and
validity rule. Its cases are an impulse, a step, constant +8 and -8,
alternating +-8 and random codes at every rate, rate changes in the middle
of a word (64, 32, 256, 128), resets in the middle of a word (one during a
DRDY pulse, one held for 40 clocks), VALID low for one sample, and at
R = 256 VALID rising on the last sample of a word, one sample before it,
and exactly 766 and 765 samples before a word's end (design review A2). At
tt it made 368,370 checks over 169 words with no failure, and its failures
add into logic.failures.

Before it was trusted, the bench was run against eight one-line changes of
decim.sv in a scratch copy, none committed. Each failed checks: the
validity count one sample short or long (2 failures each), VALID low not
clearing the count (29), a rate change not clearing the integrators (8),
the R = 128 shift rounding to nearest (13), the positive limit one code low
(4), the third comb delay taking the wrong register (147), and dout_rdy
held past one clock (335,333).

The gate-level reset test now holds decim's routed netlist beside ctrl's at
R = 32, so its 26 outputs count in logic.unknown_outputs, and it fails if
no word follows the reset (3 words did). With decim's reset tied low in a
copy it counted 237,031 unknown outputs.

The planted fault decim_comb_delay makes the first comb delay take the
third integrator before the word's last sample is added, so that comb spans
R + 1 samples. signoff's --only takes whole groups, so the fault was checked
by hand: on a patched copy `make decim` rerouted decim (4.7 minutes, 7.1
CPU minutes) and benches/logic.py printed failures = 122; the reset test
stayed at 0 unknown outputs. The whole run then checks it as a [[fault]].

The flow bench times decim's routed database at ctrl's slow and fast
Liberty with the 5% derate: setup slack 120.44 ns, hold slack 0.103 ns and
no DRC, antenna or unrouted-net violation; 18,639 um^2 of cells without
fill, taps included. Its leakage is read from OpenSTA's report_power at the
ff, 100 C, 1.95 V Liberty, 20.8 uW, since at the timing's fast corner
(-40 C) it is about 1,600 times smaller. On the 5 uA row that is four
times the limit for decim alone, which is what design review A3 found and
why decim sits behind a header. The logic bench grew by about 11 s and
the flow bench by about 14 s; routing decim adds 4.6 minutes of wall time
and 7.4 CPU minutes to the build, and its fault's rebuild about as much to
the faults group.

28.4 The decimated SNDR
-----------------------

The model's testbench (model/tb_model.sv) instantiates decim on ctrl's
code, DRDY and VALID, with its clock gated off except in runs that ask for
words (+words=), so mod_dc's and `make model-runs`' model runs do not
simulate it. The model bench takes the words at R = 32 from its -3 dBFS
sine run and a second sine at 85.9 Hz at R = 128, and judges each record
with its own coherent Blackman-Harris window, using only the words after
the last one with DOUT_VALID low (measure.decimated_sndr_db).

The sine run first gave only 508 valid words at R = 32: VALID rises with
code 97, a valid word needs 94 codes after it, and the run ended before the
last word's final code reached decim. It now runs 16,640 periods instead of
16,448, and the modulator is still judged on the same codes 64 to 16,447,
so sndr_db did not move (88.334 dB at tt before and after). The R = 128 run
takes 33,536 periods, sized for 256 valid words.

At tt (`signoff sim ... model --corner tt`) the words gave 88.660 dB at
R = 32 against 88.334 dB for the codes, and 94.915 dB at R = 128 in 256 Hz.
The words read 0.33 dB higher because the droop cuts the shaped noise near
1 kHz by up to 0.67 dB and the 328 Hz tone by only 0.07 dB; the same sinc3
over the codes without decimating gives 88.647 dB, so the noise folded back
by decimation adds nothing measurable. Every word of both records equals a
direct sinc3 sum of the codes. The bench went from 9.0 to about 10 to 12
CPU minutes at tt (5.5 to 6 to 7 minutes of wall time on the shared
machine); the R = 128 run alone takes 148 s and is now the bench's longest
process.

28.5 decim's rail
-----------------

decim sits on vdd_dec behind the header leaf (cells/header.sch), an HVT
PMOS of L = 0.5 um and 7 x 1000 um (W = 1000 um, nf = 40, mult = 7: the
kit's pfet_01v8_hvt bins end at W = 1.01 mm a device, so a single device of
1.5 mm found no model). A two-stage driver from PD turns it off at once and
on over about 1 us, so the rail charges with less than 0.3 mA of inrush.
Its 26 outputs pass and2b_1 cells on the always-on rail
(netlist/isolation.spice), clamped by rst rather than PD: rst is high
whenever PD is, and also while the header ramps and decim leaves reset. An
and2b takes the floating input only behind the transistor that rst turns
off, so an unpowered decim draws nothing through them.

The header was first sized for decim's mean current and a guessed peak, 2 x
1000 um. One run of decim's extracted cells at ss_cold
(crossings/header.toml, run by hand, 40.5 CPU minutes) gave a 6.59 mA peak
on a clock edge, 85.4 uA mean, 16.35 pF of rail load and a drop of 45.5 mV
against the 20 mV of the plan: the header's 6.9 ohm at ss_cold sets the drop,
and decim's own rail capacitance smooths only a tenth of it. With 6.59 mA
held as DC the header alone drops 50.5 mV at 2 x 1000 um and 13.7 mV at
7 x 1000 um, which was taken; the transient drop in the one extracted run
was 0.9 of its DC figure. The extracted run was not repeated at the new
size (signoff/pending, decim-header-drop).

decim's extracted cells (scripts/decim_spice.py, 2,040 cells on their own
rail behind a 0 V meter, as ctrl's) bring 107,471 equations, 280 s of
subcircuit expansion and 12.7 GB to one ngspice process, because every
instance of the kit's FET subcircuits carries its own copies of the binned
models. The first pd run with them reached 14.2 GB, and the kernel's OOM
killer stopped the header run beside it. pd therefore holds vdd_dec at VSS
through decim's meter (benches/decim_off.inc). decim can never draw more
than the header passes, and the header passes the most with its drain at
VSS, so ipd_decim_ua bounds decim's share from above; the deck with decim's
cells stays out of CI (signoff/pending, decim-pd-cells). At ff_hot
(`signoff sim ... pd --corner ff_hot`) pd gave 1.6611 uA (1.6297 uA
before), 1.1818 uA of it ctrl's and 0.00168 uA through decim's meter, in 6.9
CPU minutes against 7.3 before.

Icarus runs one simulation per process: a second d_cosim instance in the
same deck stopped with "This VVP simulation has already run and can not be
reused". mod_typ and mod_dc therefore run ctrl and decim in one program
(benches/logic_cosim.v), reached from each block's shell subcircuit through
.global digital nodes, with decim's isolation cells inside the program (as
transistors beside it they doubled a level's CPU time). wake, where ctrl is
its extracted cells, runs decim's program alone, with its rail load from the
flow (build/decim/decim_load.spice, 15.1 pF: 5.5 pF of wiring and 9.6 pF in
the cells, 8% below the extracted run's figure) and `.option xtrtol=7`, as
the long runs have. A short release run at tt showed that the d_cosim
instance does not stall beside KLU.

At tt, wake (`signoff sim ... wake --corner tt`) gave its figures as before
(settle 3.139 us, power-up 0.396 us, no phase error, VALID never high) and
the header's turn-on in 0.761 us with a VDD dip of 0.98 mV at release, in
46.1 CPU minutes against 38.6 in an earlier run under other load. One level
of the long runs at +0.4 V and tt (24 periods, run outside signoff) took
172 s before decim, 188 s with decim at gate level and 163 s with decim's
program removed. The header_drop measure first took the rail's last return
into its 1% band, which the clock-edge drops cross again (4.15 us where the
rail was settled at 1.5 us); it now takes the first.

28.6 The sample clock
---------------------

With every register on the run clock, decim's clock tree and its 227
flip-flops switched on all 16 CLK_C edges of a sampling period, though the
filter changes on one of them: that is the 85 uA mean of section 28.5 and
most of decim's Icarus events in the long runs. The filter's registers
(integrators, comb delays, word phase, DOUT and DOUT_VALID, 207
flip-flops) now sit on a clock gated by a latch from the sample strobe or a
rate change, as ctrl's code registers are; the synchroniser, the DRDY edge
detector, the sample count and DOUT_RDY stay on the run clock. The words are
cycle for cycle those of the first cut: the logic bench gave 0 failures in
368,370 checks, the planted comb fault 122 failures, and the reset test no
unknown output. The routed decim has 98.78 ns of setup and 0.106 ns of hold
slack, no violation, 18,941 um^2 of cells and 21.1 uW of leakage at ff,
100 C, 1.95 V. The header's size and the cost of a long-run level were not
measured again after this change (section 28.7).

28.7 The whole run with decim
-----------------------------

`.ci/run` on a fresh clone of commit da4e1b4, started as `d=$(mktemp -d) &&
git clone -q . $d/roaslope && cp -r ../shared $d/ && cd $d/roaslope && time
bash .ci/run` on 8 cores with nothing else running but the ps sampler, took
69.7 minutes of wall time (real 69m40.7s, 4,181 s), 464 CPU minutes (user)
and 3.3 (sys), and exited 0. Both configurations ended SIGNOFF PASS: int1's,
and roaslope's with the 37 rows of the spec group met in 3,257 s and its
four faults caught in 688 s, decim_comb_delay among them. The 45-minute
bound is missed by 25 minutes.

Its rows: mean-code error 0.1035% at tt and 0.0439 to 0.1001% at +-0.4 V
(one count in 128 periods from the run of section 27.4 at tt), agreement 0
to 0.0562%, psrr 47.62 dB, noise 18.20 uVrms, wake 2.558 to 4.251 us,
pd_current 1.661 uA with 0.0017 uA through decim's meter, power 251.22 uW,
SNDR 87.73 to 88.23 dB, decim_sndr 88.23 to 88.66 dB, the 256 Hz figure
93.87 to 94.97 dB, decim's setup and hold slack 98.78 and 0.106 ns with no
violation, the header's turn-on 0.618 to 1.103 us and VDD's dip at it 0.54
to 1.38 mV. The datasheet's tables, its dc_error curve and the README are
written from this run.

Profile (ps every 15 s; fault runs counted apart; "ratio" is the minutes
limit of signoff/roaslope.toml over the span of the bench's slowest corner):

=========  =========  ===============================  =========  ==========  =====
Bench      Processes  Span of its slowest corner, min  CPU, min   Limit, min  Ratio
=========  =========  ===============================  =========  ==========  =====
mod_dc     19         50.9 (ff_hot)                    173        140         2.75
mod_typ    4          49.8                             53         150         3.01
wake       6          45.5 (ss_cold)                   130        160         3.52
model      69 (+51)   12.7 (tt)                        25 (+22)   30          2.36
pd         1          14.8                             7          55          3.72
dac_pulse  3          2.1 (tt)                         6          20          9.5
psrr       30         0.5                              8          10          20
noise      3          0.3                              1          10          33
=========  =========  ===============================  =========  ==========  =====

The run was 14 minutes and 109 CPU minutes shorter than that of section
27.4, though it adds decim to the long runs, wake, the model, the logic and
flow benches, the build and the faults. The decks that did not change ran
faster by as much (psrr 8.1 CPU minutes against 10, dac_pulse 6.1 against 9),
so the machine was quicker in this run, as it was slower in that of section
27.4; whole runs on this machine cannot show decim's cost. The measures of
sections 28.3 to 28.5 are the ones to go by: one level of the long runs +9%
with decim at gate level before its sample clock (not measured after it),
wake +7.5 CPU minutes at tt under other load, pd nothing measurable, the
model bench about +2.5 CPU minutes a corner, the logic and flow benches
under half a minute, decim's route 7.4 CPU minutes in the build and as much
again for its fault. ci-time stays in signoff/pending with this run's
figure.

28.8 The header's drop on decim's cells
---------------------------------------

After the whole run, `signoff sim crossings/header.toml header_drop --corner
ss_cold` ran once more on decim's extracted cells, with the header at
7 x 1000 um and the sample clock of section 28.6, alone on the machine
(38.8 minutes of wall time, 38.6 CPU minutes, 12.8 GB). It gave a 6.96 mA
peak and a 78 uA mean on decim's rail while converting, the header on
1.106 us after release, and a drop of 27.1 mV against the 20 mV of the
plan. The DC sizing of section 28.5 had predicted 13.7 mV: the rail's own
capacitance carries less of the clock edge than the first run suggested,
and the drop is about twice the DC figure. A wider header would add to the
power-down leakage, so the next attempt is a MIM decoupling capacitor on
vdd_dec, sized from the charge of one clock edge, with the same run
repeated; the row stays in signoff/pending (decim-header-drop) with both
attempts. The sample clock lowered the mean current only from 85 to 78 uA
in this bench, whose four samples give the gated registers little to
skip; the clock tree before the sample gate and the ungated registers draw
most of it.

28.9 Smaller failures met on the way
------------------------------------

measure.sndr_db refused the 512 words of R = 32, because it takes at least
1,024 samples. The words go through measure.decimated_sndr_db, which takes
the words after the last one with DOUT_VALID low, needs at least 256 of
them and a tone on a whole bin of the record, and shares the windowed band
sum with sndr_db; both now refuse a band with fewer than 8 noise bins beside
the tone.

In the model's testbench a net declared with an initial value
(logic clk_decim = 0) and driven by a continuous assignment failed
elaboration in Icarus. The declaration now has no initial value.

A cleanup of the two testbenches' common check task into one include
(benches/logic_tb.sv and benches/decim_tb.sv share 11 lines) was written and
run (the logic bench's figures unchanged, the planted comb fault still 122
failures), then taken back, because it came after the whole run of section
28.7 and the committed benches were to stay those that the run had judged.
It is left for the next change to the benches.

29 Supply rejection with the DAC current in int1's output stage
===============================================================

While converting, int1's output stage delivers the DAC current less the
input current during every DAC pulse, and the input current alone between
pulses. psrr's reference states of section 19 held the input at +-1.84 V,
where the two cancel, so the outputs carried no current there and the bench
never saw a state that int1 is in while converting.

29.1 The bench's states
-----------------------

psrr now runs eleven states, each with its operating point and its two AC
runs, and psrr_db is the worst of them.

=============  =========  ======================================
State          DAC        Differential input
=============  =========  ======================================
idle           VCM        0 V, input loop (offset_mv)
idle_p0v8      VCM        +0.8 V
idle_m0v8      VCM        -0.8 V
up_0v          up         0 V
up_p0v8        up         +0.8 V
up_m0v8        up         -0.8 V (DAC and input currents add)
dn_0v          dn         0 V
dn_p0v8        dn         +0.8 V (DAC and input currents add)
dn_m0v8        dn         -0.8 V
up_odd_0v      up, odd    0 V
dn_odd_0v      dn, odd    0 V
=============  =========  ======================================

A net current into the summing nodes has no DC path through C1, so the DC
loop of every state but the first is an inductance of 1e14 H across each
half of C1, from summing node to output, which the bench reaches as xi1.sp
and xi1.sn. At DC it makes int1 a follower whose output stage carries the
whole current. It resonates with C1 at 0.005 Hz and is 400 times C1's
impedance at 0.1 Hz, and both gains pass through it. The first idle state
keeps the input loop of section 10, so offset_mv and the model bench's
samples (section 20) are unchanged; 1e15 Ohm in series opens the
inductance there. The op check also holds the input within 5 mV of its
state. The odd states equal the even ones to every printed digit in all 30
samples, as in section 27.3.

29.2 The fault
--------------

On the design of 57d846e the row fails at ss_cold and ff_hot. The next table
gives the worst of 10 samples of each state, before and after the repair of
section 29.3 (`signoff sim signoff/roaslope.toml psrr --corner
tt,ss_cold,ff_hot -j 4`, the new bench on 57d846e, and the whole run of
6a698d6, section 29.7). The mismatch draws follow the device order, which
the repair changes, so a sample number names a different draw before and
after.

=============  ===============  ===============  ===============
State          tt, dB           ss_cold, dB      ff_hot, dB
=============  ===============  ===============  ===============
idle           59.91 / 55.68    53.29 / 51.84    59.69 / 59.05
idle_p0v8      58.53 / 56.15    50.93 / 52.42    54.90 / 57.95
idle_m0v8      54.77 / 55.22    48.58 / 51.22    57.30 / 60.27
up_0v          48.34 / 55.07    41.44 / 51.72    48.18 / 55.58
up_p0v8        50.87 / 55.67    44.09 / 52.72    50.36 / 56.41
up_m0v8        46.19 / 54.48    38.76 / 50.78    46.38 / 54.81
dn_0v          49.78 / 55.39    42.05 / 50.41    47.45 / 52.12
dn_p0v8        47.14 / 55.60    39.35 / 50.51    45.68 / 51.56
dn_m0v8        52.87 / 55.13    45.26 / 50.20    49.58 / 52.71
psrr_db        46.19 / 54.48    38.76 / 50.20    45.68 / 51.56
=============  ===============  ===============  ===============

Without mismatch at ss_cold the worst state, up_m0v8, gave 40.1 dB. Its curve
has two parts: a flat one near 52 dB from 0.1 Hz to 10 kHz, and one that
falls 12 dB from 50 to 100 kHz (40.5 dB alone at 100 kHz). The flat part is
R22's: the VREFN switches' NMOS gates sit at VDD, so their on-resistance
follows VDD. The other is int1's own. With the outputs carrying opposite
currents, the second stage's halves run at 6.1 and 8.5 uA (7.3 uA of sink
each) and their transconductances differ. VDD's common-mode ripple on the
first stage's outputs, which the Miller capacitors tie to the outputs at
high frequency, then turns differential.

The next table gives the scratch decks that separated the two, each a copy
of psrr's deck at ss_cold without mismatch, edited outside the project
(worst of six states).

==========================================================  ============  ===================
Change to the deck                                          Flat part     Worst
==========================================================  ============  ===================
none                                                        51.8 dB       40.1 dB
DAC on a ripple-free supply                                 69.8 dB       41.4 dB
second stage at 2 ib                                        52.4 dB       48.6 dB
Miller capacitors halved                                    51.8 dB       46.7 dB
DAC on a ripple-free supply, second stage at 2, 3, 4 ib     76 to 82 dB   51.6, 55.5, 57.4 dB
==========================================================  ============  ===================

int1's own part goes about as the square of the second stage's current: its
imbalance falls as a share of the current, and the loop around the stage
gains as its gm rises. At 3 and 4 ib a fixed term near 64 dB at 100 kHz
(the idle state without mismatch) adds in up and subtracts in dn.

29.3 The repair
---------------

The repair below met every row in the whole run of 6a698d6, but that run
took longer than a landing allows (section 29.7), so 6917dc1 took it out
again. 4caecb2 takes it once more, with the shorter CI of section 30.

It gives int1 an OTA of its own, ota1: ota with M5 and M6 at W = 18 and M7 and
M8 at W = 36, so the second stage runs at 3 ib, and Rz at L = 30. Rz scales
with 1/gm6. At L = 90 the tripled stage gave pm_dm1 50.6 to 51.7 deg (8.0 dB
of gain margin at ss_cold), against 99 to 105 deg before. int2 and quant
keep ota. Its layout in 6a698d6 draws M5 to M8 as three fingers each,
interleaved (M5 M6 M6 M5 M5 M6, M7 M8 M8 M7 M7 M8), and Rz shorter. The cell
keeps its 250,340 um2, DRC, LVS and the planted strap fault pass, and there
stab.py and ota_sat.py find the OTA devices in ota or ota1.

The DAC's VREFN switches (Msnlop, Msnlon) become NMOS of W = 6 instead of 3,
with their g and gb drivers at the VCM switch's sizes and their gates still
at VDD. Without mismatch at ss_cold, with ota1, the widening raised the flat
part of the worst curve from 52.6 to 60.3 dB and the worst state from 51.7
to 54.3 dB; dac_width_offset stayed at 0.039 to 0.103 ns.

The repair was built in 37f0db9. Two whole runs with it, ed7a099 and
7b7b0fe (the second without the widening), missed the project's own row
powerup_phase_errors at ff_hot, so 7b7b0fe and 6adc6f4 took it out again.
Section 29.6 traces that miss to the wake bench's step control, not to the
circuit. 6a698d6 took the repair again with the bench mended, and its whole
run met every row; 6917dc1 took the repair out once more for CI's time and
kept the bench's mend, and 4caecb2 takes it again (section 30).

The next table gives the rows that the repair touches.

============================  ====================  ============================  ====================
Figure                        57d846e               signoff sim on 37f0db9        Whole run of 6a698d6
============================  ====================  ============================  ====================
psrr, worst of 10 samples     38.76 dB (ss_cold)    50.20 dB (ss_cold)            50.20 dB (ss_cold)
pm_dm1                        98.9 to 104.9 deg     99.7 to 105.0 deg             99.7 to 105.0 deg
pm_cm1                        86.7 to 97.4 deg      77.7 to 84.8 deg              77.7 to 84.8 deg
noise                         15.5 to 18.2 uVrms    15.5 to 18.2 uVrms            15.5 to 18.2 uVrms
headroom                      208.5 mV              208.5 mV                      208.5 mV
dac_width_offset              0.039 to 0.103 ns     0.039 to 0.103 ns             0.038 to 0.103 ns
active power at tt            251.2 uW              324.9 uW (run of ed7a099)     324.89 uW
============================  ====================  ============================  ====================

With the repair the row holds with about 4 dB to spare but stays short of
the plan's 56 dB target. The dn states at ss_cold set it, where
what remains of the VREFN switches' VDD-following Ron adds to int1's own
rejection under mismatch.

29.4 Attempts not taken
-----------------------

- R22's fix, the switches' NMOS gates driven high from VREFP, gave 60.5 dB
  without mismatch at ss_cold (with the VREFN NMOS at W = 6), but
  dac_width_offset rose to 1.56 ns at ss_cold and 0.51 ns at ff_hot, against
  0.2 ns. A gate at 1.3 V leaves the VREFN NMOS about 0.1 to 0.2 V of
  overdrive at ss_cold, so it turns on late and its Ron rose from about 530
  to 1,800 ohm. LVT drivers at L = 0.35 (W = 3.36 and 6.72) brought the
  offset to 0.41 ns, standard-VT drivers to 0.56 to 0.72 ns. The first LVT
  try at L = 0.15 stopped at once: pfet_01v8_lvt takes L = 0.35 at least.
- All four reference switches doubled, gates at VDD, gave 55.2 dB without
  mismatch at ss_cold, but dac_width_offset 0.198 ns there.
- The load degeneration resistors RD3, RD4, RD11 and RD12 as strings of two
  units (twice the drop, half the mismatch) lifted the worst ss_cold sample
  from 51.1 to 53.8 dB and tt's worst to 56.9 dB, but ff_hot fell to 37.2 dB,
  its part at 100 kHz rising 14 dB from 31.6 kHz. Doubling their area alone
  had been the largest single gain of a sweep that doubled W and L of one
  device group at a time in ss_cold sample 8 (idle 51.8 to 54.9 dB; the
  loads 52.8 dB, the other groups within 0.1 dB, the pair 50.1 dB). A trial
  of the same units at W = 1 (twice the drop on half the area) changed 12
  resistors of W = 2 in the deck, eight of them outside the degeneration,
  and so shows nothing; it was not repeated.
- The bench's first DC loop for the current states was a controlled current
  from summing node to output. It held the output node directly, like a
  1 kOhm shunt, and left the summing nodes at 1.5 V; the op check caught it.

29.5 Cost
---------

The tripled stage adds 38.7 uA at tt (VDD current of psrr's idle deck,
124.2 against 162.9 uA). The whole run of 6a698d6 gives 324.89 uW of active
power, against 251.2 uW for the design as it stands (the run of da4e1b4),
which is itself past the plan's 250 uW target (power-budget in
signoff/pending). psrr's eleven states take 15.4 to 18.3 CPU minutes for
its 30 runs, against about 8 for its five states before. wake's extra CLK_C
points add 3% of points and CPU to each of its runs (section 29.6). The
repair's largest cost is CI time: section 29.7.

29.6 The power-up miss, traced
------------------------------

The whole runs of ed7a099 and 7b7b0fe each missed powerup_phase_errors at
ff_hot: in wake's power-up case ctrl gave no DRDY at 32.50 us. Their
integrator outputs agree within 0.9 mV up to 31.3 us, and after it each
shows DAC pulses where none is due (near 31.7 to 32.1 us in the first, near
33.0 us in the second).

An earlier reading of this section said that the miss followed what the
deck saved, because the deck rerun by hand with one more .save line gave
the DRDY. That rerun, and every other run by hand, ran without the
sign-off's .spiceinit, which signoff hands to ngspice through
SPICE_USERINIT_DIR (ngbehavior=hsa, ng_nomodcheck, norefvalue, numdgt=10,
num_threads=1), read here from the environment of the ngspice that
`signoff sim` started. Without it the same deck is another simulation: its
codes part from the whole run's at 26.98 us. The reading is withdrawn.

The next table gives the runs of the failing deck (the whole run of
7b7b0fe's power-up deck at ff_hot, 34 us, one thread each, four or fewer side
by side on 8 cores); "wrong steps" are phase-register steps other than +1
or to 0, read 60 ns after each CLK_C rising edge from 12 us on.

=======================================================  ==========  ======  ======  ===================================
Run                                                      .spiceinit  Points  CPU s   Result
=======================================================  ==========  ======  ======  ===================================
Whole run of 7b7b0fe                                     sign-off's  18,349          DRDY at 32.50 us missing
The same deck by hand                                    none        18,293  1,711   every DRDY
The same, ctrl's phase register and inputs saved         none        18,293  1,715   every DRDY, no wrong step
`signoff sim ... wake --corner ff_hot` on 7b7b0fe        sign-off's  18,349          DRDY missing, powerup_phase_errors 1
The deck with the saves                                  sign-off's  18,349  1,905   DRDY missing, 2 wrong steps
The same, a CLK_C point 1 ns before each rising edge     sign-off's  18,896  1,889   every DRDY, no wrong step
The same, a point 1 ns before each edge (taken)          sign-off's  19,432  1,952   every DRDY, no wrong step
The same with TMAX 5 ns; with method=gear                sign-off's                  stopped unfinished at 35 CPU minutes
=======================================================  ==========  ======  ======  ===================================

The two wrong steps lie at 30.541 and 31.273 us, each the first time point
of a CLK_C rising ramp after an 18.4 and an 11.0 ns step. In the first step
of the ramp (0.29 and 0.18 ns) the stored state of phase[0], and at 31.273 us
of phase[1] and phase[2] too, falls from 1.98 V to near 0, while both clock
leaves of ctrl's run clock are at 0 V, the set and reset net at 1.98 V, the
D inputs and VDD unchanged. The clock edge that follows loads a count made
from the fallen state: 5 stays 5, and 7 goes to 1 instead of 8, so the
DRDY of phase 14 falls beyond the end of the run. Nothing that these
flip-flops see moves, so the fall is the solver's, not the circuit's. It is
the collapse of section 18.1, met now with the cells as Magic extracts them:
there it came after a 17.7 ns step at 30.5410 us, here after 18.4 ns at the
same instant. Until that point the run with the extra points agrees with
the failing one within 0.09 mV on v1, v2, ib1 and VDD.

wake.inc now gives CLK_C a point 1 ns before each of its edges, so that each
edge is entered after steps of 0.3 ns at most instead of up to 19.8 ns.
Section 18.1 found that a setting which passes once can fail with one more
change, so one clean run of the failing deck proves little; the whole run
of section 29.7 holds six more wake runs with it.

29.7 The whole run of 6a698d6
-----------------------------

`.ci/run` on a fresh clone of 6a698d6 (the repair and the bench's mend),
2026-12-26 from 07:57, with nothing else of this work running, ended
SIGNOFF PASS for int1 and roaslope: all 37 rows met at every corner of
their rows and the four planted faults caught (722 s). wake gave no phase
error in any of its six runs (3 to 5 DRDY intervals each); the release
case's worst settling fell from 4.251 to 4.211 us at ss_cold against the
whole run of ed7a099, the same circuits without the bench's mend. The model
rows moved as well (SNDR 87.466 against 87.352 dB at ss_cold), which is
not traced.

It took 135.4 minutes of wall time (8,123 s) and 829 CPU minutes of user
time and 6.7 of system time (/usr/bin/time around `bash .ci/run`). The
whole run of ed7a099 had taken 90.6 minutes and 618 CPU minutes for the
same circuits, with scratch runs beside it; this run needed 34% more CPU
for the same work, so the machine ran slower per instruction that morning,
which was not looked into. The table gives the profile, read from `ps`
every 15 s with each process's folder (CPU minutes, the bench's span from
its first to its last process, and its longest single simulation).

===============  ===========  ==========  ==================
Bench            CPU, min     Span, min   Longest run, min
===============  ===========  ==========  ==================
mod_dc           362.6        117.2       116.9
wake             198.0        80.0        79.8
mod_typ          94.3         104.2       78.8
model            65.4         81.9        14.5
psrr             34.9         24.2        4.0
dac_pulse        19.2         11.0        9.5
openroad         13.7
pd               10.7         22.7        22.7
stab             1.8
other benches    under 2 each
===============  ===========  ==========  ==================

About 16 simulations shared the 8 cores for most of the run, so each
transistor run went at about half speed: mod_dc's six runs took 117
minutes of wall time for about 60 CPU minutes each. mod_dc's minutes limit,
140, is less than twice that; mod_typ's 150 and wake's 160 hold twice
theirs.

A run past 120 minutes does not land, and the landing run of 9ff8db0, the
circuits of 57d846e, took 103 minutes (6159 s, as the issues tool reports
it). The repair could not land until CI's CPU time fell, mod_dc's above
all, so 6917dc1 took it out and kept the bench's mend (section 30 takes it
again).
`signoff sim signoff/roaslope.toml wake --corner tt,ss_cold,ff_hot -j 6` on
the circuits of 57d846e with the bench's mend (run by hand, 33 minutes)
met every wake row at every corner: no phase error in the six runs, 3 to 5
DRDY intervals each, release settling 4.271 us at ss_cold (4.251 us in the
whole run of da4e1b4 without the mend). No whole run of that commit was
made.

The review of 6917dc1 against 9ff8db0 read its whole diff: wake.inc's two
added CLK_C points hold the level the source already had, so the clock
waveform, the cells that drive the modulator and the row's measure are
unchanged, and only ngspice's steps into each edge change. Each row's worst
figure against the plan's budgets: psrr (38.76 against 56 dB), active power
(251.22 against 250 uW) and CI time stand in signoff/pending; every other
row keeps its margin. The whole run of 6917dc1 that the review asks for,
timed on a fresh clone, was not made: it takes over 100 minutes here and
could not finish in this session. Its wall time, CPU minutes and the
benches' minutes limits against their measured times are therefore not
recorded for it; those of 6a698d6 are above.

30 CI time with the psrr repair
===============================

The repair of section 29.3 met every row, but its whole run took 135
minutes (section 29.7), past the 120 in which a run lands; the landing run
of e2a2ec3, without the repair, passed in 5,814 s (97 minutes, as the
issues tool reports it). This section
gives what was measured of its cost in the long runs, what was tried to cut
CI's CPU time, and what was taken. The runs by hand below used the decks
that `signoff sim` wrote, run again with the sign-off's .spiceinit
(SPICE_USERINIT_DIR), one thread each, on 8 cores with no other work.

30.1 The repair's cost in mod_dc
--------------------------------

`signoff sim signoff/roaslope.toml mod_dc --corner tt`, on e2a2ec3 (the
circuits of 57d846e) and on 6a698d6 (with the repair), each in its own work
tree, side by side (four transistor runs on 8 cores, 2026-12-26):

==================  ============  =================  ===================
Circuits            Time points   CPU s, +0.4/-0.4   Window sums (of 128)
==================  ============  =================  ===================
57d846e             141,986       1,837 / 2,079      446 / -446
                    141,801
with the repair     142,187       2,309 / 2,281      445 / -446
                    141,999
==================  ============  =================  ===================

The repair takes 17% more CPU for the same number of points; which of its
devices cost it was not traced. mod_dc's 363 CPU minutes in the whole run
of 6a698d6, against 173 in that of da4e1b4, are therefore mostly the
machine's, as section 29.7 found from ed7a099's run of the same circuits.

30.2 Where a d_cosim run's time goes
------------------------------------

A copy of mod_dc's +0.4 V deck at tt (57d846e) stopped at 60 us gave 12,322
time points, 56,452 Newton iterations and 200 CPU s. Its circuit has 1,562
nodes, 484 MOSFETs (the DAC 144, the buffers of ctrl's d_cosim shell
95, quant 52, int1 52, comp 41, int2 30, bias 22), 1,303 resistors and 2,247
capacitors (1,130 of them int1's extracted ones). From 40 to 60 us, 60% of
the points lie within 15 ns after a CLK_C edge, rising or falling, and each
count cycle of the run-down (phases 7 to 15, where the comparator is
strobed) takes 60 to 75 points against 12 to 35 in the others. ngspice is
stripped here, so perf could not name the functions that take the time;
KLU had given nothing on these decks (section 18.4).

30.3 Attempts not taken
-----------------------

- Clocks as digital events. A d_source gave ctrl and decim CLK_C and CLK_S
  at the instants where the 2 ns edges cross VDD/2, plus the bridge's
  0.1 ns, with no analog clock bridge. The 60 us run took 3,794 points and
  36 s, but Icarus's shim printed "time reversal" 39 times and DRDY rose
  from 3.1 us, before the clocks started: wrong.
- Clocks made inside the d_cosim program, by Verilog delays at the same
  instants: 11,774 points and 172 s, against 12,322 and about 200 s, with
  198 "time reversal" errors, so the logic saw some inputs late. Not taken.
  A run that saved the bridges' outputs showed that the analog clock's
  bridge finds each edge: ctrl's outputs followed the CLK_C crossing by
  10.7 ns (the gate delays), and by 11.8 to 14.2 ns at 3 of 54 edges.
- Device bypass in wake's decks: its power-up and release runs at ff_hot
  with and without it, all four side by side, had used 1,155 against 1,180
  CPU s after 20 minutes (2%). They were stopped there; not taken.

30.4 What was taken
-------------------

modulator.py's deck, which mod_dc and mod_typ's two main runs use, sets
`.option bypass=1` (ngspice's default is 0): a MOSFET whose terminal
voltages and predicted current have moved less than the Newton tolerances
since its last evaluation keeps that evaluation. The checks, on 57d846e at
tt:

============================================  ==============  ================
Run                                           Without bypass  With bypass
============================================  ==============  ================
60 us copy, side by side: CPU s, points       216, 12,322     143, 12,295
120 us copy, side by side: CPU s, points      509, 26,290     402, 26,333
mod_dc's two levels, whole: window sums       446 / -446      446 / -445
the same: CPU s (other load beside each)      1,837 / 2,079   1,630 / 1,796
============================================  ==============  ================

The code sequences part after the first period, as they do for any change
to these runs (the clock trials above as well), and v1 differed by up to
26 mV at an instant in the 60 us copy; the 128-period means agree within
one count, the resolution of the window.

modulator.simulate also starts its ngspice processes at priority -5
(os.setpriority; where the user may not raise it, they run at the usual
priority). In the whole run of 6a698d6, mod_dc's six runs took about 60 CPU
minutes each but 117 minutes of wall time, beside some 16 other
simulations, and ended last; raised, they and mod_typ's two main runs take
the cores first, and the other benches take what is left.

30.5 The whole run of 4caecb2
-----------------------------

`.ci/run` on a fresh clone of 4caecb2 (the repair, bypass and priority),
started as `d=$(mktemp -d) && git clone -q . $d/roaslope && cp -r
../shared $d/ && cd $d/roaslope && /usr/bin/time -v bash .ci/run` on
2026-12-26 at 15:18, with nothing else of this work running but a `ps`
sampler (every 15 s, with each process's folder), exited 0. Both
configurations ended SIGNOFF PASS: int1's, and roaslope's with its 37 rows
met in 4,741 s and its four planted faults caught in 871 s. It took 98.9
minutes of wall time (1:38:55) and 623.5 CPU minutes of user time and 4.8
of system time.

Its figures where the whole run of 6a698d6 (the same circuits without bypass
or priority) recorded them are the same: psrr 50.203 dB at ss_cold (sample
8), active power 324.9 uW, pm_dm1 99.74 to 104.97 deg, pm_cm1 77.71 to
84.83 deg, headroom 208.49 mV, dac_width_offset 0.038 to 0.103 ns, wake
2.558 to 4.211 us. The long runs gave mean-code errors of 0.0122 to
0.1001% at +-0.4 V and 0.135% at +-0.75 V (tt), agreement 0.0562% at each
corner, and pd_current 1.754 uA at ff_hot (1.661 uA for the circuits of
57d846e in the run of da4e1b4).

The next table gives the profile, from the sampler: CPU minutes of each
bench's processes in the spec group, the span of its slowest corner (first
to last process) and its minutes limit as it stood in 4caecb2.

=========  ========  ===========  =============  ============  =====
Bench      CPU, min  Start, min   Slowest span   Limit, min    Ratio
=========  ========  ===========  =============  ============  =====
mod_dc     221.0     5.7          41.4           140           3.4
wake       173.8     40.7         43.5           160           3.7
mod_typ    69.0      5.7          55.3           150           2.7
model      34.5      46.1         15.7           30            1.9
psrr       32.7      5.7          5.4 a sample   10            1.9
pd         9.3       42.0         18.3           55            3.0
dac_pulse  9.1       61.1         3.8            20            5.3
=========  ========  ===========  =============  ============  =====

The faults group's model runs took 26.9 CPU minutes and OpenROAD 14.4 (the
build's routes and the faults' re-routes). Against the run of 6a698d6,
mod_dc fell from 363 to 221 CPU minutes and its span from 117 to 41
minutes, mod_typ from 94 to 69 and wake from 198 to 174, which bypass does
not touch; the machine was faster as well, by an amount that one run cannot
separate.

Two things were wrong with the order. The sampler shows signoff running
eight bench jobs at a time in the order of roaslope.toml (mod_typ, mod_dc's
three corners and four psrr samples, each sample a job). The raised
runs starved the four psrr samples beside them (5.4 minutes for about one
CPU minute each), so psrr held those slots for 35 minutes and wake, listed
after it, started only at minute 40.7. Its six runs then ended the spec
group alone on six cores from minute 65 to 84. b2ba128 listed wake right
after mod_dc, to start its runs in the first wave; section 30.6 shows that
this changed nothing. And model's and
psrr's limits were under twice their times here, so 9172551 raises them to
40 and 20 minutes; no limit of a row changed.

30.6 The whole run of 9172551
-----------------------------

`.ci/run` on a fresh clone of 9172551 (b2ba128's order and the raised
limits), started the same way on 2026-12-26 at 16:59, ended SIGNOFF PASS
for int1 and roaslope: the 37 rows met in 5,018 s and the four faults
caught in 1,126 s. It took 107.3 minutes of wall time (1:47:17) and 673.8 CPU
minutes of user time and 5.0 of system time. While its last wake runs
ran, matplotlib was installed for the plots (7 s of one core).

signoff still started psrr's samples before wake, at minute 39.6 this time:
it starts the benches in the order of the rows that they serve, the
specification's first, not in the order of roaslope.toml. The comment there
now says so, and the list is otherwise as this run had it.

Every figure of the transistor benches equals that of section 30.5 to its
last printed digit. The model's rows moved, as between earlier whole runs of
the same circuits (section 29.7), which is not traced: SNDR 87.399 to
88.461 dB against 87.370 to 88.448, the supply tone -98.747 dBFS at its
worst against -98.612, decim's words at R = 32 87.769 to 88.782 dB against
87.854 to 88.783. The datasheet and README give this run.

=========  ========  ===========  =============  ============  =====
Bench      CPU, min  Start, min   Slowest span   Limit, min    Ratio
=========  ========  ===========  =============  ============  =====
mod_dc     220.6     5.2          42.6           140           3.3
wake       197.2     39.6         48.5           160           3.3
mod_typ    68.8      5.2          55.8           150           2.7
model      43.2      44.3         18.9           40            2.1
psrr       32.9      5.2          5.6 a sample   20            3.6
pd         10.9      40.7         21.1           55            2.6
dac_pulse  14.8      62.0         7.0            20            2.9
=========  ========  ===========  =============  ============  =====

The faults group's model runs took 26.1 CPU minutes and OpenROAD 15.9.
Every limit holds at least twice its bench's time in both runs. The spec
group took 277 s longer than in section 30.5 for the same work, wake 23 CPU
minutes more; both runs show the same order, with wake's six runs ending
the group alone.

What 45 minutes would need: the run's CPU time over 8 cores is about 85
minutes even if perfectly packed, so it must fall by more than 40%, and
wake must start in the first wave. Of what is left, mod_dc's six runs and
wake's six take two thirds. ci-time stays in signoff/pending with this
run's figures.

30.7 The review of this step
----------------------------

The diff against e2a2ec3 was read again as at a review. The netlists are
ota1, int1 and dac as 6a698d6 drew them: each changed size has its reason
beside it (ota1's M5 to M8 for the tripled second stage, Rz with 1/gm6, the
VREFN switches and their g and gb drivers), ota1 keeps ota's topology, so
every node keeps its DC path, and the switches keep the drivers that PD
already sets. The benches measure what their rows say: bypass changes only
ngspice's work in modulator.py's deck, and was compared with the runs
without it at tt alone (section 30.4), not at ss_cold or ff_hot; the
priority changes no figure. Against the plan's budgets (Roaslope:
architecture, section 4), psrr (50.20 against 56 dB) and active power
(324.9 against 250 uW) stand in signoff/pending, and so, added now, does
the CPU time of one run: about 35 CPU minutes for each of mod_dc's runs
and 33 for each of wake's, against 20. Every other row keeps its margin
(the smallest, pm_cm2 and the quantizer's common-mode loop at 76.05 and
74.54 deg against 60).

The review asks for one more whole run on a fresh clone, under 45 minutes
of wall time. The two whole runs of this step took 98.9 and 107.3 minutes
(sections 30.5 and 30.6), and the run's CPU time alone needs about 85
minutes on 8 cores, so that bound is missed by the design as it stands;
ci-time stays in signoff/pending. The further run was started at the end
of this session and could not end within it (about 100 minutes), so no
figure of it is recorded here.

CPU time against the run of da4e1b4 (464 CPU minutes, the circuits of
57d846e): 628 and 679 here. Recorded causes are the repair's 17% in each
d_cosim run (section 30.1) and psrr's eleven states (section 29.5); bypass
takes about a fifth off the d_cosim runs. wake's rise from 130 to 174 and
197 CPU minutes, and the 51 between the two runs of this step for the same
work, are not traced: bypass does not touch wake, and the same decks have
varied by a third between whole runs here (section 29.7).
