* two-phase generator with mode latches

* inverter
.subckt alr_phases_inv y a vdd vss wn=0.42 wp=1
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum unless a load needs more
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ l=0.25 because 0.15 leaks about 50 nA/um at ff, 85 C
.ends

* two-input NAND
.subckt alr_phases_nand2 y a b vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stacked pair, 1.5x minimum
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stacked pair, 1.5x minimum
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter's PMOS
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter's PMOS
.ends

* two-input NOR
.subckt alr_phases_nor2 y a b vdd vss wn=0.42 wp=1.5
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum unless an edge is timed
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum unless an edge is timed
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ stacked pair, 1.5x the inverter's PMOS
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ stacked pair, 1.5x the inverter's PMOS
.ends

* three-input NOR
.subckt alr_phases_nor3 y a b c vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmpa mida a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, 2x the inverter's PMOS
xmpb midb b mida vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, 2x the inverter's PMOS
xmpc y c midb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, 2x the inverter's PMOS
.ends

* AND-OR-invert, y = not((a and b) or c)
.subckt alr_phases_aoi21 y a b c vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, 2x minimum for a fast fall of y
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, 2x minimum for a fast fall of y
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmpa top a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with xmpc, 2x for the rise that opens S_x
xmpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with xmpc, 2x for the rise that opens S_x
xmpc y c top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with xmpa or xmpb
.ends

* RC delay, inverting
* The delay comes from a res_high_po into a MIM capacitor. Its timing only
* has lower bounds, so the MIM's corner spread is acceptable here. The ramp
* (about 8 ns) passes two inverters, which square it. A Schmitt trigger here
* regenerated in a few ps and cost ngspice about 350 Newton iterations an edge.
.subckt alr_phases_delay a y vdd vss cw=5
xdrive ramp_in a vdd vss alr_phases_inv
xr1 ramp_in fold1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 150 um folded into six segments of 25 um
xr2 fold1 fold2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ second segment
xr3 fold2 fold3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ third segment
xr4 fold3 fold4 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ fourth segment
xr5 fold4 fold5 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ fifth segment
xr6 fold5 ramp vss sky130_fd_pr__res_high_po w=0.35 l=25 $ sixth segment
xc ramp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ square MIM, side set at the instance
xtrip sharp ramp vdd vss alr_phases_inv
xout y sharp vdd vss alr_phases_inv
.ends

* clock delay, inverting
* The capacitor is a thin-oxide gate rather than MIM, because the MIM and
* res_high_po corners move together (cap high with res high) and their
* product spreads about 1.7x from fast to slow, while this RC stays within
* about 10%.
.subckt alr_phases_clkdelay a y vdd vss
xdrive ramp_in a vdd vss alr_phases_inv wn=0.84 wp=2
xr1 ramp_in fold1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 100 um folded into four segments of 25 um
xr2 fold1 fold2 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ second segment
xr3 fold2 fold3 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ third segment
xr4 fold3 ramp vss sky130_fd_pr__res_high_po w=0.35 l=25 $ fourth segment
xmc vss ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate capacitor, about 70 fF in inversion
xmnr sharp ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short channel for a sharp trip on the ramp
xmpr sharp ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ wide enough to trip near mid-supply
xout y sharp vdd vss alr_phases_inv
.ends

* dynamic latch, transparent while en is high
* The store has no keeper. en opens it once every cycle, so it holds for under 1 us, and in
* power-down it stays open. Its 40 fF of MIM hold it against the pass gate's leakage and
* coupled kicks between writes. A store that only leaks has one solution in every time step:
* a static latch here, with an inverter keeper, swapped its state in single steps of a
* conversion at the default tolerances (doc/design_notes.rst).
.subckt alr_phases_latch d en enb q qb vdd vss
xmni d en store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xmpi d enb store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xq q store vdd vss alr_phases_inv
xqb qb q vdd vss alr_phases_inv
xcs store vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 40 fF: leakage and kicks move it by mV
.ends

* break-before-make select pair
* Each side waits for the other's driven output to fall, so the two NMOS
* plate switches are never on together.
.subckt alr_phases_bbm a s sb vdd vss
xab ab a vdd vss alr_phases_inv
xset x ab sb vdd vss alr_phases_nor2
xclr y a s vdd vss alr_phases_nor2
xsp sp x vdd vss alr_phases_inv
xsbp sbp y vdd vss alr_phases_inv
xs s sp vdd vss alr_phases_inv wn=0.84 wp=2
xsb sb sbp vdd vss alr_phases_inv wn=0.84 wp=2
.ends

.subckt alr_phases vdda vssa clk pd hold rst acc exa exb sfb sfbb sx sxb shold sholdb
+ dcx dcxb dcr dcrb dea deab deb debb az azb strobe pdo pdob

* Buffer power-down
xpd1 pdn pd vdda vssa alr_phases_inv
xpd2 pdi pdn vdda vssa alr_phases_inv
xpdo1 pdo pdn vdda vssa alr_phases_inv wn=1.5 wp=3.6
xpdo2 pdob pdi vdda vssa alr_phases_inv wn=1.5 wp=3.6

* Gate the clock
* With pd high the internal clock is held high, which parks the phases in
* phi1 and leaves the mode latches transparent.
xckb ckb clk pdi vdda vssa alr_phases_nor2 wn=0.84
xck ck ckb vdda vssa alr_phases_inv

* Delay the clock ahead of phi2's fall
xckd ckb ckd vdda vssa alr_phases_clkdelay

