# alrslope

alrslope is a dual-slope switched-capacitor capacitance-to-digital converter, built as a hard
macro on SKY130 for a wearable pressure sensor. It integrates the difference charge
(Cx - Cr)·VR of a MEMS sense capacitor and its reference into C2 for 64 clock cycles, then
removes C1·VR per cycle until the integrator is back at its starting level. The number of
removals is a 6-bit code over 0 to 250 fF that depends only on (Cx - Cr)/C1, so VR, C2 and
the clock drop out. It runs from 1.62 to 1.98 V and -20 to 85 C, and it has a power-down pin
with a defined wake-up.

The integrator keeps both sensor capacitors and C1 on the summing node at all times and moves
only their drive plates. S_x joins the summing node to C2's top plate (Y) in phi2, and S_fb
closes the OTA in unity gain in phi1, so every switch on the summing node opens and closes at
VCM and neither the OTA's offset nor the parasitics move charge into C2.

## Block diagram

```
 ==== drawn: alr_integrator (121.9 x 33.9 um) =================      drawn: alr_c2_40 (118.7 x 83.1 um)
 CX <----[drive: CX, CR] <-- VR, VSSA                         |
 CR <----                                                     |
 CS o-----------------+ sum                                   |
                      |                                       |
 C1 (4 units) --||----+--[S_x: phi2]-- Y ---------------------|------||------ OUT    (C2, 40 units)
 [drive: E1a, E1b]    |                                       |
 [hold: sum, OUT to VCM with PD]                              |
         VCM --[+]    |                                       |
               [-] ---+--[ OTA ]------------------------------|------+-- OUT --> drawn: alr_comparator (83.7 x 33.4 um)
                      +-----[S_fb: phi1]----------------------|------+            preamp (auto-zero in phi1) --> StrongARM + store --> CMP
 ==============================================================                                                   ^ strobe
 drawn: alr_bias (58.5 x 33.3 um): beta multiplier, start-up, PD clamps --> OTA, comparator                      |
 drawn: alr_phases (59.5 x 40.7 um): non-overlap, mode stores, plate gating, drivers (CLK, PD) -------------------+
 CLK, PD, START, CMP --> controller (SystemVerilog) --> HOLD RST ACC EXA EXB, CODE[5:0], OVF, DONE
```

Five blocks are drawn, each by its own klayout.db script over the drawing primitives of
layout/primitives.py: the integrator core alr_integrator (OTA, S_fb and S_x with their
dummies, the hold switches, the four plate drivers and C1) by layout/alr_integrator.py, the
three C2 arrays alr_c2_32, alr_c2_40 and alr_c2_48 by layout/alr_c2.py, the bias alr_bias by
layout/alr_bias.py, the comparator alr_comparator (preamp and StrongARM latch) by
layout/alr_comparator.py, and the phase generator alr_phases by layout/alr_phases.py. The
converter's sign-off configuration (signoff/alrslope.toml) simulates all five as extracted
(C only); the wires between the blocks keep estimated loads at the level above
(cells/alr_analog.spice).

The phase generator's mode latches and the comparator's decision store are dynamic: they
have no keeper and are rewritten every clock cycle, so CLK must run whenever PD is low. Stop
the clock only with PD high, where every store is driven.

![alr_integrator, drawn](doc/layout/alr_integrator.png)

The integrator core: C1's four units in a common centroid inside their dummy ring (left,
under a grounded met5 plate), the plate drivers and summing-node switches along the bottom,
and the OTA with its common-centroid input pair, interdigitated mirrors and Miller capacitor
(right). doc/layout/ also holds the three C2 arrays, the bias, the comparator and the phase
generator. `make layout-png` draws every cell into build/layout and its picture into doc/layout.

## Results

