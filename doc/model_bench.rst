Model bench
===========

The ``model`` bench gives the real-number model its parameters at each corner, compares it
with one transistor conversion, and measures the converter's linearity in the model. It is a
command bench (``python3 benches/model.py``) that runs once for each corner. Its decks take
the corner's header and netlist from the sign-off, so the five drawn blocks (the integrator
core, the 40-unit C2 array, the bias, the comparator and the phase generator) run as
extracted (C only).
You run it at one corner with::

   signoff sim signoff/alrslope.toml model --corner tt

Parameters
----------

Six short ngspice decks run one after another beside the transistor conversion, each on one
thread. The parameter file, ``model.params`` in the run folder, has one ``name value`` line
each in SI units. No value is typed in.

============ ==================================== ==============================================
Parameter    Deck                                 Figure
============ ==================================== ==============================================
c1, c2       benches/model_caps.sp                4 and 40 times the capacitance of one unit
                                                  identical to C1's and C2's, at the corner
ota_gain_vcm benches/ota_ac.sp                    DC gain at OUT = VCM (``gain_low_db``, as V/V)
ota_gain_top benches/ota_ac.sp                    DC gain at OUT = VCM + 0.56 V (``gain_high_db``)
q_inj        benches/model_charge.sp              C2 times its voltage drift per accumulation
                                                  cycle with dC = 0, cycles 3 to 23; positive
                                                  raises OUT
y_leak       benches/sw_leak.sp                   charge from Y into the open S_x over one phi1,
                                                  Y at VCM - 0.56 V, signed (``q_lost``)
cmp_offset   benches/cmp_offset.sp                residual offset through auto-zero, one seed,
                                                  referred to OUT
cmp_delay    benches/cmp_speed.sp                 worst decision time for 1 mV (``resolve_ns``)
============ ==================================== ==============================================

Note that the charge deck stops at 47 us, because accumulation starts near 22.5 us after
the wake-up. Any deck that fails or leaves a figure unprinted makes the bench exit non-zero.

Agreement and linearity
-----------------------

The transistor conversion is conv_q3's deck (dC = three C1 units, so 64·dC/C1 = 48 exactly).
The model converts the same dC, three times the corner's C1 unit, and the bench prints
``agreement_lsb`` as the absolute difference of the two codes, with overflow counted as
code 64.

The half step at the start of extraction makes the code round(x) with x = 64·dC/C1, so code
k is centred on x = k. The 64-step ramp therefore sits at x = 0, 1, ..., 63 in units of the
corner's C1/64, and ``missing_codes`` counts the codes 0 to 63 that it never gives.

Each code edge k (1 to 63) is the input at which the code first reaches k. All 63 are found
together by bisection between -4 and 68 LSB in 16 rounds (0.0011 LSB), each round one run of
the model. ``inl_lsb`` is the largest distance of an edge from the straight line through
edges 1 and 63, in units of that line's step, (edge 63 - edge 1)/62. Offset and gain error
therefore do not count. Ideal edges sit at k - 0.5.

Results
-------

The figures below come from ``signoff sim signoff/alrslope.toml model --corner
tt,slow,fast -j 1`` on the extracted core, with the model files of commit 54afa54 in the
tree. They are model figures, apart from the transistor code.

============================ ======== ======== ========
Figure                       tt       slow     fast
============================ ======== ======== ========
c1 (fF)                      249.98   288.29   214.99
c2 (pF)                      9.999    11.340   8.749
ota_gain_vcm (dB)            109.5    110.9    106.4
ota_gain_top (dB)            110.6    111.3    107.9
q_inj (fC)                   +0.196   +0.172   +0.230
y_leak (fC)                  -0.0009  -0.0008  -0.0026
cmp_offset (mV)              -0.05    -0.05    +0.05
cmp_delay (ns)               1.17     2.10     0.80
transistor code              48       48       48
model code                   48       48       48
agreement_lsb (at most 1)    0        0        0
missing_codes (0, slow)      0        0        0
edge 1 (LSB)                 0.324    0.364    0.275
edge 63 (LSB)                62.167   62.245   62.061
inl_lsb (at most 0.75, slow) 0.0012   0.0010   0.0013
============================ ======== ======== ========

The three corners ran one after another on two cores in 16.7 minutes of wall time (29 CPU-
minutes). Each corner took 5 to 8 minutes, set by the transistor conversion that runs beside
the block decks. The edges lie 0.14 to 0.44 LSB below their ideal k - 0.5, the top ones
furthest, and INL stays near 0.001 LSB.

Planted circuit fault
---------------------

``tests/faults/sx_dummy_width.patch`` types S_x's summing-node dummy as 4.14 um for the
trimmed 3.14 um, in cells/alr_integrator.spice and layout/alr_integrator.py alike, so the drawn
core still matches its schematic. The sign-off's fault ``sx_dummy_width`` rebuilds the
layout and runs the missing_codes row at slow, which must fail. A ``signoff sim
signoff/alrslope.toml model --corner slow`` in a patched copy of the project (extracted
core; this run, not CI) read:

============================ =============== ===============
Figure at slow               as built        with the fault
============================ =============== ===============
q_inj (fC)                   +0.172          +1.507
transistor code at 3C1/4     48              50
model code at 3C1/4          48              50
agreement_lsb                0               0
missing_codes                0               2 (codes 0 and 21)
inl_lsb                      0.0010          0.0009
============================ =============== ===============

The as-built column is the CI run of commit f0e1313. The model follows the transistors
(both read 50), and the extra 1.3 fC a cycle lifts every edge by about one LSB, so code 0
is never reached; the gain error that comes with it (edges 0.983 LSB apart) skips code 21.

A slip tried first, driving S_fb's dummy from one gate ahead of sfb (the design failure in
doc/design_notes.rst, section Switch charge), read q_inj = +0.186 fC at slow in the same
kind of run, under 0.02 fC from the built circuit, and moved no code. It was not kept.