* Generate the non-overlapping phases
xn1 n1 ckb n2d vdda vssa alr_phases_nor2
xn2 n2 ckd n1d vdda vssa alr_phases_nor2
xn1b n1b n1 vdda vssa alr_phases_inv
xn2b n2b n2 vdda vssa alr_phases_inv
xn1d n1b n1d vdda vssa alr_phases_delay cw=7 $ about 100 fF, keeps the non-overlap gap over 10 ns at fast
xn2d n2b n2d vdda vssa alr_phases_delay cw=7 $ about 100 fF, keeps the non-overlap gap over 10 ns at fast

* Hold the plate phase from phi2 delayed to phi1 delayed
* ppb is a dynamic store: n2d pulls it low, n1d (through n1dn) pulls it high, and it floats only
* in the non-overlap gaps of about 10 to 20 ns between them. n1d and n2d are never high together,
* and in power-down n1d holds it high.
xppw_n ppb n2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x minimum, starts the plate phase
xppw_p ppb n1dn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a 2x inverter's PMOS, ends the plate phase
xcppb ppb vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 fF, against kicks while it floats
xppi pp ppb vdda vssa alr_phases_inv wn=0.84 wp=2

* Open the mode latches late in phi1
* en is taken two gates after n1d so that the plate phase has ended before
* a new mode reaches the plate gating.
xen1 n1dn n1d vdda vssa alr_phases_inv
xen2 n1dl n1dn vdda vssa alr_phases_inv
xen3 enb n1 n1dl vdda vssa alr_phases_nand2
xen4 en enb vdda vssa alr_phases_inv

* Buffer and latch the modes
xihold holdn hold vdda vssa alr_phases_inv
xirst rstn rst vdda vssa alr_phases_inv
xiacc accn acc vdda vssa alr_phases_inv
xiexa exan exa vdda vssa alr_phases_inv
xiexb exbn exb vdda vssa alr_phases_inv
xlhold holdn en enb holdl holdlb vdda vssa alr_phases_latch
xlrst rstn en enb rstl rstlb vdda vssa alr_phases_latch
xlacc accn en enb accl acclb vdda vssa alr_phases_latch
xlexa exan en enb exal exalb vdda vssa alr_phases_latch
xlexb exbn en enb exbl exblb vdda vssa alr_phases_latch

* Combine the forcing conditions
xholdf holdfb holdl pdi vdda vssa alr_phases_nor2
xforce forceb holdl rstl pdi vdda vssa alr_phases_nor3

* Drive S_fb
* sfbb is taken from sfb, so the summing-node dummy turns on only after S_fb has opened.
* Driven from fbn, one gate ahead of sfb, the dummy charged through the still-closed
* switch from the OTA's output and cancelled almost nothing.
xfb1 fbn n1b forceb vdda vssa alr_phases_nand2
xfb2 fbi fbn vdda vssa alr_phases_inv
xfb4 sfb fbi vdda vssa alr_phases_inv wn=1 wp=2.4
xfb3 sfbb sfb vdda vssa alr_phases_inv wn=1 wp=2.4

* Drive S_x
* One complex gate and one inverter sit between n2 and sx, so that phi2's
* fall after the clock edge is set mostly by the RC delay.
xsx0 accexa acclb exalb vdda vssa alr_phases_nand2
xsx1 force forceb vdda vssa alr_phases_inv
xsx2 sxbar n2 accexa force vdda vssa alr_phases_aoi21
xsx3 sxi sxbar vdda vssa alr_phases_inv
xsx4 sx sxbar vdda vssa alr_phases_inv wn=1 wp=2.4
xsx5 sxb sxi vdda vssa alr_phases_inv wn=1 wp=2.4

* Drive the hold switches
xho1 sholdbi holdfb vdda vssa alr_phases_inv
xho2 shold holdfb vdda vssa alr_phases_inv wn=1 wp=2.4
xho3 sholdb sholdbi vdda vssa alr_phases_inv wn=1 wp=2.4

* Drive auto-zero and strobe
* The strobe judges the phi2 that CLK's rise ends, so it is gated by the mode of the cycle
* before: a latch follows the latched modes while CLK is low and holds them from CLK's rise.
* Gated by the mode latches alone, the strobe of the half step started about 30 ns into
* phi1, when they pass EXA, and evaluated a preamp in auto-zero.
xaz1 azr n1b pdi vdda vssa alr_phases_nor2
xaz2 azbi azr vdda vssa alr_phases_inv
xaz3 azb azr vdda vssa alr_phases_inv
xaz4 az azbi vdda vssa alr_phases_inv
xst0 noext exal exbl vdda vssa alr_phases_nor2
xsten1 stenb ck pdn vdda vssa alr_phases_nand2
xsten2 sten stenb vdda vssa alr_phases_inv
xlst noext stenb sten extl noextl vdda vssa alr_phases_latch
xst1 str ckb pdi noextl vdda vssa alr_phases_nor3
xst2 strn str vdda vssa alr_phases_inv
xst3 strobe strn vdda vssa alr_phases_inv wn=0.84 wp=2

* Gate the plate selects
xcx1 cxpb pp accl vdda vssa alr_phases_nand2
xcx2 cxp cxpb vdda vssa alr_phases_inv
xcx3 cxsel cxp pdi vdda vssa alr_phases_nor2
xea1 eapb pp exal vdda vssa alr_phases_nand2
xea2 easel eapb vdda vssa alr_phases_inv
xeb1 ebpb pp exbl vdda vssa alr_phases_nand2
xeb2 ebsel ebpb vdda vssa alr_phases_inv
xdcx cxsel dcx dcxb vdda vssa alr_phases_bbm
xdcr cxp dcr dcrb vdda vssa alr_phases_bbm
xdea easel dea deab vdda vssa alr_phases_bbm
xdeb ebsel deb debb vdda vssa alr_phases_bbm
.ends
