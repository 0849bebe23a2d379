Crossings of the specification's ranges
=======================================

Each block's shortest bench ran once at the crossings that the specification's ranges allow,
beyond the sign-off's three corners: ``make crossings`` (benches/crossings.toml), at commit
bc041fc, on the schematic. The sign-off's corners pair slow devices with cold, low supply and
high res and cap, and fast devices with hot, high supply and low res and cap; these cases
cross them.

========== ======= ====== ===== ========= =========================================
Name       Process Supply Temp  Res, cap  Reason
========== ======= ====== ===== ========= =========================================
ss_hot     ss      1.62 V 85 C  high      slow devices with the most leakage
ff_cold    ff      1.98 V -20 C low       fastest edges, least leakage
ff_hot_low ff      1.62 V 85 C  low       fast devices with the least headroom
ss_rc_low  ss      1.62 V -20 C low       slow devices with short RC delays
ff_rc_high ff      1.98 V 85 C  high      fast devices with long RC delays
========== ======= ====== ===== ========= =========================================

Every row held at every crossing; no block was mended and no case was added to
signoff/pending. The bold figure of each row is its worst.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 11

   * - Row (bench.figure)
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - Bias start-up, us (bias_start.settle_us)
     - at most 8
     - **0.64**
     - 0.47
     - 0.52
     - 0.54
     - 0.57
   * - OTA DC gain, dB (ota_ac.gain_db)
     - at least 76
     - 106.5
     - 109.6
     - **104.3**
     - 110.6
     - 105.9
   * - OTA phase margin, deg (ota_loop.pm_deg)
     - at least 60
     - 84.0
     - 79.4
     - 77.7
     - **74.7**
     - 88.3
   * - Summing-node error at the end of phi2 after a full-swing step, uV (ota_slew.residual_uv; added later, see below)
     - at most 12
     - **3.51**
     - 1.42
     - 2.96
     - 1.36
     - 2.05
   * - S_fb and S_x Ron, Ohm (sw_ron.ron_sum_ohm)
     - at most 1000
     - **883**
     - 233
     - 709
     - 765
     - 341
   * - Drive switch Ron from VR, Ohm (sw_ron.ron_drive_vr_ohm)
     - at most 1500
     - **908**
     - 347
     - 671
     - 699
     - 470
   * - Charge through the open S_x per phi1, fC (sw_leak.q_phi1_fc)
     - at most 0.058
     - 0.0012
     - 0.0010
     - 0.0024
     - 0.0008
     - **0.0026**
   * - Non-overlap gap, ns (phases.gap_ns)
     - at least 3
     - 17.7
     - **11.1**
     - 11.2
     - 12.2
     - 19.5
   * - Switch closed to plate moving, ns (phases.plate_lead_ns)
     - at least 3
     - 15.7
     - **6.62**
     - 7.90
     - 9.90
     - 13.1
   * - Strobe ahead of S_fb closing, ns (phases.strobe_lead_ns)
     - at least 5
     - 22.3
     - **13.7**
     - 14.2
     - 15.6
     - 23.5
   * - Plate selects moving with the wrong switch closed (phases.glitch)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - S_x opening after the decision, ns (phases.sx_margin_ns)
     - at least 0
     - 2.72
     - 1.80
     - 1.91
     - **1.65**
     - 3.20
   * - Comparator decision for 1 mV, ns (cmp_speed.resolve_ns)
     - at most 3
     - **1.94**
     - 0.73
     - 1.25
     - 1.87
     - 0.86
   * - Preamp gain from OUT (cmp_speed.gain_preamp)
     - at least 8
     - 14.6
     - 13.8
     - **11.8**
     - 12.8
     - 15.8
   * - Comparator store's fall over 500 ns, mV (cmp_speed.store_droop_mv)
     - at most 100
     - 0.16
     - 0.08
     - **1.57**
     - 0.06
     - 1.54

The phase generator's and the comparator's rows above come from a second run of the two
benches at the five crossings, at commit 5e6aacc, after their latches were made dynamic
(``signoff sim benches/crossings.toml phases`` and ``cmp_speed``, the crossings'
configuration). The closest approach is S_fb and S_x's on-resistance at ss_hot, 883 Ohm against 1 kOhm:
hot slow devices at 1.62 V have the least overdrive at VCM. The conversions themselves were
not run at the crossings; each takes several CPU-minutes, and the blocks whose figures set
the code (OTA gain and settling, switch charge and leak, comparator speed and the phases'
order) hold here with the margins above.

The summing-node error row comes from ``signoff sim benches/crossings.toml ota_slew`` at the
five crossings, with the bench added on top of commit 0d34833. The same runs read the OTA's
slew over 20% to 80% of the 0.56 V step at 2.63, 3.17, 3.95, 3.26 and 2.53 V/us, under the
plan's 5 V/us as at the sign-off's corners (signoff/pending), and OUT settled to 1 mV in 156
to 290 ns of the 485 ns phase.
