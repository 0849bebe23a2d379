Design notes
============

Each entry is a failure met while the converter was built, with its cause and its fix.
Figures come from the schematic unless an entry says otherwise.

Waveforms of one conversion
---------------------------

The waveforms of a conversion at 3C1/4 at tt (schematic, ``conv_q3`` with the integrator
output, Y, the summing node, the switch gates, the plate selects, the comparator's preamp
outputs and ``cmp`` saved) show the following.

- In every phi1 OUT returns to 0.6000 V within a few tens of ns and the summing node sits
  about 0.1 mV above VCM, which is the OTA's offset.
- In accumulation OUT steps up by 5.59 mV per phi2 and reaches 0.958 V after the 64th
  cycle (357.5 mV above its phi1 level). The half step takes 3.8 mV and each full step
  about 7.5 mV.
- S_x opens about 3 ns after CLK rises and S_fb closes about 15 ns later, so the
  non-overlap gap is about 15 ns at tt. Opening S_x kicks Y and OUT by about -16 mV for
  2 ns. At tt the comparator has decided by then, but at fast S_x opens only 0.04 ns
  after the strobe (``sx_fall`` 1.54 ns), so that margin is thin.
- The preamp's outputs saturate (about 1 V apart) while OUT stands more than about
  60 mV from its phi1 level, and resolve to 50 to 100 mV for a one-step residue.
- ``cmp`` rises about 2.5 ns after the strobe and holds through the next cycle.

Conversion benches
------------------

Readout failed with "ambiguous output redirect"
   The code was first computed with ``>`` in a ``let`` line, and ngspice's control
   language takes ``>`` as an output redirection. The readout uses ``gt``.

``.if`` on a bench parameter broke the kit's models
   Choosing the C2 array with ``.if (c2_units == 32)`` made ngspice evaluate parameters
   before the kit's model files had defined theirs ("Undefined parameter rrdl"). Each C2
   version now has its own top (``alr_analog``, ``alr_analog_c2_32``,
   ``alr_analog_c2_48``) in cells/alr_analog.spice.

Two controllers in one deck crashed ngspice
   A second d_cosim instance of a Verilator library, even from a copy of the file,
   ends in a segmentation fault. ``vr_shift`` converts three times in one deck with
   ``alterparam`` and ``reset``, which restarts the controller from PD cleanly.
   ``c2_shift`` needs its three C2 arrays at once, so its three controllers share one
   d_cosim instance (benches/include/alr_ctrl_triple.v).

XSPICE bridges halve the simulation speed
   ngspice cuts the transient tolerance trtol to 1 when XSPICE devices are present.
   ``.options xtrtol=7`` restores it. At the default reltol this moved the code at
   3C1/4 by one (46 against 47 with the first comparator), which showed that the
   default tolerances are too loose for this circuit, see below.

Default tolerances were too loose for the integrator's charge
   At 3C1/4 and tt, trapezoidal integration gave code 49 at the default reltol, 47 at
   reltol 1e-4 (7.3 CPU-minutes) and 47 at reltol 1e-5 (12.3 CPU-minutes), and one run at
   reltol 3e-4 ended at code 31 (see the comparator entry below). Gear integration at
   the default reltol gave 47 in 3.2 CPU-minutes. These were plain ngspice runs of the
   sign-off's deck, without its compatibility settings. Under those settings Gear at the
   default reltol still let latches flip (next entries), so the conversion benches run
   Gear at reltol 1e-4 (benches/include/sources.inc).

C1 and C2 lost their names in the extracted core
   The conversion decks printed 64·dC/C1 from C1's devices by name, which the extraction
   renumbers. The decks now hold one reference unit of C1's and one of C2's size with both
   plates on ground (a unit left floating made the matrix singular), and divide by those.

pd_leak read a negative supply current
   With PD raised during accumulation, the current read from 5 to 9.5 us later was
   -0.08 nA at tt: the clock keeps running with PD high, and the charge it couples into
   the held nodes does not cancel over 4.5 periods. Read over four whole periods (5 to
   9 us after PD rose) the current is +0.87 nA at tt and +7.2 nA at fast, falling to
   0.58 nA and 4.6 nA 40 us later (schematic, a longer copy of the deck).

