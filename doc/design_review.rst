Design review
=============

The plan was reviewed before design work by reading and hand calculation only. Each
finding below was worked as a concrete failing case, fixed in the plan, and given a test
or a run in this project. The results come from the schematic, in the sign-off run of commit 6cb8aaa unless they
name a make target; a run that has not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - R1
     - With S_x between OUT and C2, a transmission gate at slow (1.62 V, -20 C) stops
       conducting for OUT between about 0.75 V and 0.97 V, which puts a pole near the
       phi2 loop's crossover for most of a conversion at 3C1/4.
     - serious
     - S_x joins the summing node to C2's top plate (Y), and C2's bottom plate is OUT, so
       every summing-node switch opens and closes at VCM. Ron of S_fb and S_x at most
       1 kOhm at slow.
     - ``ota_loop`` in phi2 at slow, ``conv_q3`` at slow, ``make sw-ron``
     - phi2 phase margin 90.2 deg at slow; code 48 at slow; S_fb and S_x 699 Ohm at slow
   * - R2
     - Mode signals change 0.5 to 1 ns after CLK rises while S_x is still closed for
       2 to 4 ns, so CR and E1 move with S_x closed at the end of the 64th accumulation
       (0.3 to 2.5 LSB, set by gate and controller delay).
     - serious
     - Mode changes pass through latches that are transparent only while the delayed
       phi1 is high. Drive plates rest at their phi1 level outside their step. Only HOLD
       acts at once, when PD rises.
     - ``make ctrl-delay`` (conv_q3 at slow with the controller's output delay at 0.1 ns
       and 5 ns), ``make out-step``
     - ``make out-step``: accumulation step +0.08, +0.26 and -0.41%, first full step
       +0.00, -0.12 and +0.43%, half step +0.16, -0.09 and +1.04% at tt, slow and fast;
       ``make ctrl-delay``: code 48 with both delays at slow; plate selects never moved with the wrong
       switch closed (``phases``, every corner)
   * - R3
     - At VCM = 0.6 V the PMOS half of a transmission gate is off, so there is no
       cancellation. S_fb sized for 1 kOhm leaves about 2 fC per opening at tt, giving
       code 50 at 3C1/4 and 18 at C1/4.
     - serious
     - Dummy switches on the summing-node side of S_fb and S_x, gated in antiphase and
       trimmed in the loop. Residue at most 0.1 fC per cycle at every corner.
     - ``make sw-charge`` (tt, slow, fast), ``conv_zero`` and ``conv_q1`` at tt
     - ``make sw-charge``: -0.050, +0.030 and -0.083 fC per cycle at tt, slow and fast;
       codes 0 and 16 at tt
   * - R4
     - CODE = floor(x) puts x = 0, 16, 48 and the whole ramp on decision edges, so finite
       gain alone hides code 63.
     - serious
     - C1 is four units and the first extraction fires two of them, uncounted, so
       CODE = round(x).
     - ``conv_zero``, ``conv_q1``, ``conv_q3``; the ``model`` bench, which counts missing
       codes on a mid-code ramp and takes INL from the 63 code edges found by bisection,
       with its own tests (tests/test_model_bench.py)
     - codes 0, 16 and 48 at tt (extracted core); no missing code and INL 0.0010 LSB at slow
       (model, CI run of commit 91ace75)
   * - R5
     - A 60 degree OTA target leaves out S_fb's Ron and part of the load, so the loop
       would read 42 to 53 degrees.
     - serious
     - The OTA is designed for 70 degrees through the real S_fb into at least 6.5 pF.
       ``ota_loop`` holds transistor switches and the comparator's load in both phases.
     - ``ota_loop`` at every corner
     - 80.7 to 82.6 deg over the three corners
   * - R6
     - Phase wires beside the summing node couple 0.4 to 0.9 fF in layout, which is 1.1
       to 2.4 LSB at 3C1/4.
     - serious
     - Shields over the summing node and Y. Extracted coupling from every switching net
       to both stays under 0.05 fF.
     - ``first_conversion`` on the extracted core, a listing of coupling to the summing
       node and Y
     - code 48 on the extracted core at tt, slow and fast; the ``coupling`` bench reads
       0.00000 fF, under 0.05 fF (C-only extraction, CI run of commit 91ace75)
   * - R7
     - dC made by scaling one MIM device does not follow C1 over the capacitor corners
       (x = 48.13 at slow and 47.87 at fast).
     - moderate
     - dC is built from whole units identical to C1's unit, and every conversion bench
       prints 64·dC/C1 (``x_in``).
     - every conversion bench
     - x_in 48.00 and 80.00 at tt, slow and fast, and 16.00 at tt
   * - R8
     - Once the core is drawn, C2 can no longer be made 20% low for ``c2_shift``.
     - moderate
     - The C2 array is a leaf cell of its own, typed out in 32-, 40- and 48-unit versions
       by cells/gen_c2.py, and ``c2_shift`` swaps the version.
     - ``c2_shift``; ``make cells-check`` compares the committed netlists with the
       generator
     - shifts 0 and 0 at tt with the three extracted arrays, which pass DRC and LVS in
       signoff/alrslope_core.toml (CI run of commit 91ace75)
   * - R9
     - No binding row checks that the bias is off in power-down, and no bench applies an
       over-range input.
     - moderate
     - Rows pd_bias_off (at every corner) and overflow (conv_over at every corner).
     - ``pd_leak`` and ``conv_over`` at every corner; the planted fault bias_no_pd_clamp
       (tests/faults/bias_no_pd_clamp.patch), which removes the bias PD clamps
     - 1.15, 1.20 and 7.7 nA with PD high at tt, slow and fast; OVF 1 at every corner; the
       fault reads up to 12,477 nA and fails pd_bias_off (extracted core, CI run of commit
       91ace75)
   * - R10
     - An uncancelled pfet_01v8_lvt comparator pair needs about 170 um2 per device for
       1.2 mV sigma, adding about 1 pF to OUT.
     - moderate
     - The preamp stores its input offset in phi1, which also cancels the OTA's offset.
     - ``cmp_offset`` at slow with 30 seeds, ``conv_q3`` with 5 seeds at tt
     - comparator input offset sigma 0.54 mV at slow over 30 seeds; code 48 in all five seeds at tt

