* StrongARM latch with a dynamic decision store
.subckt alr_latch vdda vssa inp inn strobe cmp pd

* latch clock, falling edge delayed
* The reset waits 19 to 56 ns after strobe falls, until the preamp's auto-zero switches have opened,
* because the channel charge that the input pair gives back at reset would otherwise be stored on
* the preamp's gates. A PMOS of minimum length leaks about 57 nA/um at fast and 85 C, so every PMOS
* that is off in power-down has L = 0.25.
xsd_n sdn strobe vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharges sdn at once
xsd_p sdn strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, sets the delay
xcsd sdn vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, the delay capacitor
xsdi_n sdl sdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsdi_p sdl sdn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down
xck_n1 ckb strobe vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR2 pull-down, sharpens the strobe edge
xck_n2 ckb sdl vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xck_n1
xck_p1 ck1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the NMOS
xck_p2 ckb sdl ck1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as xck_p1
xcki_n clk ckb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 10 fF of tail and reset gates
xcki_p clk ckb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off in power-down; wide for a fast tail turn-on

* clocked tail
xmt tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pair's width, resolves 1 mV in 1.4 ns at slow

* input pair
xm1 dp inp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2: 4.3 mV sigma, about 0.3 mV at in after the preamp
xm2 dn inn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xm1

* cross-coupled pairs
xm3 xa xb dp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little load on the regeneration nodes
xm4 xb xa dn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm3
xm5 xa xb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm3
xm6 xb xa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm5

* reset switches
xr1 xa clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets xa in a few ns
xr2 xb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xr1
xr3 dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the pair's drains
xr4 dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xr3

* decision window
* The set and reset lines can only rise from the strobe's rising edge until wdn has been
* discharged, 3.3 ns at slow and 1.5 ns at fast. Later moves of xa or xb, as the preamp
* goes into auto-zero and in returns in phi1, can then never write the decision store.
xwd_p wdn strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, recharges wdn in phi2
xwd_n1 wdn strobe wds vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on strobe
xwd_n2 wds vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the window with xcwd
xcwd wdn vssa sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF, window of 3.3 ns at slow
xwi1_n wdi wdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwi1_p wdi wdn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down
xwi2_n wdd wdi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwi2_p wdd wdi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xwn_n1 winb strobe wn1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-down, two in series
xwn_n2 wn1 wdd vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xwn_n1
xwn_p1 winb strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the window as strobe falls
xwn_p2 winb wdd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down; closes the window

* low-threshold gated inverters
* A weak PMOS keeps each set or reset line low until its side has fallen well below mid-rail,
* so the common-mode dip at the start of evaluation never sets both.
xia_n sa xa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down, low threshold
xia_p sa xa sa1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, off in power-down
xia_w sa1 winb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ window, wide beside xia_p to charge the drawn sa wiring within 3 ns at slow; off in power-down
xia_c sa winb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds sa low outside the window
xib_n sb xb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xia_n
xib_p sb xb sb1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xia_p
xib_w sb1 winb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xia_w
xib_c sb winb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xia_c

* decision store, forced low by pd
* sa writes m high through a PMOS pair, sb and pd pull it low. m is dynamic: it has no keeper,
* and holds its 30 fF from a decision until the controller reads it at the next falling clock
* edge; its NMOS leak it down by a few mV in that time at ff, 85 C (cmp_store_droop). A store
* that only leaks has one solution in every time step: a cross-coupled NOR latch here, with
* 20 fF stores, swapped its state in a single 1.9 ns step of a conversion at the default
* tolerances (doc/design_notes.rst).
xsan_n san sa vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns xm_p2 on through the drawn wiring within 3 ns at slow
xsan_p san sa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down; 1.2x the NMOS width
xm_p1 m1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off in power-down; wide, in series with xm_p2
xm_p2 m san m1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ writes m high within the decision window at slow
xm_n1 m sb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ writes m low within the decision window at slow
xm_n2 m pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds m low in power-down
xcm m vssa sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ about 30 fF, against leakage and kicks
xmi_n mn m vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives xo and the drawn mn wire within 3 ns at slow
xmi_p mn m vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down

* output buffer
xo_n cmp mn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few gates and wire
xo_p cmp mn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in power-down
.ends
