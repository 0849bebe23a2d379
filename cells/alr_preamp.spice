* comparator preamplifier
.subckt alr_preamp vdda vssa in ref outp outn az azb ibias pd pdb

* offset storage capacitors
* The bottom plates (c1, metal 3) face in and ref, which are driven, so their parasitic never loads a gate.
xcin gin in sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF: couples 0.78 of in to the gate, load on OUT below 0.21 pF
xcref gref ref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same as xcin, so both gates see the same injected charge

* input pair
xm1 outn gin tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion at 4 uA for gm/Id; offset is stored
xm2 outp gref tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xm1
* The pair is drawn as ABBA over BAAB in fingers of 1 um, with a dummy at each row end.
xmd1 tail tail tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, keeps the end fingers' surroundings
xmd2 tail tail tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xmd3 tail tail tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xmd4 tail tail tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy

* load resistors, 250 kOhm a side
xr1a vdda n1a vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ six segments of 44 um: 0.5 V drop at 2 uA
xr1b n1a n1b vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr1c n1b n1c vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr1d n1c n1d vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr1e n1d n1e vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr1f n1e outn vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr2a vdda n2a vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ same as xr1a
xr2b n2a n2b vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr2c n2b n2c vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr2d n2c n2d vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr2e n2d n2e vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment
xr2f n2e outp vssa sky130_fd_pr__res_high_po w=0.35 l=44 $ segment

* bleed sources
* Each carries half of its side's current, so the loads can be twice as large for the same drop.
xmp1 outn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, long for output resistance
xmp2 outp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmp1
xmpb pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 reference for xmp1, xmp2
xmnb pbias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror unit, 2 uA

* auto-zero switches and half-size dummies
* The gates sit near 1.1 to 1.5 V, where only a PMOS conducts at every corner.
xs1 gin azb outn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small for little injected charge; 39 kOhm at slow still settles the loop in tens of ns
xs2 gref azb outp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xs1
xd1 gin az gin vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xs1, takes back its channel charge
xd2 gref az gref vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xs2

* tail mirror, 4:1 from the reference diode
xmb ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 2 uA, long for matching, wide to leave the tail room at slow
xmt1 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmt2 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmt3 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xmt4 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
* The mirror is drawn in two rows of 1 um fingers, with a dummy at each row end.
xmbd1 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, keeps the end fingers' surroundings
xmbd2 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xmbd3 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xmbd4 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy

* power-down clamps
xmpd ibias pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a node with no current
xmpu pbias pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the bleed sources off
.ends