Second review
-------------

A second reading of the plan raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - S1
     - During wake-up the hold switches tie OUT and the summing node to VCM while the OTA
       starts, so the OTA has no feedback. Its offset saturates the second stage, which
       pulls VCM down through its 1 kOhm source, and the disturbance is still decaying
       when accumulation starts (about 3 LSB).
     - serious
     - The hold switches open when PD falls, and the controller holds RST through the
       wake-up, so S_fb and S_x keep the OTA in unity gain. ``conv_q3``, with its
       mismatch seeds, raises START during the wake-up so the conversion follows at once.
     - ``conv_q3`` at every corner and 5 seeds at tt; the controller's testbench checks
       hold = 0 and rst = 1 through the wake-up
     - code 48 at every corner and in all five seeds; the testbench checks the run lengths of the mode patterns with hold and rst taken together, so it does not tell them apart
   * - S2
     - If HOLD or RST were decoded from the state register, a change such as 011 to 100
       could pulse them, and a 1 ns closing of S_x at code 48 moves about 5 LSB.
       Simulations without gate delays cannot show it.
     - serious
     - HOLD, RST, ACC, EXA and EXB each come straight from a flip-flop, with HOLD's
       flip-flop set asynchronously by PD.
     - ``make ctrl-structure`` proves it on the synthesised netlist
     - passes (row registered_modes, 0 decoded outputs); the self-test with a decoded rst fails it as it must

Review of the first build
-------------------------

