alrslope datasheet
==================

alrslope is a 6-bit capacitance-to-digital converter for a MEMS pressure sensor, delivered as
a hard macro on SKY130. It measures the difference between the sensor's sense capacitor Cx
and its reference capacitor Cr over 0 to 250 fF with a dual-slope switched-capacitor
integrator. The difference charge (Cx - Cr)·VR is integrated into C2 for 64 clock cycles,
then C1·VR is removed once a cycle until the integrator is back at its starting level. The
number of removals is the code:

   CODE = round(64·(Cx - Cr)/C1), for 0 <= 64·(Cx - Cr)/C1 < 63.5

so the result depends only on the ratio of the difference to the on-chip C1 (250 fF). VR,
C2 and the clock frequency drop out. A negative difference reads 0. A difference above the
range sets OVF and reads 63.

You supply VDDA and VDDD, a 1 MHz clock, the 0.3 V reference VR and the 0.6 V common mode
VCM, and connect the sensor's two drive plates to CX and CR and its common sense electrode
to CS. The macro contains the integrator (OTA, switches, C1 and C2), the comparator, the
bias, the phase generator and the conversion controller.

Pins
----

========== ========= =================================================================
Pin        Direction Function
========== ========= =================================================================
VDDA, VSSA supply    analog supply, 1.62 to 1.98 V
VDDD, VSSD supply    controller supply, same range; keep it on in power-down
CLK        input     1 MHz clock, high is phi1 and low is phi2
PD         input     power-down, active high; resets the controller, so it must be
                     high at power-up
START      input     a rising edge requests one conversion
CX, CR     output    drive plates of the sense and reference capacitors
CS         input     common sense electrode of both capacitors (the summing node)
VR         input     0.3 V reference (0.25 to 0.35 V)
VCM        input     0.6 V common mode
CODE[5:0]  output    result, valid while DONE is high
OVF        output    over-range, valid while DONE is high
DONE       output    high from the end of a conversion until the next one starts or PD
                     rises
========== ========= =================================================================

Operating conditions
--------------------

================================ ================== =====================================
Parameter                        Range              Note
================================ ================== =====================================
Supply VDDA, VDDD                1.62 to 1.98 V
Temperature                      -20 to 85 C
CLK                              1 MHz              must run whenever PD is low
VR                               0.25 to 0.35 V     0.3 V nominal
VCM                              0.6 V
Sensor                           2 pF each side     plus up to 1 pF to ground at CX and CR
Difference Cx - Cr               0 to 250 fF        full scale is C1
================================ ================== =====================================

The phase generator's mode stores and the comparator's decision store are dynamic and are
rewritten every clock cycle. Stop the clock only with PD high, where every store is driven.

Conversion sequence
-------------------

Bring PD low to wake the macro. The controller counts 16 clock cycles while the bias and the
OTA start, and a START edge that arrives in that time is served when the count ends. A
conversion then runs as follows.

============ ================= ==============================================================
Step         Cycles            What happens
============ ================= ==============================================================
reset        2                 C2 is shorted and the OTA is in unity gain
accumulate   64                CX and CR swap between VR and VSSA, OUT rises by
                               (Cx - Cr)·VR/C2 a cycle
half step    1                 half of C1 is driven, which centres each code
extract      up to 63          C1·VR leaves C2 each cycle until OUT crosses its start
done         until next START  CODE and OVF held, DONE high
============ ================= ==============================================================

The comparator is strobed at the end of every extraction phi2, and the controller samples
it on CLK's falling edge. A conversion at code 48 takes 128.5 us from START to DONE, and an
over-range conversion 143.5 us (conv_q3 and conv_over in the same CI run). START edges
during a conversion are ignored, and START held high gives one conversion. Raising PD
aborts a conversion at once: the integrator is held at VCM, DONE, CODE and OVF go low, and
the next conversion after wake-up is whole.

Results
-------

All figures come from the sign-off's run in CI on a clean clone of commit 91ace75, on the
extracted integrator core and C2 array with the other blocks as schematics, unless a row
names another run. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res and cap
high) and fast (ff, 1.98 V, 85 C, res and cap low). Each input is set in units of that
corner's C1.

=============================================== ================ ======== ======== ========
Figure                                          Limit            tt       slow     fast
=============================================== ================ ======== ======== ========
Code at Cx - Cr = 0                             0 to 1           0
Code at C1/4                                    15 to 17         16
Code at 3C1/4, first conversion after wake-up   47 to 49 at tt,  48       48       48
                                                46 to 50