A conversion's CPU time
   One conversion at 3C1/4 had a budget of 4 CPU-minutes and took 11.7 on the schematic at
   reltol 1e-4. The cost is in the edges: in a conversion at tt (run W1 below) about 240
   time points a cycle are accepted, 210 of them within 50 ns of a clock edge (the phase
   generator's chain of RC delays and gates, the StrongARM's regeneration, the plates'
   steps and the OTA's first response), and 25 in the rest of the two 500 ns phases. Each
   point takes 5.6 Newton iterations on average, 29% of the points are rejected, and each
   iteration evaluates about 450 BSIM4 devices in about 1.9 ms on this machine alone and
   up to 3.2 ms with eight runs sharing the cores. Under 4 CPU-minutes needs about 130,000
   iterations in all. Three attempts, each a plain ngspice run of conv_q3's deck at tt:

   1. The charge tolerance chgtol at 1e-15 (ten times tighter), so that the step is bounded
      on the fF nodes of the phase generator, at the default reltol with Gear, bypass and a
      50 ns bound (schematic): code 48, 393,829 iterations, 988 CPU-seconds with other runs
      sharing the cores. Correct, but more iterations than the next attempt.
   2. Storage capacitance on the latches (previous entry), Gear at the default reltol,
      bypass and a 50 ns bound (extracted core, dummy untrimmed): code 48, 254,082
      iterations, 811 CPU-seconds with eight runs sharing the cores, about 8 CPU-minutes
      alone. With KLU and the dummy retrimmed, the same setting let the conversion at slow
      flip (code 20, previous entry), so it is not used.
   3. A 100 ns bound with the same capacitance: 245,431 iterations, 3% fewer, but the
      comparator's SR latch settled wrong in the 117th cycle (code 29). Trapezoidal
      integration ended the conversion at code 1.

   Removing the Schmitt triggers of the RC delays (phase-generator entry) had already saved
   about 350 iterations an edge, and the decks end 1.5 us after the last DONE they can give.

   The flips that kept the decks at reltol 1e-4 were then looked for in saved waveforms.
   One was in the comparator's SR latch (next entry). Two changes came out of it: the SR
   latch's stores carry 20 fF each, and the comparator is strobed only while an extraction
   mode is latched, because the controller reads no decision in any other cycle. Without
   the strobe, the idle and accumulation cycles took 26% fewer iterations (27,511 against
   37,418 over the first 24 us at tt). Plain ngspice runs of conv_q3's deck on the
   extracted core (shielded, next section) at the default reltol with Gear, KLU and a 50 ns
   bound, each with up to eight runs sharing the eight cores:

   ===================================  ========  ======  ==========  ============
   Setting                              Corner    Code    Iterations  CPU-seconds
   ===================================  ========  ======  ==========  ============
   default, VDDA ideal                  tt        48      233,800     1033
   default, VDDA ideal                  slow      9       192,639     878
   default, VDDA ideal                  fast      48      230,076     1030
   default, VDDA through 1 Ohm, 10 nF   tt        48      232,091     860
   default, VDDA through 1 Ohm, 10 nF   slow      48      230,110     853
   default, VDDA through 1 Ohm, 10 nF   fast      48      229,202     747
   chgtol 3e-15, VDDA ideal             slow      21      281,412     1157
   chgtol 1e-15, VDDA ideal             tt        48      399,750     1742
   chgtol 1e-15, VDDA ideal             slow      48      399,238     1778
   reltol 1e-4, 5 ns bound, VDDA ideal  tt        48      542,772     1408
   reltol 1e-4, 5 ns bound, VDDA ideal  slow      48      563,836     1497
   reltol 1e-4, 5 ns bound, VDDA ideal  fast      48      530,282     1446
   reltol 1e-5, 5 ns bound, VDDA ideal  tt/slow/  48/48/  987,837 to  4297 to 4506
                                        fast      48      1,020,977
   ===================================  ========  ======  ==========  ============

   Neither setting that passed these runs held in the sign-off. In the CI run of commit
   1d3aa24 (default reltol, VDDA through 1 Ohm and 10 nF) the conversion at slow read
   code 1, and in the CI run of commit f26313c (the same with chgtol at 1 fC) the
   conversion at slow read 20 and the third mismatch seed 3, while tt, fast, conv_q1,
   conv_zero and the other seeds that finished read right. Both runs were stopped once
   those codes were in. The flips depend on the exact sequence of steps, so a setting
   cannot be judged from a handful of runs. The decks are back at reltol 1e-4 with Gear,
   KLU and tran's default 5 ns bound, with VDDA ideal, the setting under which no
   conversion has flipped in any run. One conversion at 3C1/4 there takes 530,000 to
   564,000 iterations, 23 to 25 CPU-minutes with three runs side by side (the reltol 1e-4
   rows above, the only three runs then on the machine), six times the budget of 4
   CPU-minutes, and signoff/pending keeps the item.
   About 54% of the device evaluations are the phase generator's 275 transistors, and the
   drawn core's 132 transistors (63 in its schematic, because every finger is a device)
   are another quarter. What remains is in the circuit: latches whose stores cannot hold
   two solutions in one step (a store written by strong devices and held by a keeper too
   weak to regenerate within a step of a few ns), and a smaller phase generator.

   With the stores made dynamic ("Latches settled in the wrong state", last paragraph),
   the decks went back to the default tolerances. Runs of the current circuit, extracted
   core, Gear and KLU at the default reltol:

   - 5 ns bound, ``signoff sim conv_q3`` at tt, slow and fast with 5 seeds each, eight
     runs sharing the cores: code 48 in the eight that ended (tt, its five seeds, slow,
     fast), 1080 to 1200 s of wall time each; the ten seeds at slow and fast were stopped
     to go on.
   - 50 ns bound, CI run of d32ba60: all 19 conversions right (README, Results); conv_q3's
     eight runs took 711 to 929 s of wall time each with eight runs sharing the cores.
   - 50 ns bound, plain run at tt, alone: code 48, 196,877 iterations, 340 CPU-seconds.
   - 50 ns bound and device bypass, plain run at tt with one other run beside it: code 48,
     199,846 iterations, 236 CPU-seconds (3.9 CPU-minutes).
   - The references, conv_q3 at reltol 1e-5 with the 5 ns bound and no bypass
     (``make conv-ref`` on commit 5e6aacc): code 48 at tt, slow and fast.

   Device bypass reuses a device's last evaluation while its terminal voltages stay
   within the tolerances, which the phase generator's gates do for most of each cycle;
   it cut the CPU time per iteration by 30% and left the code unchanged. The conversion
   decks run with it, and the decks that measure small charges (out_step, sw_charge)
   and the reltol 1e-5 reference turn it off. In the plain run at tt, 26,208 of 37,400
   time points were accepted (11,192 rejected), 5.3 iterations each.

The shift benches lost their C2 variants to the drawn cells
   When the C2 arrays became drawn cells, they left the configuration's library, and
   shift.py took its leaf schematics from the library only, so c2_shift's 32- and 48-unit
   variants had no C2 subcircuit (CI run of commit 7e9c535). Both shift benches now list
   alr_integrator and their C2 cells, and shift.py leaves out an included file whose cells
   the extracted netlist supplies, so they run the extracted core like the other
   conversions. Not yet run to completion: the first run after the change hit its
   60-minute time-out on shared cores.

Conversions on the extracted core outran their time-outs
   At reltol 1e-4 a conversion on the extracted core took about 600,000 Newton iterations,
   and with more runs than cores several conversions passed the 60-minute time-out (CI run
   of commit 7e9c535). The conversion benches may now run for 90 minutes.

The hold error in power-down looked like a missing unit prefix
   With PD raised during accumulation OUT stays within 0.0014 mV of VCM at fast, which the
   sign-off took for a figure printed without its prefix. The figure is in mV, and the
   bench marks it as printed.

A single C2 bench with three converters was too slow
   Three converters with their controllers in one d_cosim instance ran for more than
   25 CPU-minutes without finishing. ``c2_shift`` is now a command bench
   (benches/c2_shift.py) that runs the same deck three times side by side, once with each
   C2 version, and takes the differences of the three codes.

A decision resolved in one time step
   With Gear, the default tolerances, a 50 ns bound and device bypass, ngspice could take
   one step of about 1 ns across the StrongARM's whole evaluation, because the latch's
   nodes fall almost linearly until regeneration takes over and the error estimate stays
   small. A conversion at 64·dC/C1 = 5.21 at tt read 6 with the strobe of the phase
   generator as it now is (``signoff sim conv_low`` at tt with the decks of commit
   333f832, extracted core and schematic blocks), and code 0 before the strobe was
   corrected. A plain run of ``conv_q3``'s deck at tt without the forced steps had as few
   as 16 time points in a 3 ns decision window. Every conversion deck now has a PWL source on
   an otherwise unused node (benches/include/sources.inc) with a corner every 0.1 ns from
   1 to 5.5 ns after each CLK rise from the first strobed one, which keeps the step near 10 ps,
   and benches/include/decisions.inc prints the fewest accepted points in any 3 ns window
   after a strobe's rise. With it ``conv_low`` reads 5 at tt with at least 139 points in a
   window, and ``conv_q3`` at tt took 163 CPU-seconds against 130 without the forced
   steps (plain runs of the same deck, extracted core, one other run on the machine), so
   the forced steps cost about a quarter more. Device bypass kept the window well over 10
   points, but it moved codes near their edges (next entry), so the conversion decks now run
   without bypass.

Codes near their edges move with the simulator's tolerance
   With every block extracted and device bypass on, ``conv_low`` read 6 at tt for
   64·dC/C1 = 5.21, where the range sweep's reference at reltol 1e-5 without bypass reads 5.
   Without bypass it reads 5 (row low_code 0.21 LSB in the CI run of commit 38736ea). At the
   default reltol without bypass, four of the sweep's 24 inputs still read one code from
   their references, in both directions: 1.20 and 11.31 read 2 and 12 at tt, and 24.71 and
   41.68 read 24 and 41 at fast (plain runs of the sweep's decks on the circuit as it now
   is). At reltol 3e-4 without bypass, 1.20, 5.21 and 11.31 at tt and all 16 inputs at slow
   and fast read as the references, so the four misses are numerical. The five larger
   inputs at tt were not run to the end at 3e-4.

   The waveforms of two conversions at tt with the sign-off's settings (conv_low's deck from
   the CI run of commit 38736ea with the input changed, OUT, the strobe and the latch's nodes
   saved) show every decision resolved in small steps. At 64·dC/C1 = 60.90 the code is 61,
   and each of the 63 strobes crosses 0.9 V 1.1 ns after CLK does. The StrongARM's nodes part
   by 0.9 V 0.39 to 0.52 ns later with at least 19 accepted points between, and every 3 ns
   window after a strobe holds at least 133 points (median step 18 ps). At 1.20 the code is
   2. After the 64 accumulations OUT stands 11.09 mV above its phi1 level, 1.55 steps of
   7.17 mV where 1.20 steps are ideal, so the half step leaves it 1.05 steps up and two
   extractions are taken. That 0.35 LSB is 25 fC on C2, about 0.38 fC a cycle, as the charge
   deck reads at the default reltol.

   The error is charge that Newton's tolerance leaves on C2 each cycle. The model bench's
   charge deck at tt, every block extracted, reads 0.358 fC a cycle at the default reltol,
   0.175 fC at 3e-4 and 0.148 fC at 1e-4 (plain runs), so about half of the bench's tt
   figure is numerical. Over the 70 to 130 cycles of a conversion that is 0.2 to 0.4 LSB,
   which moves only inputs that sit that close to a code edge. The sign-off's inputs sit
   near the middle of a code, and its rows hold. The decks stay at the default reltol until
   the cost of 3e-4 in CPU time has been measured on an idle machine, because CI is already
   over its 30-minute target (signoff/pending, range-sweep).