A review of the first build on transistors, by the same method, found five faults. The
results name their runs; "schematic" and "extracted" say which netlist of the integrator
core they simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - B1
     - S_x, an nfet_01v8_lvt of L = 0.15 um with its source on Y, leaks C2's charge in
       phi1 at fast when Y falls to about 0.05 V (x = 63, VR = 0.35 V): about a hundredfold
       more than at VCM, up to 3.5 LSB low near full scale.
     - serious
     - S_x and S_fb are nfet_01v8 of W = 6 um, L = 0.25 um, with their dummies on the same
       device and retrimmed against each other. Ron at slow stays under 1 kOhm.
     - ``sw_leak`` (row y_leak, every corner), ``sw_ron`` (row switch_ron), ``make
       sw-charge``, and one conversion near full scale at fast with VR = 0.35 V
       (``conv_top`` in benches/runs.toml, outside CI)
     - ``sw_leak`` 0.00089, 0.00077 and 0.0026 fC per phi1 at tt, slow and fast (0.099 fC at
       fast before), ``sw_ron`` 415, 765 and 341 Ohm (schematic, CI run of commit 7e9c535);
       ``sw_charge`` with the retrimmed dummy about -0.04 to +0.05 fC a cycle (schematic,
       from runs at three widths); conv_top (extracted, fast, VR = 0.35 V) reads 61 for 64·dC/C1 = 62.52, 1.52 LSB low, of which about 0.8 LSB is the core's switch parasitics (doc/design_notes.rst)
   * - B2
     - ``pd_leak`` held PD high from the start, so the operating point had the bias off
       whether or not its PD clamps existed, and OUT started at VCM.
     - serious
     - ``pd_leak`` lets PD fall, starts a conversion at 3C1/4 and raises PD in phi2 of the
       30th accumulation, with OUT about 160 mV above VCM; it reads the current and the
       hold from 5 to 9 us later, over four whole clock periods.
     - ``pd_leak`` at every corner (rows pd_bias_off, pd_hold and pd_during_accumulation);
       the planted fault bias_no_pd_clamp (tests/faults/bias_no_pd_clamp.patch)
     - OUT 154, 158 and 151 mV above VCM when PD rises; 0.79, 0.82 and 7.1 nA and at most
       0.0014 mV off VCM 5 to 9 us later, at tt, slow and fast (extracted, CI run of commit
       7e9c535). The planted fault bias_no_pd_clamp is caught in the same sign-off (faults:
       1 of 1 passed).
   * - B3
     - At fast S_x opened 0.04 ns after the strobe, inside the StrongARM's 0.64 ns decision,
       and its -16 mV kick on OUT moved every code edge by about 0.2 LSB.
     - moderate
     - The clock delay that times S_x's opening from the strobe is longer (res_high_po of
       100 kOhm for 32).
     - ``phases`` at every corner, with a comparator on the strobe (row sx_after_decision)
     - at the five crossings (doc/crossings.rst, schematic) S_x opens 2.01 to 3.57 ns after
       the decision; 2.63, 3.29 and 2.59 ns at tt, slow and fast (schematic, CI run of commit
       7e9c535)
   * - B4
     - No row required OVF = 0 inside the range, so an OVF stuck at 1 passed everything.
     - moderate
     - Row no_overflow_in_range holds conv_q3's OVF at 0.
     - ``conv_q3`` at every corner
     - OVF 0 at tt, slow and fast on the extracted core (CI run of commit 7e9c535)
   * - B5
     - Two device comments in the OTA disagreed with their sizes, and the R10 result
       repeated R1's.
     - minor
     - Comments give 16 um2 for the input pair and a quarter unit for xmnb3; R10 gives the
       comparator's offset.
     - read against the netlist
     - corrected

Review of the built converter
-----------------------------

