==============================================================================
Roaslope datasheet
==============================================================================

1 Description
=============

Roaslope is a second-order continuous-time delta-sigma modulator for a
1 kHz signal band, built as a SKY130 hard macro for an industrial sensor
interface. It samples at 256 kHz (OSR 128) and converts a differential input
of +-0.8 V full scale around 0.9 V to a 16-level code once a sampling
period. It runs from one 1.8 V supply that it may share with a digital core,
and it sleeps and wakes on its PD pin.

Two active-RC integrators form the loop filter. The second integrator's
output and the first's are summed by the quantizer's own integrator during a
fixed integrate window of four counter periods, after which that integrator
runs down against the reference until the comparator trips. The number of
4.096 MHz counter periods of the run-down is the code. The quantizer
integrator is never reset while converting, so its residue carries into the
next conversion and the comparator's offset and the run-down overshoot are
shaped with the quantization error. A single tri-level PWM DAC feeds the
code back into the first integrator as one pulse of \|q\| counter periods,
centred in the sampling period whatever the code, so its linearity needs no
element matching. A sinc3 decimation filter (decim) turns the codes into
24-bit words at 8, 4, 2 or 1 kS/s.

The block diagram shows the signal path.

.. code-block:: text

    INP --Rin--+                                  +---------------+
    INN --Rin--+-- int1 --V1--+-- int2 --V2------>| quant (int3)  |--V3--> comp --> ctrl --> CODE, DRDY, VALID
               |              +------------------>| integrate,    |                 |          |
             Rdac                                 | run-down      |<-- INTEG, RDP, RDN, DUMP   +--> decim --> DOUT, DOUT_RDY, DOUT_VALID
               |                                  +---------------+                                   ^
    VREFP/VREFN/VCM --> dac <-- UP, DN as even and odd strobes                                    RATE[1:0]
    (one pulse of |q| counter periods, centred on k = 8)
    bias --> every OTA and comp;  rst = PD or not bias.ok --> ctrl, decim and the integrating caps

Every OTA is a fully differential two-stage Miller amplifier with an NMOS
LVT input pair and resistive common-mode feedback; int1's runs its second
stage at three times the others' current, so that its supply rejection
holds while the DAC's current flows through its outputs. The resistors are
res_high_po units and the capacitors cap_mim_m3_1. A self-biased
constant-gm generator with its own start-up biases every block and tells the
control logic when its current is up. The conversion control (ctrl) is
synthesised to sky130_fd_sc_hd cells and placed and routed by the kit's
stock OpenROAD flow. It gates its counter clock off while rst is high, so
that in power-down only the clock input's three buffers switch. decim goes
through the same flow as a block of its own, gates its clock in the same
way, and clocks its filter registers only on a sample or a change of RATE. The first integrator is drawn in Magic; the other blocks are
schematics.

2 Pins
======

The macro has the pins in the next table.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground, shared by the analog blocks and the logic
   * - INP, INN
     - analog in
     - differential input, +-0.8 V full scale around VCM
   * - VREFP, VREFN
     - analog in
     - DAC and run-down references, 1.3 V and 0.5 V
   * - VCM
     - analog in
     - common-mode reference, 0.9 V
   * - CLK_C
     - digital in
     - counter clock, 4.096 MHz
   * - CLK_S
     - digital in
     - sampling clock, 256 kHz, edges on CLK_C falling edges
   * - PD
     - digital in
     - power-down, active high
   * - CODE[4:0]
     - digital out
     - code, two's complement, -8 to +8 without zero, updated once a period
   * - DRDY
     - digital out
     - high in counter periods 14 and 15 while CODE is stable
   * - VALID
     - digital out
     - high once the loop has settled after a reset
   * - RATE[1:0]
     - digital in
     - decimation ratio R = 32, 64, 128, 256 for 0 to 3 (8, 4, 2, 1 kS/s)
   * - DOUT[23:0]
     - digital out
     - filtered word, two's complement, updated once every R codes
   * - DOUT_RDY
     - digital out
     - high for one CLK_C period when DOUT takes a new word
   * - DOUT_VALID
     - digital out
     - high with a word whose 3R - 2 codes all came with VALID high and at
       the present rate

3 Operating conditions
======================

The macro is specified over the conditions in the next table. The three
sign-off corners (tt, ss_cold and ff_hot) lie at its ends.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - VREFP
     -
     - 1.3
     -
     - V
   * - VREFN
     -
     - 0.5
     -
     - V
   * - VCM
     -
     - 0.9
     -
     - V
   * - Differential input, full scale
     - -0.8
     -
     - +0.8
     - V
   * - CLK_C frequency
     -
     - 4.096
     -
     - MHz
   * - CLK_S frequency (CLK_C / 16)
     -
     - 256
     -
     - kHz

