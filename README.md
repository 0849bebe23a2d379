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
             VR  VSSA                                 VDDA   PD
              |   |                                    |     |
 CX <----[drive: CX, CR]                        +------+-----+------+
 CR <----                                       | bias: beta        |--> OTA, comparator
                                                | multiplier, start |
 CS o-----------------+ sum                     +-------------------+
                      |
 C1 (4 units) --||----+--[S_x: phi2]-- Y --||-- OUT
 [drive: E1a, E1b]    |                   C2 (40 units)
         VCM --[+]    |
               [-] ---+--[ OTA ]---------------+-- OUT --> preamp (auto-zero in phi1) --> StrongARM + SR --> CMP
                      +-----[S_fb: phi1]-------+                                              ^ strobe
 CLK, PD --> phase generator (non-overlap, mode latches, plate gating, drivers) -------------+
 CLK, PD, START, CMP --> controller (SystemVerilog) --> HOLD RST ACC EXA EXB, CODE[5:0], OVF, DONE
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45, Verilator, Icarus Verilog, Yosys (with read_slang), Python 3,
GNU make, and `signoff`, the project's sign-off command, which must be on PATH. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list (signoff/pending), which CI prints.

Two commands do all the set-up and use:

| Command | What it does |
|---|---|
| `make demo` | builds the controller library and converts 3C1/4 on transistors at the typical corner, printing `code` |
| `make test` | builds everything from source, runs the controller's tests, prints signoff/pending and runs `signoff run signoff/alrslope.toml` |

CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

Longer runs that gate nothing are make targets:

| Target | Run |
|---|---|
| `make sw-charge` | switch charge per cycle in the integrator loop at tt, slow and fast |
| `make sw-ron` | S_fb, S_x and drive-switch on-resistance at tt, slow and fast |
| `make ctrl-delay` | conversion at 3C1/4 at slow with the controller's output delay at 0.1 ns and 5 ns |
| `make out-step` | OUT steps after the 64th accumulation, the half step and the first full extraction |
| `make phases` | the phase generator's timing at tt, slow and fast |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf cells, the integrator, comparator and analog-top parents, and the C2 generator with its three outputs |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice decks, one for each figure, and their shared includes |
| tests/ | the controller's testbench, structure check and reset test, and their cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

## Run time

RUN_TIME
