* two-stage folded-cascode OTA
.subckt alr_ota vdda vssa inp inn out ibias pd pdb

* PMOS reference and mirrors, 2.5 uA per unit
xmpr1 ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, 2 units for the 5 uA from the bias
xmpr2 ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt1 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 4 units
xmpt2 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt4 tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode and sink bias
xmpb1 vbn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit into the sink diode
xmnb1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink unit
xmpb2 vcn ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, bias only
xmnb2 vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low W/L sets VDS of the sinks
xmnb3 vcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, bias only
xmpb3 vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low W/L sets VSD of the top mirror

* input pair, lvt for headroom at 1.62 V and -20 C
xmp1 fl inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 keeps the offset near 4 mV sigma
xmp2 fr inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding sinks, 3 units a side
xmn1a fl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1b fl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1c fl vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a fr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b fr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c fr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes and wide-swing top mirror
xmn3 mir vcn fl vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 one vcn fr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 mir vcp tl vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 one vcp tr vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7 tl mir vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp8 tr mir vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 10 units of source
xmo out one vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ moderate inversion at 25 uA
xmos1 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos2 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos3 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos4 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos5 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos6 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos7 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos8 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos9 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmos10 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor with nulling resistor
xrz one zc vssa sky130_fd_pr__res_high_po w=1 l=30 $ about 10 kOhm, zero near the second pole
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8 $ 1.35 pF

* power-down clamps
xcl1 ibias pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2 mir pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl3 vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl4 vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl5 vcn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl6 one pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