Switch charge
-------------

A dummy on Y made the residue follow the signal
   With half-size dummies on both sides of S_x, the dummy on Y switched at Y's floating
   level (VCM less the stored voltage), so its channel charge grew with the signal. At
   3C1/4 the accumulation step read 0.6% low and the extraction step 0.6% high. The
   dummies now sit on the summing-node side only.

S_fb's dummy switched before S_fb opened
   sfbb was driven from one gate ahead of sfb, so the dummy turned on while S_fb was
   still closed and took its charge from the OTA's output. Changing its width did not
   move the residue. sfbb is now driven from sfb. On the later circuit (the wider S_fb and
   S_x of L = 0.25 um with retrimmed dummies), sfbb driven from fbn again read q_inj =
   +0.186 fC at slow against +0.172 fC as built (``signoff sim signoff/alrslope.toml model
   --corner slow`` in a patched copy of commit f0e1313, extracted core), so the one-gate lead
   no longer matters much; sfbb stays on sfb.

The two dummies cancel each other's width
   S_fb's dummy takes charge out of the summing node at the end of phi1 and S_x's dummy
   gives charge back when S_x closes, so widening both together left the residue at
   -0.54 fC per cycle. Only the difference of the widths moves it, about 1.4 fC per um.
   With S_fb's dummy at 1.58 um and S_x's at 1.865 um, ``make sw-charge`` reads -0.050 fC
   at tt, +0.030 fC at slow and -0.083 fC at fast (schematic, reltol 1e-4 with Gear).

