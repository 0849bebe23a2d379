Real-number model
=================

The model (``model/alr_model.sv``, module ``alr_model``) is the converter as a SystemVerilog
module with real-valued analog inputs. It instantiates the controller RTL
(``rtl/alr_ctrl.sv``) unchanged, so every mode, count and result comes from the product's
logic. The analog side is a charge balance on C2 that is updated once a clock cycle from the
controller's mode outputs. It runs in Icarus Verilog (``iverilog -g2012``).

Ports
-----

========== ========= =======================================================
Port       Type      Function
========== ========= =======================================================
clk        logic     1 MHz clock; high is phi1, low is phi2
pd         logic     power-down, active high
start      logic     a rising edge requests one conversion
cx, cr     real      sense and reference capacitance (F), each about 2 pF
vr, vcm    real      reference and common-mode voltage (V)
code[5:0]  logic     result
ovf, done  logic     over-range and conversion done
========== ========= =======================================================

The integrator's output, Y and the summing node can be probed as ``out``, ``y`` and ``sum``
(V), and C2's charge as ``q`` (C).

Equations
---------

The charge q on C2 sets OUT = VCM + q/C2 at the end of phi2 (less the OTA's gain error) and
Y = VCM - q/C2 during phi1. The phase generator passes the controller's modes only while phi1
is high, so the model takes them at CLK's falling edge and applies one phi1 and one phi2.

While HOLD or RST is asserted, C2 is shorted and q = 0. PD high sets q = 0 at once and keeps
OUT and Y at VCM. In every other cycle the model applies the following steps.

1. Leakage from the floating Y in phi1, scaled with Y's depth below VCM:
   q = q - y_leak · (q/C2) / 0.56 V.
2. Charge moved by the drive plates in phi2:
   q_in = q_inj + ACC · (Cx - Cr) · VR - (EXA + EXB) · (C1/2) · VR.
   The half step drives E1a alone and removes C1·VR/2, and each full step removes C1·VR.
3. Finite OTA gain. The summing node settles (OUT - VCM)/A below VCM, so the capacitors on it,
   Cs = Cx + Cr + C1, draw Cs·(OUT - VCM)/A from C2:
   q = (q + q_in) / (1 + Cs / (C2·(A + 1))), and OUT - VCM = (q/C2) · A/(A + 1).
   1/A is interpolated linearly in OUT between ``ota_gain_vcm`` at OUT = VCM and
   ``ota_gain_top`` at OUT = VCM + 0.56 V, and held at the end values outside that range.
   Because A depends on OUT, the step is iterated four times.
4. Comparator. At CLK's rising edge the comparator judges OUT against its phi1 level (VCM,
   where the preamp auto-zeroes). CMP is high when OUT - VCM > ``cmp_offset``, and it changes
   ``cmp_delay`` after the edge. The controller samples CMP on CLK's falling edge.

Note that the parasitic capacitance of the OTA's input and the switches is not part of Cs, so
the gain error is slightly underestimated. The OTA's output range is not modelled either, so
OUT never saturates.

Parameters
----------

The parameters are read from a text file given as ``+params=FILE``. Each line holds one
``name value`` pair in SI units, and ``#`` starts a comment. A missing, unknown, repeated or
garbled name or value stops the simulation with a fatal error, as does a non-positive
capacitance or gain or a negative delay.

============== ===== =========================================================================
Name           Unit  Meaning
============== ===== =========================================================================
c1             F     extraction capacitor C1 (E1a and E1b together)
c2             F     integration capacitor C2
ota_gain_vcm   V/V   OTA DC gain at OUT = VCM
ota_gain_top   V/V   OTA DC gain at OUT = VCM + 0.56 V
q_inj          C     switches' net injected charge into C2 per cycle; positive raises OUT
y_leak         C     charge lost from Y per phi1 with Y at VCM - 0.56 V
cmp_offset     V     comparator residual offset referred to OUT; positive means OUT must exceed
                     its phi1 level by this much to read high
cmp_delay      s     comparator decision delay after CLK's rising edge
============== ===== =========================================================================

``tests/cases/model/ideal.params`` holds an ideal converter with C1 = 250 fF, and
``tests/cases/model/nominal.params`` holds typed-in nominal values that the controller's
testbench uses.

Running conversions
-------------------

You convert a list of inputs with

.. code-block:: sh

   model/run_model.sh PARAMS INPUTS OUTPUT

Each line of INPUTS is ``dc vr`` (dC in F, VR in V), and ``#`` starts a comment. For every line
the driver (``model/alr_model_run.sv``) sets Cr = 2 pF, Cx = 2 pF + dC and VCM = 0.6 V, holds
PD high for 3 cycles, releases it, waits 20 cycles of wake-up, gives a START edge and waits for
DONE. It writes ``dc vr code ovf`` to OUTPUT, with dc and vr as given. The script compiles the
model into ``build/model/`` when a source is newer than the compiled image. It exits non-zero,
and leaves no OUTPUT, when a file is missing or garbled or a conversion gives no DONE within
200 cycles.

``make model-sim`` converts the specification's inputs with the ideal parameters. The model
gave code 48 at 3C1/4, 16 at C1/4, 0 at 0, and code 63 with OVF = 1 at 1.25·C1 (model,
``make model-sim``). ``tests/test_model.py`` checks these answers, the rounding at the code
edges, the sign of every error term, and the rejection of bad files.

Controller testbench
--------------------

``tests/ctrl/ctrl_bench.sh`` runs ``tests/ctrl/alr_model_tb.sv`` around the model with the
nominal parameters, and the sign-off's ``ctrl_bench`` row counts its failures. The testbench
converts a ramp of whole codes from x = -2 to 66 and an over-range input of 1.25·C1, where
x = 64·(Cx - Cr)/C1, and checks every code, OVF and the cycle on which DONE rises. It then
checks a START during wake-up (served when wake-up ends), wake-up without START (no
conversion), START during accumulation and extraction (ignored), START held high (one
conversion), and PD raised during accumulation and extraction (CODE, OVF and DONE cleared,
OUT and Y at VCM, and a correct conversion afterwards). The planted fault
``tests/faults/ctrl_extract_count.patch`` must make it fail.
