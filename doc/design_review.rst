==============================================================================
Roaslope design review
==============================================================================

1 Findings
==========

The plan was reviewed before any design work by reading and arithmetic, each
finding backed by a failing case. A second review of the plan added R10 and
R11, a review of the first landing R12 to R15, a review of the signed-off
design R16 to R21, a review of the plan beyond the specification A1 to
A5, of which A2 and A3 bear on the decimation filter built so far, and a
review of the decimator landing R22. The table
gives each finding with its failing case, its severity, the fix taken in the
design, and the test or run in this project that covers it. The state column
says what has been run so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - R1
     - A PMOS input pair at 0.9 V leaves the tail with no headroom at ss,
       1.62 V, -40 C.
     - Blocks the headroom row
     - NMOS LVT input pair with its tail to VSS.
     - ota_sat at every process corner at 1.62 V and -40 C; noise and stab
       once at ss_cold.
     - Run: ota_sat margin 209 to 243 mV at 1.62 V, -40 C; noise at ss_cold 15.3 uVrms; stab at ss_cold 56.8 to 67.8 degrees
   * - R2
     - A DAC pulse starting at a fixed edge moves its centre with the code
       (HD3 near -64 dBc at 333 Hz).
     - Blocks SNDR
     - Every pulse centred on k = 8, odd codes on CLK_C falling edges; the
       model integrates each pulse between its edges.
     - dac_pulse (centroid_ns); model run sine_332.
     - Run: dac_pulse centroid within 2.2 ns of k = 8 at every corner; model sine_332 95.7 dB
   * - R3
     - Coefficients that relied on a direct term ran away at +0.75 V.
     - Blocks the typical row
     - Loop with no direct term: A' = 0.5, B = 0.06.
     - Model runs dc_pos, dc_neg, step_pos, step_neg and sine_332.
     - Run
   * - R4
     - The DC budget was a root sum at 0.4 V with a 32-period window.
     - Blocks the typical row
     - Linear budget at 0.75 V; mod_typ averages 64 periods with sinc2
       weights after 32 settling periods, mod_dc 128 after 32.
     - tests/test_measure.py (synthetic sequences of known mean); mod_typ
       and mod_dc print gain and offset.
     - Run
   * - R5
     - Logic leakage at 125 C may exceed its 2 uA share.
     - May block pd_current
     - DAC registers behind a clock gate. ctrl alone leaks about 2 uA, and
       the whole power-down current is half its limit, so the logic runs
       from VDD; a PD header tried first broke the logic (design notes,
       sections 3 and 6).
     - Leakage of the synthesised ctrl alone at ff, 1.98 V, 125 C; pd at
       ff_hot prints the logic's share apart.
     - Run: pd 2.49 uA at ff_hot; a second copy of ctrl in the same
       bench draws 2.04 uA
   * - R6
     - A whole-circuit run of 2 x 160 periods in one process exceeds the CI
       target.
     - Blocks the CI target
     - Each DC level its own ngspice process, side by side; TMAX 20 ns.
     - CPU time of 16 periods at tt and ss_cold, in the design notes (section 4).
     - Run: 35 s (tt) and 45 s (ss_cold) a period with transistor logic; the long runs moved to the gate-level netlist (design notes, section 4)
   * - R7
     - A 0.3 ns sign-dependent pulse error leaves too little SNDR margin.
     - Erodes margin
     - Pulse-area budget of 0.2 ns (see R10 for the figure that matters).
     - dac_pulse (area_diff_ns, width_offset_ns); model run sine_113.
     - Run: area difference under 0.02 ns at every corner
   * - R8
     - ota_sat as a plain deck needs device names that the sign-off
       renumbers.
     - Blocks the headroom row
     - ota_sat is a command bench that finds the pair and tail by their
       nets and fails when it cannot.
     - tests/test_ota_sat.py (tail missing must fail); ota_sat at ss_cold.
     - Run: test_ota_sat.py; ota_sat at ss_cold without --schematic
   * - R9
     - With PD as the only reset, power-up with PD low leaves ctrl in any
       state.
     - Blocks the valid flag
     - bias gives ok; rst = PD or not ok holds ctrl in reset and shorts the
       integrating caps.
     - wake bench, power-up run with PD low.
     - Run: wake power-up case at tt, CMs settled 0.4 us after the ramp; VALID is held low for 96 codes after reset (design notes, section 14), valid_high_us = 0 in the wake run at tt
   * - R10
     - Equal rise and fall errors in both DAC paths make every pulse 1 ns
       long. The area difference between signs stays 0 and meets its budget,
       but the error follows sign(q) and distorts (model: 70.9 dB SNDR at
       -3 dBFS, 332 Hz).
     - Blocks SNDR
     - The pulse-width offset, the mean of the +m and -m areas extrapolated
       to m = 0, is held to 0.2 ns as a row of the project's own.
     - dac_pulse (width_offset_ns); model runs sine_332_width_1ns and
       sine_332_width_0p2ns.
     - Run: width offset 0.006 to 0.132 ns; model 1 ns gives 70.9 dB; the model does not take the measured figure yet (model-parameters pending)
   * - R11
     - The quantizer integrator is never reset, so at +0.8 V with fast RC it
       winds up and the codes cycle between 8 and 1 for over 100 periods.
     - Blocks the valid flag after wake
     - ctrl asserts dump after a run-down that ends without a trip, and the
       top ORs it into quant's reset for phases 13 to 15.
     - Model runs wake_fast_rc, wake_slow_rc and their negative twins with
       clipping integrators.
     - Run

   * - R12
     - stab broke each loop at the OTA's output drains, leaving a positive
       loop closed through Cc, C1 and the pair, so T had right-half-plane
       poles. Its phase passed 180 degrees at \|T\| = 3.56 (int1 DM, tt), 2.62
       (int2 DM, ff_hot) and 2.68 (quant rdp, ff_hot), and 415 degrees was
       printed as 55.
     - The six stability rows could pass an unstable loop
     - Differential loop broken at the pair gates, common-mode loop at the
       CMFB sense gate, both by Tian's double injection; the phase is never
       folded, a loop with an unreadable margin prints no figure, and the
       gain margin is printed beside each phase margin.
     - tests/test_measure.py and tests/test_stab.py (known margins, a
       folded turn, a second crossing, a missing net),
       tests/test_loop_step_post.py; stab at every corner and crossing;
       loop_step at tt; fault ota_miller_cap.
     - Run: 74.6 to 109.5 deg, 18.1 to 35.1 dB at tt, ss_cold, ff_hot;
       steps ring at no loop; the fault gives -9.05 deg
   * - R13
     - psrr.sp and noise.sp biased int1, int2 and quant from ideal current
       sources on VDD, with no supply gain or noise of the bias; the worst
       psrr sample was 57.81 dB (ss_cold).
     - The psrr row read optimistic
     - Both benches bias every block from the bias cell on the rippled VDD,
       PD low, with comp as ib4's load; psrr prints the untrimmed offset;
       noise checks that the poly resistors make thermal noise.
     - psrr, 10 samples at tt, ss_cold and ff_hot; noise at the same
       corners.
     - Run: psrr worst 56.21 dB (ss_cold); noise 15.43 to 18.20 uVrms;
       offset 2.16 mV worst
   * - R14
     - ctrl's transistor netlist took wrong states inside the whole circuit
       (DRDY intervals of 0.16 to 1.94 periods at tt, +0.4 V);
       chgtol=1e-17 did not mend it.
     - No run showed the real logic converting
     - The cause is numerical: the kit cells carry no node capacitance, so
       ngspice crossed each 2 ns clock edge in 0.4 to 0.8 ns steps. The
       wake deck puts breakpoints every 0.25 ns through each CLK_C edge
       and counts the CLK_C edges between DRDY rises.
     - Bisection in the design notes (section 5): gear, ctrl alone on
       replayed inputs, breakpoints; wake prints phase_errors at every
       corner, held to 0 by the project's row.
     - Run: 8 errors in 175 edges before, 0 with the breakpoints; wake at
       every corner in the whole run (design notes, section 13)
   * - R15
     - The leaf schematics were written by Python as grids of symbols
       joined by labels (66 resistor symbols in int1, 222 in quant), so
       the sheet was not the source and showed no signal path.
     - The schematic view was unreadable at review
     - The .sch files are the sources, placed in signal order, unit strings
       as vector instances, sizes explained beside the devices; the writer
       is removed.
     - netgen of the old against the new netlist for all seven cells; stab,
       noise and dac_pulse at tt before and after.
     - Run: every cell matches uniquely; stab and noise equal to the
       printed digits, dac_pulse within 1 ps (design notes, section 8)

   * - R16
     - dac_pulse drives up and dn through a buf_2 from ideal sources, while
       ctrl makes each request as an or2_2 of a dfrtp_1 and a dfrtn_1; with
       those cells the width offset at ss_cold is 0.211 ns and odd and even
       codes differ by 0.215 ns.
     - The DAC row fails on the real path, and the model's SNDR is 3.5 dB
       optimistic at ss_cold
     - Four strobes from one flip-flop type, merged in the DAC's matched
       NORs; the cells that only load ctrl's clock nets become their pin
       capacitance, so dac_pulse finishes in about 7 CPU minutes; req_up
       and req_dn wait, on their falling edge, as long as the cm switch's
       break (design notes, sections 21 and 25).
     - dac_pulse from ctrl's extracted strobe cells with their clock paths
       at every corner, with the odd-even row at 0.1 ns; the same bench at
       the five crossings (`make crossings`); the model's DAC block run
       from the same deck.
     - Run: width offset 0.050 to 0.103 ns and odd against even codes
       0.009 ns at worst in the whole run of 66ac89c; 0.013 to 0.109 ns at
       the crossings (design notes, sections 25 and 26)
   * - R17
     - The datasheet's source column copies signoff's netlist field, which
       says schematic whenever any cell of a bench is undrawn.
     - A figure with the wrong source
     - The table writer labels a row from its bench: a deck that
       instantiates int1 or includes the top, or a command bench that
       lists int1, is "int1 extracted, others schematic".
     - tests/test_datasheet_tables.py on decks in tests/cases/datasheet
       (with int1, with the top, without int1) and on the modulator's
       benches.
     - Run: the tests pass; the tables are written from the whole run
   * - R18
     - psrr and noise held the DAC at VCM; with it on the references ss_cold
       sample 1 falls to 49.95 dB.
     - The psrr margin was stated for the idle state only
     - Both benches run idle, up and dn and take the worst; the switches
       were not widened (design notes, section 19).
     - psrr's 10 samples and noise at tt, ss_cold and ff_hot in the three
       states, each reference state on the even and on the odd strobe, a
       high strobe following VDD (design notes, section 27.3).
     - Run: psrr worst 49.95 dB (ss_cold, dn); noise worst 18.20 uVrms
   * - R19
     - The power row came from mod_typ, where ctrl runs in Icarus and draws
       nothing.
     - The power row left out the logic
     - mod_typ replays four codes of each level's window into ctrl as
       transistors and adds ctrl's power, read from its own 0 V source
       (design notes, section 22).
     - mod_typ at tt, which checks that ctrl gives back the codes it was
       fed; tests/test_logic_power.py.
     - Run: 11.3 uW of logic at tt outside CI; the whole run gives the row
   * - R20
     - `make run` on a fresh clone failed, because run did not build int1's
       layout.
     - A new user's first command failed
     - run depends on the layout.
     - `make run` on a fresh clone with an empty HOME.
     - Run: `make run` alone on a fresh clone of 71932cd with an empty
       HOME exited 0 in 27 minutes (typical 0.0999 %, power 251.22 uW,
       2026-12-25; design notes, section 27.2), and `.ci/run` on a clean
       clone of the same commit ran `make test` to SIGNOFF PASS (section
       27.1)
   * - R21
     - The model's supply gains and offsets came from runs without
       mismatch, at the solver's floor.
     - The stretch row and the offsets table said nothing of a real part
     - The model bench runs 10 mismatch samples at psrr's seeds and takes
       the worst gain and offset (design notes, section 20).
     - model at tt, ss_cold and ff_hot; tests/test_mismatch.py.
     - Run: supply gains 1.7e-3 to 7.3e-3; tone still reads the model's
       noise near -99 dBFS, the tone itself being near -155 dBFS
   * - R22
     - psrr held its reference states at +-1.84 V; at 0 and +-0.8 V
       only 38.76 dB.
     - Blocked psrr
     - int1's own OTA, second stage at 3 ib; VREFN switches at W = 6
       (design notes, section 29).
     - psrr, 11 states.
     - Run: 50.20 dB; 56 dB target pending
   * - A2
     - dout_valid counted words: with VALID rising on the last sample of a
       word, the third word at R = 256 still held 253 samples from before
       VALID, about 0.27 level off after a -0.4 to +0.4 V change across
       power-down.
     - Valid words wrong by more than the DC limit
     - dout_valid counts samples: a counter cleared by VALID low, a rate
       change and rst must reach 3R - 2 before a word counts. A rate change
       also clears the filter (design notes, section 28.1).
     - The logic bench's decim cases against a direct sinc3 sum: VALID
       rising on the last sample of a word and one sample before it at
       R = 256, VALID low for one sample, rate changes and resets mid-word.
     - Run: 0 failures in 368,370 decim checks in the whole run of da4e1b4
       (design notes, section 28.7); the planted comb fault gave 122
   * - A3
     - decim as a soft block on the core's rail left the power-down row;
       counted, its clock draws about 21 uA and its leakage 5 to 6 uA at
       ff_hot.
     - Blocks pd_current
     - decim inside the macro on vdd_dec behind a PD-controlled header
       (cells/header.sch), its clock gated from rst, its outputs clamped
       low on the always-on rail.
     - pd at ff_hot with decim's extracted cells behind the header and its
       share through its own meter; wake with the header and decim in
       d_cosim.
     - Run: the routed decim leaks 21.1 uW at the ff, 100 C, 1.95 V Liberty
       (OpenSTA), four times the row on its own; behind the header pd_current
       is 1.661 uA at ff_hot with 0.0017 uA through decim's meter, a bound
       taken with decim's rail held at VSS, since its extracted cells are not
       yet in the deck (signoff/pending, decim-pd-cells); wake gives the
       header's turn-on in 0.618 to 1.103 us (whole run of da4e1b4); the
       header drops 27.1 mV at decim's clock-edge peak at ss_cold, against
       20 mV (design notes, section 28.8)

2 Runs behind the table
=======================

The model runs and the CPU-time runs are recorded, with their figures, in the
design notes. The bench figures in the table come from `signoff sim` runs on
the schematic at each corner during the design of each block, and from the
whole `signoff run` that CI makes.