S_x leaked C2's charge in phi1 at fast near full scale
   S_x was an nfet_01v8_lvt of L = 0.15 um with its source on Y. With VR at 0.35 V and the
   input near full scale, Y falls to about 0.05 V, and the open switch's subthreshold
   current at ff and 85 C took about 0.1 fC from C2 per phi1 (``sw_leak``: 0.099 fC at
   fast, schematic). S_x and S_fb are now nfet_01v8 of W = 6 um and L = 0.25 um, with their
   dummies on the same device: ``sw_leak`` reads 0.00089, 0.00077 and 0.0026 fC per phi1 at
   tt, slow and fast, and ``sw_ron`` 415, 765 and 341 Ohm (schematic, ``signoff sim`` of
   those benches). Row y_leak bounds the figure at 0.058 fC per phi1, which is the plan's
   7.5 fC over 128 phases.

The larger switch left 0.26 fC a cycle until its dummy was retrimmed
   The new S_x and S_fb carry about 3.3 times the old channel charge, and with the
   dummies at 3.0 um (S_fb) and 3.3 um (S_x) ``sw_charge`` read +0.256, +0.267 and
   +0.433 fC a cycle at tt, slow and fast; a conversion at 3C1/4 then sat 0.1 LSB from a
   code edge. S_x's dummy at 3.6 and 3.9 um read +0.838 and +1.379 fC at tt (+0.669 and
   +1.144 fC at slow and fast for 3.6 um), about 1.9 fC per um at tt. S_x's dummy is now
   3.14 um, which the slopes put at -0.04, +0.05 and +0.05 fC a cycle (schematic runs of
   ``make sw-charge`` with the dummy changed in a copy of the project).

The first switch-charge bench read VCM's drift as charge
   Reading OUT against ground over 40 cycles included VCM settling through its 1 kOhm and
   10 nF after the wake-up. The bench now reads OUT against the summing node, which is
   C2's voltage.