The figures below come from the sign-off runs of CI on a clean clone of commit 91ace75
(`bash .ci/run`, which runs `signoff run signoff/alrslope_core.toml` and then
`signoff run signoff/alrslope.toml`; 18.1 minutes on the eight cores), except where a cell
names another run. Both configurations ended with SIGNOFF PASS: every row of the
specification and every own row met, and the four planted faults caught. "Extracted" means that the run
simulated the drawn integrator core and C2 array from C-only extraction, with the bias, the
phase generator and the comparator as schematics; "schematic" means a bench of schematic
cells only. The limits are the specification's.

| Row | Limit | Netlist | tt | slow | fast |
|---|---|---|---|---|---|
| Code at zero difference (`conv_zero`) | 0 to 1 | extracted | 0 | | |
| Code at C1/4 (`conv_q1`) | 15 to 17 | extracted | 16 | | |
| Code at 3C1/4, first conversion after PD falls (`conv_q3`) | 47 to 49 at tt, 46 to 50 | extracted | 48 | 48 | 48 |
| Code at 3C1/4, 5 mismatch seeds at tt (`conv_q3`) | 46 to 50 | extracted | 48 in all five | | |
| Overflow bit at dC = 1.25 C1 (`conv_over`) | 1 | extracted | 1 (code 63) | 1 (code 63) | 1 (code 63) |
| Code shift, VR at 0.25 V and 0.35 V (`vr_shift`) | at most 1 LSB | extracted | 0 and 0 (codes 48, 48, 48) | | |
| Code shift, C2 at 32 and 48 units (`c2_shift`) | at most 1 LSB | extracted | 0 and 0 (codes 48, 48, 48) | | |
| VDDA current, START to DONE (`conv_q3`) | at most 120 uA at tt | extracted | 64.4 uA | 47.5 uA | 88.9 uA |
| OTA open-loop DC gain, worse of OUT = 0.6 V and 1.16 V (`ota_ac`, core configuration) | at least 76 dB | extracted | 109.5 dB | 110.9 dB | 106.4 dB |
| OTA phase margin, worse of phi1 and phi2 (`ota_loop`) | at least 60 deg | schematic | 82.6 deg | 82.4 deg | 80.7 deg |
| Bias start-up, worse of supply ramp and PD release (`bias_start`) | at most 8 us | schematic | 0.54 us | 0.65 us | 0.46 us |
| Comparator offset sigma, 30 seeds (`cmp_offset`) | at most 2 mV at slow | schematic | | 0.54 mV | |
| OUT against VCM, PD raised during accumulation (`pd_leak`) | at most 5 mV | extracted | 0.00065 mV | 0.00048 mV | 0.0020 mV |
| VDDA current with PD high (`pd_leak`) | at most 1000 nA (100 nA stretch at fast) | extracted | 1.15 nA | 1.20 nA | 7.7 nA |
| Unknown controller outputs after reset (`reset_test`, Icarus) | 0 | logic | 0 | | |
| Model against transistors at 3C1/4 (`model`) | at most 1 LSB | model and extracted | 0 (48, 48) | 0 (48, 48) | 0 (48, 48) |
| INL over a 64-step ramp (`model`) | at most 0.75 LSB at slow | model | 0.0012 LSB | 0.0010 LSB | 0.0013 LSB |
| Missing codes over the ramp (`model`) | 0 at slow | model | 0 | 0 | 0 |
| Failures of the controller's bench around the model (`ctrl_bench`) | 0 | logic and model | 0 | | |
| Route violations of the controller, ORFS on sky130_fd_sc_hd (`flow`) | 0 | layout | 0 | | |
| Worst setup and hold slack, slow and fast, 5% derate (`flow`) | at least 0 | layout | 298.29 ns, 0.153 ns | | |

The project's own rows in the same run:

| Row | Limit | Netlist | tt | slow | fast |
|---|---|---|---|---|---|
| S_fb and S_x on-resistance at VCM (`sw_ron`) | at most 1 kOhm | schematic | 415 Ohm | 765 Ohm | 341 Ohm |
| Drive switch on-resistance from VR at 0.35 V (`sw_ron`) | at most 1.5 kOhm | schematic | 536 Ohm | 699 Ohm | 470 Ohm |
| Charge through the open S_x per phi1, Y at VCM - 0.56 V (`sw_leak`) | at most 0.058 fC | schematic | 0.00089 fC | 0.00077 fC | 0.0026 fC |
| Non-overlap gap between S_fb and S_x (`phases`) | at least 3 ns | schematic | 13.9 ns | 20.4 ns | 11.1 ns |
| Switch closed to plate moving (`phases`) | at least 3 ns | schematic | 9.95 ns | 16.1 ns | 7.92 ns |
| Strobe ahead of S_fb closing (`phases`) | at least 5 ns | schematic | 17.3 ns | 24.7 ns | 14.1 ns |
| S_x opening after the comparator's decision (`phases`) | at least 0 ns | schematic | 2.21 ns | 2.40 ns | 2.27 ns |
| Plate selects moving with the wrong switch closed (`phases`) | 0 | schematic | 0 | 0 | 0 |
| Comparator decision time for 1 mV (`cmp_speed`) | at most 3 ns | schematic | 1.17 ns | 2.10 ns | 0.80 ns |
| Preamp gain from OUT (`cmp_speed`) | at least 8 | schematic | 14.6 | 16.6 | 12.2 |
| Fall of the comparator's dynamic store over 500 ns after a high decision (`cmp_speed`) | at most 100 mV | schematic | 0.06 mV | 0.04 mV | 3.5 mV |
| Overflow bit at 3C1/4 (`conv_q3`) | 0 | extracted | 0 | 0 | 0 |
| OUT above VCM when PD rises (`pd_leak`) | at least 100 mV | extracted | 156 mV | 159 mV | 152 mV |
| Summing-node error at the end of phi2 after a full-swing step of OUT (`ota_slew`) | at most 12 uV | schematic | 0.14 uV | 6.4 uV | 2.7 uV |
| Extracted coupling from a switching net to sum or Y (`coupling`) | at most 0.05 fF | extracted | 0.00000 fF | | |
| Mode outputs with gates after their flip-flops (`ctrl_structure`) | 0 | logic | 0 | | |

Planted faults: leaving out the via from the summing node to the OTA's input in the layout
script (tests/faults/core_no_inn_via.patch) fails LVS of alr_integrator, caught in the core
configuration's run. Removing the bias's PD clamps (tests/faults/bias_no_pd_clamp.patch) fails
pd_bias_off (12,477 nA at fast), comparing the extraction count with one step too many
(tests/faults/ctrl_extract_count.patch) fails ctrl_bench (5 failures), and typing S_x's
summing-node dummy as 4.14 um for 3.14 um in the schematic and the layout script alike
(tests/faults/sx_dummy_width.patch) raises the switch charge that the model takes from
model_charge, so the model misses 2 codes at slow and fails missing_codes; these three are
caught in the converter configuration's run (faults: 3 of 3 passed). The model bench's
guide (doc/model_bench.rst) has the figures with and without the last fault.

All codes at 3C1/4 read 64·dC/C1 = 48, as do the references of conv_q3 at reltol 1e-5
without bypass at tt, slow and fast (`make conv-ref` on commit 5e6aacc, extracted core, run
beside the CI run at nice 19). Near full scale at fast with VR at 0.35 V, before the
shields (`make conv-top`, extracted, run apart on shared cores), the code was 61 for
64·dC/C1 = 62.52, 1.52 below. At the crossings of the specification's ranges every block
bench holds its rows (doc/crossings.rst).

The real-number model (doc/model.rst) runs the controller RTL with the analog side as a charge
balance, and the model bench (doc/model_bench.rst) gives it its parameters from block runs
at each corner in the same CI run. The model's transfer curve, INL and the plot of one
conversion are in the datasheet (doc/datasheet.rst).