The converter as built to its specification was read again, by the same method, together
with conversions at further inputs on the extracted core. The results below come from the
extracted netlists of all five drawn blocks (the integrator core, C2, the bias, the
comparator and the phase generator), in the sign-off runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - V1
     - The conversion decks' settings (Gear, default tolerances, 50 ns bound, device
       bypass) let ngspice take one step of about 1 ns across the StrongARM's whole
       evaluation. At tt a conversion at 64·dC/C1 = 5.21 read 0, and reference runs
       checked only 3C1/4.
     - serious
     - Every conversion deck has a PWL source on an unused node with a corner every
       0.1 ns from 1 to 5.5 ns after each strobed CLK rise, which keeps the step near
       10 ps over every decision, and prints the fewest accepted time points in any 3 ns
       window after a strobe (benches/include/decisions.inc). The decks run without device
       bypass, which moved 64·dC/C1 = 5.21 to code 6 at tt.
     - rows decision_points_* on conv_zero, conv_q1, conv_q3 (with its seeds), conv_over,
       conv_low, vr_shift, c2_shift and the model bench's conversion (at least 10 points);
       row low_code on ``conv_low`` at every corner (code within 1 LSB of 64·dC/C1 near 5);
       ``make conv-sweep``, eight inputs from 1.1 to 60.9 at each corner against
       references at reltol 1e-5 without bypass
     - at least 126 points in every window and low_code 0.21, 0.34 and 0.08 LSB (CI run of
       commit 38736ea). The sweep: 20 of 24 inputs read as their references, and four read
       one code off, and all four read as the references at reltol 3e-4, to which the
       decks have not moved yet (doc/design_notes.rst; signoff/pending, range-sweep)
   * - V2
     - In the half-step cycle the strobe started about 30 ns after CLK rose, inside the
       preamp's auto-zero, because the mode latches pass EXA only in the delayed phi1.
       The comment above the strobe gate said the opposite.
     - moderate
     - A latch in the phase generator follows the latched modes while CLK is low and holds
       them from CLK's rise, and it gates the strobe, so a strobe starts only at CLK's
       rising edge after a cycle with an extraction mode latched. Comment corrected.
     - ``phases`` at every corner, row strobe_at_clock (strobes that start more than
       5 ns after a CLK rise)
     - 0 at tt, slow and fast with the drawn phase generator (CI run of commit 38736ea);
       with the strobe gated by the mode latches alone, one strobe in each of the bench's
       two copies started late
   * - V4
     - layout/alr_core.py held 41% of the project's code: the drawing primitives, the
       OTA, the switches, C1 and the C2 arrays.
     - minor
     - layout/primitives.py holds the primitives, and each drawn block has its own
       script: alr_integrator.py, alr_c2.py, alr_bias.py, alr_comparator.py and
       alr_phases.py.
     - the four cells drawn before the split, compared layer by layer and label by label
       before and after; LVS and areas in the core configuration
     - XOR of every layer and every label empty for alr_integrator and the three C2
       arrays, so LVS and areas are unchanged (alr_integrator 4128.1 um2); LVS 7 of 7
       cells match (CI run of commit 38736ea)
   * - M3
     - The settings rule compared codes and did not bound the step, so a reference
       without bypass could still step across a decision.
     - serious
     - As V1: the forced steps and the printed point count on every conversion bench;
       the references of the sweep carry the same forced steps.
     - as V1
     - as V1
   * - M6
     - Ideal wire-load capacitors in the schematics of the cells that get drawn fail LVS.
     - moderate
     - alr_preamp, alr_latch and alr_phases lost their wire-load estimates. The phase
       generator's estimates for its wires to the other blocks moved to alr_analog,
       which is not drawn yet, and to the ``phases`` bench.
     - LVS of alr_bias, alr_comparator and alr_phases in the core configuration
     - netgen matches all three uniquely (28, 82 and 313 devices after merging parallel
       devices), and both DRC decks find no error (CI run of commit 38736ea)
   * - M7
     - The coupling budget left out the preamp's gates, which float through phi2; 0.13 fF
       of unmatched coupling from a 1.8 V net is about 1 mV.
     - moderate
     - The preamp's gates are shielded under a grounded met5 plate, and their couplings
       are listed from the extracted comparator (benches/gate_coupling.py, with its tests).
     - row preamp_gate_coupling: the difference of coupling from any switching net of the
       comparator (its digital ports and every net of the latch) to the two gates, at
       most 0.05 fF
     - 0.00000 fF (CI run of commit 38736ea): az couples 0.117 fF and azb 0.051 fF to
       each gate, and no other switching net reaches either (sign-off run of the converter
       configuration on commit 743336e, same comparator)

V3 (the model against a transistor sweep) and V5 (noise) are taken up with the resolution
modes, which need both.