Latches settled in the wrong state at large time steps
   In a conversion at tt the rst and hold latches of the phase generator both flipped
   while closed, in one 0.4 ns step just as S_fb closed. S_x then closed in phi1 for 8 ns
   and discharged C2 by 206 mV, and the conversion ended at code 20. Neither input had
   moved, and a run with other tolerances did not flip, so the flip was numerical. The
   conversion benches first ran at reltol 1e-4 with Gear integration, which cost 11.7
   CPU-minutes a conversion on the schematic and did not finish a conversion on the
   extracted core within the sign-off's 30 minutes, with eight runs sharing the cores.

   The stores had only their gates' 2 fF or so. In a step much longer than a latch's
   regeneration time the capacitors' companion conductance C/h is small against the
   inverters' gm, so a stored state and its opposite both solve the step's equations, and
   Newton's first update, with many nodes moving at once, can land the latch in either.
   Each store of the five mode latches and both nodes of the pp latch now carry about
   20 fF of MIM, and the conversion decks bound the step at 50 ns and run Gear at the
   default reltol with bypass. Plain ngspice runs of conv_q3's deck at tt on the
   extracted core (before S_x's dummy was retrimmed, so the input sat 0.1 LSB from a code
   edge), each with eight runs sharing the eight cores:

   - without the capacitors, Gear, bypass, 50 ns: code 47; the residue traces show a
     constant 1 mV offset from the 24th cycle on, not a flip;
   - with them, 50 ns and 20 ns: code 48; 5 ns (the default): code 48;
   - with them and the KLU solver: code 47, the same 1 mV offset;
   - with them and a 100 ns bound: the comparator's SR latch settled low with OUT 121 mV
     above VCM in the 117th cycle, code 29; so the bound stays at 50 ns;
   - trapezoidal integration with them: the conversion ended after 81.5 us at code 1.

   The 1 mV spread between solvers is reltol's 1e-3 of OUT, and it moved the code only
   because S_x's untrimmed dummy had put the input 0.1 LSB from a code edge.

   With the dummy retrimmed, a sign-off run at the default reltol (Gear, KLU, bypass,
   50 ns bound, capacitors in place, on a clean clone of commit 21c0050) gave codes 47 at
   tt and fast but 20 at slow: that conversion ended after 100.5 us, a flip of the same
   kind. The capacitors make the flips rarer but do not remove them, so the conversion
   decks went back to reltol 1e-4 with Gear and KLU and tran's default 5 ns bound, the
   setting under which no conversion has flipped (benches/include/sources.inc).

   The flip that remained was in the comparator's SR latch. A conversion at slow at the
   default reltol, with the latch's nodes saved, read code 9: in the tenth extraction, with
   OUT 280 mV above VCM, q and qb swapped in one 1.9 ns step about 24 ns after the strobe,
   as S_fb closed and the preamp went into auto-zero, while both set and reset were low.
   Before its stores had capacitance the same happened at 24 ns into a cycle at 65 us.
   20 fF of MIM on q and on qb, with qb's pull-up widened to keep the decision time at
   2.0 ns at slow, did not stop it alone (code 9). Runs of the same deck up to the cycle
   after the flip did not flip with the latch on its own ideal supply, with Sparse and
   pivrel 1e-2, or with a 20 ns bound, and flipped with itl4 at 100; a whole conversion
   with chgtol at 3e-15 flipped in the 23rd extraction (code 21). Only chgtol 1e-15 and
   reltol 1e-4 held in the plain runs made, at 1.7 and 2.6 times the iterations. With an
   ideal source on VDDA every block's devices meet in one branch row of the matrix, and
   these runs pointed at errors in that row's solution in steps where many nodes move at
   once. With VDDA through 1 Ohm and 10 nF, as a supply comes through its package and
   decoupling, the plain runs at tt, slow and fast read 48 at the
   default reltol, as the reltol 1e-5 references do.

   That was not enough: the sign-off's own runs still flipped at slow and in one mismatch
   seed, with VDDA through 1 Ohm and 10 nF and with chgtol at 1 fC ("A conversion's CPU time"). The
   default chgtol of 10 fC is more than a 20 fF store holds (about 32 fC at 1.6 V), so the
   step control can accept a step in which a latch swaps its state, but tightening it to
   1 fC did not stop the flips either. The decks went back to reltol 1e-4, VDDA ideal.

   The stores are now dynamic, so none of them has a second solution in any step. Every
   flip seen was a bistable store (a mode latch, the pp latch, the comparator's SR latch)
   whose regenerating devices could swap it within one step: a gate gives about 100 uA,
   which moves 20 fF by 1.6 V in 0.3 ns, far less than the steps of 0.4 to 1.9 ns in which
   the flips happened. A weak keeper was tried first: an inverter of 0.42/15 devices loaded
   the store's reader with some 200 fF of gate and slowed the comparator's decision to
   3.9 ns at slow (cmp_speed); with the long devices' gates tied to the rails their
   channels (about 55 fF each) drew the comparator's store down from 1.6 V to 0 within a
   microsecond. A store without a keeper only leaks, so it has one state in every step.
   The mode latches are rewritten once a cycle in late phi1 and are transparent in
   power-down; the plate-phase store floats only in the 10 to 20 ns non-overlap gaps;
   the comparator's store is written by every decision, forced low in power-down, and
   read by the controller at the next falling clock edge (own row cmp_store_droop, its
   fall over 500 ns after a high decision). In a plain ngspice run of the phases deck at
   fast (ff, 1.98 V, 85 C) with the stores saved, the five mode stores stayed within
   10.5 mV of a rail whenever they were closed, through 17 us of mode changes. The
   conversion decks run Gear with KLU at the default tolerances and bound the step at
   50 ns.

Comparator
----------

The SR latch followed the StrongARM through all of phi1
   The set and reset lines were live for as long as the latch clock was high, so a flip
   of the regenerated StrongARM while OUT fell back in phi1 rewrote ``cmp`` after the
   controller had read it; one conversion ended 16 codes early. The set and reset lines
   now pass a window that opens at the strobe's rising edge and closes 3.3 ns later at
   slow and 1.5 ns later at fast. A current pulse forced into the StrongARM 30 ns into
   phi1 (``make cmp-hold``) no longer moves ``cmp``.

The latch's reset kick was stored by the auto-zero
   The latch reset 2 ns before az opened, and the channel charge that its input pair
   gave back lifted the preamp's gates by 27 mV, part of which was stored as offset. The
   latch clock's falling edge is delayed by a weak PMOS into 53 fF, so the reset comes
   after az opens.

Preamp gain below 8 at fast
   With plain resistor loads the gain from OUT was 6.7 at fast. PMOS bleed sources now
   carry half of each side's current, so the loads are twice as large for the same drop
   and the gain is 12 to 17.

Minimum-length PMOS leaked in power-down
   A pfet_01v8 of L = 0.15 um leaks about 55 nA/um at ff and 85 C, which put the
   comparator at 240 nA and the phase generator at 2.1 uA in power-down. Every PMOS that
   is off in power-down has L = 0.25 um, which leaks about 2.6 pA/um.

Bias and OTA
------------

Folding sinks in triode
   The folding nodes sat at 0.12 V because the cascode gate bias was too low. Wider
   sinks (4/1) and a long bias diode (0.42/6) lift them to 0.27 to 0.40 V over the
   corners.

Top cascode mirror in triode at slow
   A pfet_01v8 needs 1.1 to 1.2 V of source-gate voltage at 2.5 uA, which left the top
   devices 60 mV at 1.62 V. A 0.42/8 PMOS diode moves the cascode bias down and gives
   0.22 V at slow and 0.5 V at fast.

Bias output mirror out of saturation
   The ibo mirror had 93 mV across it and delivered 4.69 uA. A long cascode-bias diode
   and a wider cascode give 0.22 to 0.31 V and 5.02 uA at tt.

Phase margin 63 to 68 degrees at fast
   With a 5 kOhm nulling resistor the zero sat too high. 10 kOhm puts it near the second
   pole, and a 1.35 pF Miller capacitor keeps the slow UGF above 5 MHz.

Slew at slow below the target
   An earlier estimate put the OTA's slew near 4 V/us at slow. ``ota_slew`` (schematic,
   ``signoff sim signoff/alrslope.toml ota_slew --corner tt,slow,fast`` on commit 0d34833
   with the bench added) steps OUT by the full 0.56 V swing, the largest step of a
   conversion, and reads 2.82, 1.91 and 4.21 V/us at tt, slow and fast from 20% to 80% of
   the step, below the plan's 5 V/us at every corner. The rise is the second stage's PMOS
   source charging C2 in series with the summing node; the beta multiplier's current runs
   26% low at slow. With the OTA's reference doubled (20 units in alr_bias, in a copy of
   the project) the same bench read 6.09, 4.16 and 9.05 V/us, still under 5 V/us at slow,
   so the target takes about 2.5 times the OTA's current, which the 120 uA active-current
   limit does not leave (the current is an estimate; no conversion was run so). The slew
   serves settling, and that is met: OUT settles to 1 mV in 230, 317 and 161 ns of the
   485 ns phase, and the summing node ends phi2 within 0.14, 6.4 and 2.7 uV of its settled
   level (row ota_settle, at most 12 uV). The target stays open in signoff/pending.

