* beta-multiplier bias
.subckt alr_bias vdda vssa pd pdb ibo ibc

* core, 0.5 uA a branch, weak inversion
xmna vn vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmnb1 vp vn rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units
xmnb2 vp vn rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb3 vp vn rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb4 vp vn rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmpb vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 rs r12 vssa sky130_fd_pr__res_high_po w=0.35 l=23 $ n UT ln4 over 0.5 uA
xr2 r12 r23 vssa sky130_fd_pr__res_high_po w=0.35 l=23
xr3 r23 r34 vssa sky130_fd_pr__res_high_po w=0.35 l=23
xr4 r34 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=23
xrd1 vssa vssa vssa sky130_fd_pr__res_high_po w=0.35 l=23 $ dummy segments at both ends of the string
xrd2 vssa vssa vssa sky130_fd_pr__res_high_po w=0.35 l=23

* cascode bias, 0.5 uA each
xmpc vcn vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low W/L leaves VDS for the mirror
xmnd vcp vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low W/L leaves VSD for the mirror

* OTA reference, 10 units sink 5 uA through a cascode
xmo1 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo4 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo5 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo6 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo7 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo8 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo9 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo10 ko vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmok ibo vcn ko vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* comparator reference, 4 units source 2 uA through a cascode
xmc1 kc vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 kc vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 kc vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 kc vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmck ibc vcp kc vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The kick node is charged to VDDA through the capacitor on a supply ramp and by the clamp in
* power-down, and the running core discharges it, so the kick draws nothing once started.
xcst kick vdda sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF against about 5 fF on the node
xmst vp kick sst vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the kick stays a few uA
xmss sst pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd kick vn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xcl1 vp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2 vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl3 kick pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl4 vn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl5 vcn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* diffusion-end dummies of the drawn rows, every terminal on the row's source
* The dummies beside the K units sit on rs, so they load the resistor's top as drawn.
xmdk1 rs rs rs vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdk2 rs rs rs vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdk3 rs rs rs vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdk4 rs rs rs vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn1 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn2 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn3 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn4 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn5 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn6 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn7 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdn8 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdp1 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdp2 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdp3 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmdp4 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
.ends