The benches drive every input through a real source impedance: 0.5 Ohm on
VDD, 10 Ohm on each reference, 100 Ohm on each input, and 50 Ohm with 2 ns
edges on each clock and on PD. The DAC's full scale is 15% above the
input's, so DC inputs up to +-0.75 V convert without clipping the loop.

4 Electrical characteristics
============================

Every figure below comes from the whole sign-off run that CI makes (`make
test`, a clean clone of commit 9172551, 2026-12-26), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors
low). The source column says what was simulated. "int1 extracted" means that
the drawn int1 is its extracted netlist (capacitance only) and every other
analog block its schematic with junction areas and estimated wire loads;
"schematic" means a bench that holds no int1. Where ctrl is in a bench, the
column says how: "ctrl's routed cells extracted" is its routed netlist with
each kit cell as Magic extracts it and the routed wire capacitance (wake, pd,
and in dac_pulse its four strobe flip-flops with their clock paths), and
"ctrl gate level" is the same routed netlist in Icarus through d_cosim (the
long whole-circuit runs, which use ngspice's device bypass; Roaslope design
notes, section 30). Model rows come from the real-number model with
the block parameters of the same corner (section 9). Rows marked stretch gate
nothing. The noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices make no noise in a transient.

.. include:: tables/characteristics.rst

Every row is met at every corner of its row, and the run ended SIGNOFF
PASS. psrr holds int1 with the DAC idle, up and dn and the input at 0 V and
at +-0.8 V, where int1's output stage carries the DAC current less the
input current. Its worst, 50.20 dB at ss_cold, meets the row but not the
plan's 56 dB target, and the active power, 324.9 uW, is past the plan's
250 uW target, because int1's second stage runs at three times the bias
current for psrr (Roaslope design notes, section 29). Both stand in
signoff/pending as plan targets. The power-down current, 1.75 uA at ff_hot, holds 1.18 uA from the
logic, read by a 0 V source between ctrl's supply pin and its cells in the
same run; ctrl's counter clock is gated off while it is held in reset.
decim's share, 0.0017 uA, is a bound: pd holds decim's rail at VSS behind
the header, so that its meter reads the header's off current at its largest,
because decim's extracted cells need 12.7 GB in one ngspice process. The
power row does not yet count decim's rail, which the long runs simulate at
gate level; both stand open in signoff/pending.
The wake bench simulates ctrl's routed netlist as transistors, each kit cell
as Magic extracts it from the kit's layout and each net with its routed wire
capacitance, in both its cases (Roaslope design notes, section 18).

The mean-code rows are untrimmed. The typical row averages 64 periods with
sinc2 weights after 24 settling periods. In these runs PD is released 1.1 us
after a 2 us supply ramp and the clocks start after the release. The figure
depends on the loop's state at the release, and after a long power-down the
same window reads a larger error. The DC rows average 128 periods plainly
after 24. Power is the mean of VDD times its current plus the power
drawn from each reference over the typical row's window, plus ctrl's own
power from a transistor run of its routed cells fed four codes of the same
window (11.50 uW at tt), at the level of +-0.75 V whose total is larger
(both levels gave 324.90 uW in that run). The power-down current includes the
logic and the references, with the clocks running.

5 Conversion timing
===================

Each sampling period holds 16 counter periods (Tc = 244.14 ns), counted as
k = 0 to 15 from the CLK_C rising edge that follows a synchronised CLK_S
rising edge. The next table gives the phases.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - k
     - Quantizer integrator
     - Comparator
     - DAC
   * - 0 to 3
     - integrates the loop filter's outputs (4 Tc)
     - idle
     - VCM
   * - 4
     - holds
     - takes the sign of V3 on the falling edge
     - pulse of the previous code starts at 8 - \|q\|/2
   * - 5 to 12
     - runs down against the reference until the trip
     - decides on every falling edge, read on the next rising edge
     - pulse ends at 8 + \|q\|/2 (odd codes switch on falling edges)
   * - 13 to 15
     - holds its residue; shorted (dump) after a run-down without a trip
     - idle
     - VCM

CODE[4:0] is the signed run-down count in two's complement, from -8 to +8
without zero. It changes once a period at the CLK_C rising edge that starts
k = 13, one counter period before DRDY rises, and stays until the same edge
of the next period. DRDY is high during k = 14 and 15, so CODE may be read on
the rising edge of DRDY. The code of one period sets the DAC pulse of the
next, and every pulse is centred on k = 8, whatever its length. ctrl gives
each pulse on one of four strobes (up or dn, for even or odd lengths), each
straight from a rising-edge flip-flop, so that both edges of every pulse
pass the same cells; the DAC merges each pair in matched NORs.