Phase generator
---------------

Delay spread from res and cap corners moving together
   ``sx_fall`` spread from 1.47 ns at fast to 3.46 ns at slow, because slow pairs res high
   with cap high. The clock delay uses a thin-oxide gate capacitor, whose RC moves under
   10% across corners.

Slow RC ramps into plain inverters
   The RC ramps gave slow, unclean edges, and in one run the CX and CR selects pulsed
   during phi1. Every long delay now ends in a Schmitt trigger.

A Schmitt trigger cost 350 Newton iterations an edge
   The Schmitt triggers at the ends of the RC delays regenerated in a few ps, and each of
   their edges took ngspice about 350 Newton iterations, which made the phase generator
   the larger part of a conversion's run time. The ramps now pass two plain inverters,
   whose first squares an 8 ns ramp to under 1 ns. The selects' pulses of the earlier
   entry came from gating that was changed since (break-before-make pairs, plate phase
   held in the pp latch): ``phases`` counts no glitch at tt, slow and fast with the plain
   inverters. The delays were lengthened (n1d and n2d from 85 to 150 kOhm of
   res_high_po) to give back the gate delay that the Schmitt triggers had added.

S_x opened inside the comparator's decision at fast
   S_x opened 0.04 ns after the strobe at fast, inside the StrongARM's 0.64 ns decision,
   and its kick of about -16 mV on OUT moved every code edge by about 0.2 LSB. The clock
   delay that times S_x's opening from the strobe was lengthened (clkdelay's
   res_high_po from 32 to 100 kOhm). ``phases`` now runs a comparator on the strobe and
   prints the margin between its decision and S_x opening: 2.68, 3.29 and 2.55 ns at tt,
   slow and fast, and S_x opens 1.62, 1.56 and 1.76 ns after the latch's window closes
   (schematic, ``signoff sim`` of ``phases``). Row sx_after_decision holds the margin above
   zero.

