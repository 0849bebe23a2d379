* summing-node switch with charge cancellation
.subckt alr_sumsw a b on onb vdda vssa wd=3
* main gate: NMOS carries the VCM-level charge, PMOS only trims Ron
xmn a on b vssa sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ regular Vt, L = 0.25: leaks 40x less than an lvt at fast with Y near VSSA; 6 um keeps Ron under 800 Ohm at slow
xmp a onb b vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak at VCM; small to keep its charge small

* dummies on the summing-node side only, gated in antiphase
* Side a must face the summing node. A dummy on side b of S_x would switch at Y's floating
* level, so its charge would follow the signal. S_fb's dummy takes charge out of the
* summing node each cycle and S_x's gives it back, so only the difference of their widths
* moves the residue (trimmed with benches/sw_charge.sp).
xda a onb a vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.25 ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58} $ absorbs the main channel's share on side a
xpa a on a vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of xmp
.ends