Open in signoff/pending, and not a row of the specification: the plan's OTA slew of 5 V/us.
`ota_slew` steps OUT by the full 0.56 V and reads 2.82, 1.91 and 4.21 V/us at tt, slow and
fast (schematic, same CI run); doubling the OTA's current reached 4.16 V/us at slow, and 2.5
times its current does not fit the active-current limit. The settling that the slew serves
is met, with OUT within 1 mV 317 ns after S_x closes at slow and the row above
(doc/design_notes.rst, section Bias and OTA).

## Controller implementation

The controller is placed and routed by OpenROAD's stock flow (ORFS) on sky130_fd_sc_hd, with
flow/config.mk, the constraints in flow/alr_ctrl.sdc and `flow/run_flow.sh`, which is the
sign-off's `flow` bench and also runs as `make flow`. The flow repairs and times two Liberty
corners in one run: slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C). CLK has a
1000 ns period, every port has a 200 ns budget (0 ns for hold) from the registers' mean
clock arrival, and cell and net delays are derated by 5% early and late. Hold is repaired
after the clock tree with a 0.1 ns margin, against port budgets taken again from the built
tree. Everything the flow writes stays in build/flow/.

The figures below come from `signoff sim signoff/alrslope.toml flow` on the commit that
added flow/ (NUM_CORES=2), and are read from the final routed database with OpenRCX
parasitics. The run gives the same figures each time.

| Figure | Value |
|---|---|
| Synthesised cells (Yosys, before buffering) | 144, about 1,500 um2 |
| Final cells without taps and fill | 170: 34 flip-flops, 107 logic cells, 21 repair buffers, 8 clock-tree cells |
| Cell area, utilisation | 1,918 um2, 31% of an 80 um by 80 um core in a 100 um by 100 um die |
| Routing violations after detailed routing | 0 |
| Worst setup slack, slow and fast | 298.29 ns (slow 298.29 ns, fast 299.27 ns) |
| Worst hold slack, slow and fast | 0.153 ns (slow 0.621 ns, fast 0.153 ns) |

The worst setup path is the recovery check from PD to the CMP sampling register, which
works on CLK's falling edge. Before the post-tree repair 12 endpoints missed hold by up to
0.177 ns, and two hold buffers cleared them.

## Set-up and use

The project needs ngspice 45, Verilator, Icarus Verilog, Yosys (with read_slang), Magic,
Netgen, KLayout with its Python module (`$PYTHON_EXE`, or python3), the SKY130 kit under
PDK_ROOT, OpenROAD with its flow scripts (ORFS) under FLOW_HOME, GNU make, and `signoff`, the project's sign-off command, which must be on PATH. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list (signoff/pending), which CI prints.

Two commands do all the set-up and use:

| Command | What it does |
|---|---|
| `make demo` | builds the controller library and converts 3C1/4 on transistors at the typical corner, printing `code` |
| `make test` | builds everything from source (the controller library and the layout), runs the project's tests, prints signoff/pending and runs `signoff run` on signoff/alrslope_core.toml and then signoff/alrslope.toml |

CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

Longer runs that gate nothing are make targets. Their benches are listed in
benches/runs.toml, and their results are in doc/design_review.rst.