The half step's strobe started in phi1
   The strobe gate took the extraction mode from the mode latches, which pass EXA only in
   the delayed phi1, so in the half-step cycle the strobe started about 30 ns after CLK
   rose, after the preamp's auto-zero had begun, and the latch evaluated an auto-zeroing
   preamp for the rest of phi1. The controller ignored that decision, but the comment
   above the gate said the strobe never started on a changing mode. A latch now follows
   the latched modes while CLK is low and holds them from CLK's rise, and the strobe is
   gated by its output, so it judges the phi2 that CLK's rise ends. ``phases`` counts the
   strobes that start more than 5 ns after a CLK rise (row strobe_at_clock): 1 in each of
   its two copies before the change and 0 after, of 5 and 4 strobes (schematic, at tt).

Layout of the integrator core
-----------------------------

Magic counted C1's top-plate metal as a second capacitor
   Magic's extraction counts met4 over met3 (about 0.084 fF/um2, more at met4 edges) even
   where the MIM's capm lies between, so a full met4 plate over a C1 unit read about
   2.5 fF more than the device. C1 takes its top plates through one via3 pad in each
   unit's inner corner and a narrow met4 strap, and the extracted wiring on C1's plates to
   the summing node is 0.94 fF (``c1_wiring_ff`` of the ``coupling`` bench). The C2 units
   and the Miller capacitor keep full plates, where the same excess (about 4% on each
   unit) scales C2 as a whole and moves no code.

Magic's full DRC crashed at some placements of C1
   With C1's dummy ring 5 to 20 nm from the cell's north edge, Magic's DRC ended in a
   segmentation fault on the flattened cell. C1 sits 50 nm clear of the edge, where the
   run finishes with no error.

Magic took a met3 trunk as unrelated metal beside the Miller capacitor
   The OTA's out trunk on met3 joins the Miller capacitor's bottom plate, but Magic
   applies capm.11 to it as to unrelated met3. The trunk keeps 1.44 um from capm.

A narrow top-plate strap across the C2 gap broke met4.5a
   C2's top-plate straps are 3.2 um wide, so Magic takes them as part of the wide plates;
   a narrower strap across the 0.84 um gap fails met4.5a.

Signal-dependent capacitance across S_fb and S_x reads the code low
   The extracted core (build/signoff/alrslope_core/netlists/alr_integrator.spice, read by
   hand) holds 1.99 fF between OUT and the summing node, across S_fb, and 1.46 fF between
   the summing node and Y, across S_x. Neither is a switching net, so the ``coupling``
   listing does not hold them. Each is charged to C2's voltage in one phase and reset by
   its switch in the other, so every cycle loses about (1.99 + 1.46) fF times C2's
   voltage: summed over a conversion at 3C1/4 (C2 near 0.17 V on average over 112
   cycles, against C1·VR of about 79 fC) roughly 0.8 LSB, always low. On the
   extracted core the conversions at 3C1/4 read 47 at tt (limit 47 to 49) and 46 to 47 in
   the mismatch seeds, where the schematic read 48. The estimate is by hand and no run
   has isolated it. The cure is in the layout: OUT and sum run side by side on met1 and
   met2 over the switch row and up the gap to the north edge, and S_x's two diffusion
   stubs face each other; a grounded line between them would take most of it. The layout
   has since been changed, as the next entry describes.

Shields around S_fb and S_x
   Most of the capacitance sat inside the two switches, where the strap on each OUT or Y
   strip faced the summing node's straps 0.31 um away across the gates of the main nfet
   and pfet. Those strips are now wider, and every gate between them and a summing-node
   strip carries a grounded line on li, met1 and met2. A grounded met1 and met2 bar runs
   between the summing-node track and the OUT or Y track, and the OUT and Y vias sit on
   the diffusion to make room for it. Grounded lines also separate S_fb's OUT strip and
   stub from the hold switch's summing-node side, run between OUT and the OTA's inputs up
   the gap, and continue between Y and the summing node to the north edge. In the
   extracted core (``signoff extract signoff/alrslope_core.toml alr_integrator``) OUT to
   the summing node fell from 1.99 to 0.20 fF and the summing node to Y from 1.46 to
   0.09 fF, which the estimate above puts near 0.07 LSB. The summing node's capacitance to
   vssa rose from 17.2 to 23.2 fF and its total from 34.3 to 36.4 fF, and no switching
   net couples more to it or to Y than before. Much of what remains comes from three
   crossings of OUT and the summing node that the placement needs: S_fb's nfet stub over
   its summing-node track, the OUT track under the hold switch's stub, and OUT beside the
   OTA, where it hops over the run to inn on met3 with grounded met2 between. C1's met3
   sheet covers the first two, so they have no such shield. No conversion has been run
   on the changed core, so its effect on the code is not measured.

Layout of the bias, the comparator and the phase generator
-----------------------------------------------------------

The bias's rs routing merged most nets in LVS
   The first routing of the beta multiplier's row took every strip of the row to the rs
   line under it, drains included, so LVS found most nets merged. Only the vssa and rs
   strips are routed down now.

Implants of neighbouring diffusions 0.25 um apart
   Diffusions 0.5 um apart in one bias row left their n+ and p+ implants 0.25 um apart,
   under the kit's 0.38 um (nsdm.1, psdm.1 in KLayout's deck), and the tap strips came as
   close to the resistor ring's implant. The implant now bridges neighbouring diffusions
   and joins the tap strips to the ring's.

