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