6 Decimation filter
===================

decim is a third-order cascaded integrator-comb (sinc3) filter. Three
integrators run at 256 kHz and take CODE on every rising edge of DRDY, and
three combs run at the output rate, once every R codes. Both work in 29-bit
modulo arithmetic (5 + 3 log2 256 bits), so a wrap in the integrators is
undone by the combs. The comb output is scaled by
2^(20 - 3 log2 R), so that every rate has the same full scale. decim runs on
CLK_C, is held in reset with ctrl and gates its clock off while it is.

The next table gives the word format.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Format
     - two's complement, 24 bits
   * - Constant code +8, -8
     - 2^23 - 1 (saturated), -2^23
   * - One code step
     - 2^20
   * - Input full scale, +-0.8 V
     - +-0.870 x 2^23 (7,294,442) at the nominal loop gain, 16 x 10/23
       levels per 0.8 V
   * - Rounding
     - exact at R = 32 and 64; at R = 128 and 256 the sum is shifted right
       by 1 and 4 bits, rounding toward minus infinity

A word holds the R codes since the previous word and the 2R - 2 before
them. The word boundaries count from the first code after reset, or after
a change of RATE. DOUT and DOUT_RDY change on the CLK_C rising edge one
period after the rising edge of DRDY that carries a word's last code.
DOUT_RDY stays high for one CLK_C period and DOUT holds until the next word.
DOUT_VALID counts codes, not words. It is high only when the 3R - 2 codes of
the word all came with VALID high and at the present rate, so the first
valid word ends with the (3R - 2)th to (4R - 3)th code taken with VALID high
(94 to 125 codes, 367 to 488 us, at R = 32). RATE is synchronised to CLK_C by two flip-flops,
and a change clears the filter, so that the third word at the new rate is
the first valid one and is exact.

.. include:: tables/decim_rates.rst

The band edges are one eighth of the output rate, except 256 Hz at R = 128.

.. figure:: plots/decim_response.png

   decim's magnitude at each rate against the input frequency, with each
   band edge dashed. It is computed from the sinc3 formula, not simulated
   (python3 scripts/plots.py --formula).

The model bench runs decim's RTL on the model's codes in Icarus at every
corner. RATE = 0 takes the -3 dBFS sine at 328.1 Hz, whose last 512 valid
words are judged in the 1 kHz band, and RATE = 2 a -3 dBFS sine at 85.9 Hz,
whose last 256 valid words are judged in a 256 Hz band. Each record of
words gets its own Blackman-Harris window, the tone completes a whole number
of cycles in it, and only the words after the last one with DOUT_VALID low
are used. The row decim_sndr of section 4 holds the R = 32 figure to 72 dB.

.. include:: tables/decim.rst

7 Power-down and wake
=====================

