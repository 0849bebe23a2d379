Design notes
============

Each entry is a failure met while the converter was built, with its cause and its fix.
Figures come from the schematic unless an entry says otherwise.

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
   the default reltol gave 47 in 3.2 CPU-minutes, so every conversion bench uses
   ``method=gear`` (benches/include/sources.inc).

A single C2 bench with three converters was too slow
   Three converters with their controllers in one d_cosim instance ran for more than
   25 CPU-minutes without finishing. ``c2_shift`` is now a command bench
   (benches/c2_shift.py) that runs the same deck three times side by side, once with each
   C2 version, and takes the differences of the three codes.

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
   move the residue. sfbb is now driven from sfb.

The two dummies cancel each other's width
   S_fb's dummy takes charge out of the summing node at the end of phi1 and S_x's dummy
   gives charge back when S_x closes, so widening both together left the residue at
   -0.54 fC per cycle. Only the difference of the widths moves it, about 1.4 fC per um.
   With S_fb's dummy at 1.58 um and S_x's at 1.865 um, ``sw_charge`` reads -0.001 fC at
   tt, +0.037 fC at slow and -0.014 fC at fast (schematic).

The first switch-charge bench read VCM's drift as charge
   Reading OUT against ground over 40 cycles included VCM settling through its 1 kOhm and
   10 nF after the wake-up. The bench now reads OUT against the summing node, which is
   C2's voltage.