The drawn bias's currents are 1 to 3% higher than the schematic's
   The bias's 4 um units are drawn as two 2 um fingers, which the kit's model gives a
   little more current than one 4 um device. At slow the extraction reads 3.79 uA at ibo
   against 3.72 uA on the schematic, and a schematic with the fingers split the same way
   read 3.80 uA, so the difference is the device shape, not the wiring (``bias_start``,
   ``signoff sim`` at slow).

The first extracted comparator decided wrongly at fast
   On the first extraction the preamp's outputs carried an offset of -11.5 mV at fast:
   the latch's window line, the straps of its small MIMs and the xa trunk ran beside outn
   and outp and kicked them as the auto-zero switches opened. The MIMs moved into the
   latch's logic, the StrongARM was turned so that xa, xb and its clock leave beside the
   logic, and every latch net now couples at most 0.04 fF to outn or outp.

The StrongARM decided 12 mV the wrong way
   xa carried 8.2 fF of wiring and xb 9.1 fF, and the latch then resolved 12 mV against
   its input at fast. Their routes were made alike, to 8.54 and 8.68 fF.

az reached outn more than outp
   The pdb gate line under the lower az line shielded outp only, so az coupled 0.22 fF
   more into outn. A mirror-image pdb line over the upper row brings the two to 0.129 and
   0.112 fF.

The drawn latch resolved 1 mV in 3.63 ns at slow
   The drawn wiring of sa, san and mn slowed the decision path past the 3 ns target.
   Respacing the StrongARM's trunks, moving the clock inverter beside it and contacting the
   small MIMs through one via3 brought it to 3.11 ns. The rest needed larger devices:
   the window PMOS xia_w and xib_w from 1 to 2 um, and xsan_n and xmi_n from 0.42 to
   0.84 um. The extraction now resolves 1 mV in 1.66, 2.83 and 1.15 ns at tt, slow and
   fast (``cmp_speed``, ``signoff sim`` of the drawn cell).

Twenty-seven tracks over one row of the phase generator
   With every select driver in the top row and its gating logic in the row below, the
   top channel needed 27 tracks. Each break-before-make pair now sits whole in one row,
   with its logic, which leaves 13.

The phase generator's cell edge moved with its tap implant
   The outer rails' tap implant reached 0.11 um past the rail metal, which moved the
   cell's bounding box and with it every port's place. The rails sit 0.11 um inside the
   edge now.

The extracted phase generator's gaps are longer
   The RC ramps carry 12.8 to 18.3 fF of wiring on top of their 70 to 100 fF, so the
   extraction reads a non-overlap gap of 17.4, 25.5 and 13.5 ns at tt, slow and fast
   against 14.4, 20.8 and 11.4 ns on the schematic, and S_x opens later after the strobe
   (sx_margin 3.9 against 2.3 ns at tt). Every row of ``phases`` still holds, because the
   timing has lower bounds only (``signoff sim`` of the drawn cell, without the wire
   estimates to the other blocks).

Model bench
-----------

Ramp on the code edges
   The first 64-step ramp of the model bench sat at x = k + 0.5, the middle of a code for a
   truncating converter. This converter rounds (the half step at the start of extraction),
   so those inputs fell on the code edges. With the injected charge moving every edge about
   0.18 LSB down (edge 1 at 0.32 LSB at tt), the ramp never gave code 0 and read one missing
   code. The ramp now sits at x = k, in the middle of each code.

Controller library not built
   ngspice exits 0 when d_cosim cannot load build/ctrl/alr_ctrl_cosim.so, and the
   conversion then runs with the controller idle. The model bench failed only because
   DONE never rose and no code was printed. Run ``make build`` before the bench.

Charge run too short
   Accumulation starts near 22.5 us, after the wake-up, so benches/model_charge.sp at first
   stopped before cycle 23 and its last reading failed. It now runs to 47 us.

Controller
----------

Icarus and casts
   ``$isunknown`` of a concatenation returned 1 on known values in Icarus, so the
   testbench uses an XOR reduction compared with ``1'bx``. An enum assigned from a
   ternary needed an explicit cast, so that line is written as if and else.

Slack at each corner from ORFS
   OpenROAD's ``report_worst_slack`` takes no ``-corner`` option (STA-0562), and with
   CORNERS = slow fast it gives only the worse of the two. The final report's hook
   (flow/corner_slack.tcl) therefore writes ``sta::worst_slack -corner`` for each corner
   into its own report, which flow/flow_figures.py reads.

A failed ORFS step left for done
   After the final report's hook failed, a second ``make finish`` in the same folder
   returned 0 without running the report again, because the step's log was already
   there. flow/run_flow.sh empties build/flow before each run to avoid reading a stale or
   missing report.

Real-number model
-----------------

Icarus rejected the parameter reader
   Icarus 13 has no associative arrays and compares a string in a ``case`` statement as a
   zero-width vector, so every name fell through to the default. The reader looks each name
   up in a fixed list and switches on its index.

A variable named ``before`` broke the testbench's compile
   ``before`` is a keyword of SystemVerilog's constraints, and Icarus reported only a syntax
   error in a variable list. The variable was removed.

Linear interpolation of the OTA gain hid the gain error
   With one gain far above the other, interpolating A itself keeps A high over most of the
   swing. The model interpolates 1/A, which is what sets the summing node's error OUT/A.
