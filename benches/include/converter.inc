* converter test environment
.include benches/include/sources.inc

* sensor: 2 pF each side, 1 pF to ground at each drive plate
* Each bench adds dC beside Cx as whole C1 units.
ccx cx cs 2p
ccr cr cs 2p
ccxg cx 0 1p
ccrg cr 0 1p

* reference units, both plates grounded, for the input's ratio
* C1 and C2 sit inside the extracted core, where their devices are renumbered, so
* 64·dC/C1 is printed against units identical to theirs.
xc1ref 0 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2ref 0 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* macro: analog top and controller
xdut vdda 0 clk pd cx cr cs vr vcm hold rst acc exa exb cmp alr_analog
xctl clk pd start cmp hold rst acc exa exb code5 code4 code3 code2 code1 code0 ovf done vddd 0
+ alr_ctrl_spice tdelay={tdelay} vlevel={vdd}

* output loads
cl5 code5 0 10f
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
clovf ovf 0 10f
cldone done 0 10f