Code at 3C1/4, 5 mismatch seeds                 46 to 50         48 (all)
Over-range input (1.25 C1)                      OVF = 1          1, 63    1, 63    1, 63
Code shift, VR at 0.25 V and 0.35 V             at most 1 LSB    0, 0
Code shift, C2 20% low and high                 at most 1 LSB    0, 0
VDDA current, START to DONE                     at most 120 uA   64.4 uA  47.5 uA  88.9 uA
Comparator offset sigma, 30 seeds (schematic)   at most 2 mV              0.54 mV
Model against transistors at 3C1/4 (model)      at most 1 LSB    0        0        0
INL over a 64-step ramp (model)                 at most 0.75 LSB 0.0012   0.0010   0.0013
Missing codes (model)                           0                0        0        0
Summing-node error at the end of phi2 after a   at most 12 uV    0.14 uV  6.4 uV   2.7 uV
full 0.56 V step of OUT (schematic, own limit)
=============================================== ================ ======== ======== ========

The codes at 3C1/4 equal those of reference runs at reltol 1e-5 (``make conv-ref``, commit
5e6aacc). Linearity over the whole range comes from the real-number model (doc/model.rst),
whose parameters the ``model`` bench takes from block runs at each corner: C1 and C2 from
the kit's units, the OTA's gain at two output levels, the switches' charge per cycle, the
leak from Y and the comparator's offset and delay. The code edges are found by bisection to
about 0.001 LSB, so INL figures of that size are at the bisection's resolution. The INL
figure does not count an offset of the whole transfer curve, which is not specified.

Every phi2 moves OUT from VCM to VCM plus C2's voltage, up to 0.56 V near full scale. The OTA
slews that step at 2.82, 1.91 and 4.21 V/us and settles to 1 mV in 230, 317 and 161 ns of
the 485 ns phase at tt, slow and fast (``ota_slew``, schematic, same CI run). The error it
leaves on the summing node, the charge that C2 would miss, is the row above.

Power-down
----------

With PD high every analog bias current is off, the integrator output and the summing node
are held at VCM, and the controller stays powered to count the wake-up.

====================================== ================= ========= ========= =========
Figure (``pd_leak``, extracted core)   Limit             tt        slow      fast
====================================== ================= ========= ========= =========
VDDA current with PD high              at most 1000 nA   1.15 nA   1.20 nA   7.7 nA
OUT against VCM with PD high           at most 5 mV      0.0007 mV 0.0005 mV 0.002 mV
Bias start-up after PD falls or the    at most 8 us      0.54 us   0.65 us   0.46 us
supply ramps (schematic)
====================================== ================= ========= ========= =========

The stretch target of 100 nA at fast (1.98 V, 85 C) is met with 7.7 nA. Power-down figures
are from the same CI run.

Gain error
----------

The code follows (Cx - Cr)/C1, and C1 is four untrimmed cap_mim_m3_1 units, so the absolute
spread of the MIM capacitance is a gain error of the converter. From the kit's models, C1 is
250.0 fF with the nominal capacitor corner, 288.3 fF (+15.3%) with cap high and 215.0 fF
(-14.0%) with cap low. A difference that reads 48 with nominal C1 then reads 42 with cap
high and 56 with cap low. The spread is common to every code, so a one-point trim of the
sensor's sensitivity removes it. Matching between C1's units and the sensor's capacitors is
not affected.

Integration notes
-----------------

- VR was tested through 100 Ohm with 10 nF at the pin, and VCM through 1 kOhm with 10 nF.
  Each extraction draws C1·VR (75 fC) from VR, so keep its decoupling at least as large.
- CLK, PD and START were driven through 50 Ohm with 2 ns edges, and each output drove 10 fF.
- The sensor was modelled as 2 pF from each drive plate to CS, with 1 pF from CX and from CR
  to ground. Stray capacitance on CS does not move charge into C2, because CS returns to VCM
  at the end of every phase, but it loads the OTA: the loop was checked with the sensor, C1
  and 50 fF of wiring on CS (``ota_loop``, phase margin 80.7 deg or more). Larger strays on
  CS were not simulated.
- Keep PD high at power-up and whenever CLK stops.
- The first conversion after PD falls is correct at every corner, so no dummy conversion is
  needed.

Plots
-----

.. image:: layout/alr_integrator.png
   :alt: the drawn integrator core

The drawn integrator core (``make layout-png``).

.. image:: plots/conversion.png
   :alt: OUT and Y during a conversion at 3C1/4

One conversion at 3C1/4 at tt on the extracted core (``make plots``, which runs the
conv_wave bench and doc/plot_conversion.py; code 48 in the run on commit 47e57f9's
circuit). OUT rises by 5.35 mV a cycle for 64 accumulations, to 343 mV above VCM, and
falls by C1·VR/C2, 7.17 mV, a cycle in extraction. Both steps sit about 4.5% below their values
for 10 pF and 0.3 V, and a factor common to both (C2 or VR) drops out of the code. DONE rises
one cycle after OUT crosses VCM. Y sits the same amount below VCM during phi1. The spike at 2 us is the wake-up after PD
falls.

.. image:: plots/model_slow.png
   :alt: the model's transfer curve and INL at slow

The model's transfer curve and INL at slow, from the code edges of the ``model`` bench in
the CI run of commit a84593a (``make plots`` runs the bench and doc/plot_model.py). The
INL's sawtooth is the bisection's step.