PD high turns off the bias generator and every OTA and the comparator, opens
the DAC's switches, holds ctrl in reset and shorts the integrating
capacitors. It also turns off decim's supply header, so that decim loses its
state, and its outputs are held low on the always-on supply until it is
powered again. The header is an HVT PMOS of L = 0.5 um and 7 x 1000 um,
sized for a drop of 13.7 mV at decim's 6.59 mA clock-edge peak at ss_cold
taken as DC (the header's schematic alone). With decim's extracted cells
behind it at ss_cold the transient drop is 27.1 mV at a 6.96 mA peak, above
the 20 mV aimed at (`signoff sim crossings/header.toml header_drop` on the
design of commit da4e1b4, run by hand outside CI; design notes, section
28.8), and stays open in signoff/pending. A two-stage driver turns it off at once and on over about
1 us, so the rail charges with less than 0.3 mA. The isolation gates clamp
DOUT, DOUT_RDY and DOUT_VALID while rst is high, which covers the header's
ramp and decim's reset as well as power-down. Internally, rst is PD or the bias generator's ok low, so the same
reset also covers power-up with PD held low. CODE and DRDY are low and VALID
is low while rst is high, as are DOUT, DOUT_RDY and DOUT_VALID.

rst asserts ctrl at once and is released on the second CLK_C rising edge
after it falls. ctrl then waits for the next CLK_S rising edge, so the first
conversion is a whole sampling period and the first DRDY comes one to two
sampling periods after the release. VALID rises with the 97th code after
reset, 97.1 to 98.1 sampling periods (379 to 383 us) after rst falls, and
stays high until the next reset. The count was set from the model's slowest
wake at +-0.8 V, with every RC product 25% low or high, clipping
integrators and the block parameters of each corner: the code settles
(16-code mean within a quarter level of its final value) by code 53, so 96
leaves 43 codes of margin.

The wake, power-up and VALID rows of section 4 were taken with clocks
running, +0.1 V in, PD released 5 us into the run, 3 us after the end of a
2 us supply ramp (the wake bench's release case), or held low through a
10 us supply ramp (its power-up case). The wake figures therefore hold for a
short power-down. After a longer power-down both integrator outputs start
from their power-down level and settle later. While rst
is high ctrl's counter clock is gated off, and it restarts with a whole pulse
after rst falls. Settling is the time until the bias current is
within 1% of its final value and both integrator output common modes within
10 mV of theirs, from the release or from the end of the ramp.

8 Untrimmed offsets
===================

No offset is trimmed.

.. include:: tables/offsets.rst

9 Model parameters
==================

The real-number model (model/roaslope_model.sv) steps each integrator as a
two-state difference equation, the capacitor voltage and the OTA output, with
its RC products and its OTA's loaded DC gain and unity-gain frequency, so
that the quantizer's integrate charge comes out 14% to 18% below the ideal
over the corners, against 13% to 16% in the transistor transient. It carries the comparator offset, the DAC's level,
pulse-width offset and sign-dependent area, int1's input-referred noise as a
seeded sequence sized from its .noise figure, and each block's gain from the
supply at 1.0245 MHz. The model bench extracts every parameter at its corner
from short block benches (AC runs of the three integrators, a quantizer
transient, the DAC pulse bench, a comparator ramp and int1's .noise) and then
runs a -3 dBFS sine at 328.125 Hz and a 20 mV supply tone at 1.0245 MHz, each
judged over 16,384 periods after 64 settling periods. The sine runs 16,640
periods, so that decim gives 512 valid words at R = 32 from it, and a third
run of 33,536 periods carries the sine at 85.9375 Hz through decim at
R = 128 (section 6).

.. include:: tables/parameters.rst

The supply gains and the comparator and int1 offsets come from 10 mismatch
samples at psrr's seeds, in psrr's idle state at 0 V, which the model bench
runs at its corner. Each is
the sample of largest magnitude, and a supply gain takes the sign of its real
part at 1.0245 MHz. Without mismatch the supply gains sit at the solver's
floor. Note that the supply-tone row reads the model's noise around 500 Hz,
because the tone itself is near -155 dBFS at tt (Roaslope design notes,
section 20).

10 Typical performance curves
=============================

The curves come from the runs named under each one. `make model-runs` runs
the model bench at each corner and then the long records with its parameters;
`make plots` writes the pictures from those records and from the last
sign-off run. The pictures below were written from `make model-runs` at tt,
ss_cold and ff_hot on commit 71932cd (2026-12-25; the model is the same in
da4e1b4, whose testbench adds decim, which those runs leave off) and from
the whole sign-off runs named under each.

.. figure:: plots/spectrum.png

   Spectrum of the model at -3 dBFS, 328 Hz, with the block parameters of
   each corner (make model-runs, commit 71932cd).

.. figure:: plots/sndr_level.png

   SNDR in the 1 kHz band against input level, model with block parameters
   (make model-runs, commit 71932cd).

.. figure:: plots/dc_error.png

   Mean-code error against DC input: transistor points from the whole
   sign-off run of commit da4e1b4 (mod_dc at +-0.4 V, every corner; mod_typ
   at +-0.75 V, tt) over the model's line (make model-runs, commit 71932cd,
   the same 24 + 128 period window).

.. figure:: plots/psrr.png

   int1's supply rejection against frequency, extracted, 10 mismatch samples
   at each corner, the worst of the DAC's idle, up and dn states, with the
   input at 0 V and +-0.8 V, at each frequency (whole sign-off run of commit
   9172551, psrr bench).

.. figure:: plots/noise_density.png

   int1's input-referred noise density, .noise estimate, extracted (whole
   sign-off run of commit 9172551, noise bench).

11 Layout
=========

The first integrator is drawn by layout/int1.tcl in Magic. The OTA's input
pair and its loads are interdigitated in common centroid with dummies, the
input and DAC resistor units form one common-centroid row with end dummies,
and the integrating capacitors form a common-centroid row inside a ring of
dummies, with guard rings around the pair and the resistors. It passes
KLayout's and Magic's DRC and LVS in signoff/int1.toml.

.. figure:: plots/int1_layout.png

   int1 as drawn (make layout, commit 9172551).

ctrl is placed and routed by the kit's stock OpenROAD flow on sky130hd
(flow/run.sh). The transistor benches (wake, pd) simulate the routed
netlist, clock tree and hold buffers included, with each kit cell as Magic
extracts it from the kit's layout (junction areas and inner wiring) and each
routed net's wire capacitance from the flow's SPEF. The long whole-circuit
runs (mod_typ, mod_dc) simulate the same routed netlist at gate level in
Icarus through ngspice's d_cosim.