| Target | Run |
|---|---|
| `make sw-charge` | switch charge per cycle in the integrator loop at tt, slow and fast |
| `make ctrl-delay` | conversion at 3C1/4 at slow with the controller's output delay at 0.1 ns and 5 ns |
| `make out-step` | OUT steps after the 64th accumulation, the half step and the first full extraction |
| `make cmp-hold` | comparator decisions against large steps and a forced StrongARM flip in phi1 |
| `make ctrl-cosim` | the controller alone inside ngspice, with a comparator stand-in on the bench side |
| `make sw-ron`, `make phases` | the switch and phase-generator benches of the sign-off, at every corner |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make conv-ref` | conv_q3 at reltol 1e-5 at tt, slow and fast, the reference for the sign-off's tolerances (about an hour a corner) |
| `make conv-top` | one conversion near full scale at fast with VR at 0.35 V |
| `make layout-png` | the pictures of the drawn cells in doc/layout/ |
| `make plots` | the datasheet's plots in doc/plots/: one conversion's integrator nodes (conv_wave at tt) and the model's transfer curve and INL at slow |
| `make model-sim` | the specification's inputs through the real-number model with ideal parameters |
| `make flow` | the controller through ORFS into build/flow (also the sign-off's `flow` bench) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf cells, the integrator, comparator and analog-top parents, and the C2 generator with its three outputs |
| rtl/ | the controller and its d_cosim wrapper |
| model/ | the real-number model, its conversion driver and run_model.sh |
| flow/ | the controller's ORFS configuration, constraints, flow hooks, flow script and report reader |
| benches/ | ngspice decks, one for each figure, and their shared includes |
| tests/ | the controller's testbenches (alone and around the model), structure check and reset test, the measurement scripts' tests, their cases, and the planted faults (tests/faults/) |
| layout/ | primitives.py, the drawing primitives, and one script a drawn block, each drawing into build/layout: alr_integrator.py (alr_integrator), alr_c2.py (alr_c2_32, alr_c2_40, alr_c2_48), alr_bias.py (alr_bias), alr_comparator.py (alr_comparator) and alr_phases.py (alr_phases) |
| signoff/ | the two configurations (alrslope_core.toml for the drawn cells, alrslope.toml for the converter), their locked limits and the pending list |
| doc/ | design review, design notes, the crossings, the model's guide, the model bench, the datasheet, pictures of the layout and a conversion |
| mk/ | the controller's build and test rules |

## Run time

One conversion at 3C1/4 at tt on the extracted core, with the settings that the conversion
benches had before commit b5abdd8 (Gear, KLU, the default tolerances, a 50 ns step bound and
device bypass; they now run without bypass), took 199,846
Newton iterations and 236 CPU-seconds, 3.9 CPU-minutes (a plain ngspice run of conv_q3's
deck on the circuit of commit d32ba60 with bypass added, with one other run on the
machine). Without bypass the same run took 340 CPU-seconds. In the sign-off the
conversions share the cores, and each took 1.7 to 5.9 minutes of wall time in the CI run of
commit 91ace75 (the three of vr_shift and of c2_shift run side by side within one bench).

The latest CI run (`bash .ci/run` on a clean clone of commit 38736ea with an empty HOME and
nothing else running, every analog block extracted in the converter configuration) took
2365 s, 39.4 minutes, on the eight cores, over the 30-minute target (signoff/pending,
ci-wall-time). Both configurations run side by side in it; the converter configuration's
rows took 1990 s and its three faults 362 s.

The CI run on commit 91ace75 (`bash .ci/run` on a clean clone with nothing else
running: the build, the project's tests, both configurations with the model bench, the
controller's bench and flow, and the four planted faults) took 1083 s, 18.1 minutes, on the
eight cores, within the 30-minute target. Of that, the converter configuration's benches
ran for about 14.5 minutes and its three faults for 177 s, most of it the model bench at
slow that the switch-charge fault reruns. The next CI run, on commit 31793ae (documents
changed only, with the model's file reader made one function), took 1088 s with the same
verdicts. The CI run of commit f0e1313, without that fault
and the ota_slew bench, took 1133 s on the same machine. Earlier CI runs took 35.9 and 37.5
minutes (commits a84593a and bf7aa50, whose sign-off differs from f0e1313's in comments and
documents only), with conversions of 3.9 to 13.7 minutes each: the same work ran about twice
as slowly on the machine of that day, so the wall time depends on the host as well as on the
project. The conversion benches may run for 90 minutes each, so a loaded machine does not
time them out.

The controller's flow takes about 2 minutes of wall time with NUM_CORES=2 (117 s for the
whole `signoff sim signoff/alrslope.toml flow`) and 172 s with NUM_CORES=1, measured on the
shared eight-core machine with other work running.
