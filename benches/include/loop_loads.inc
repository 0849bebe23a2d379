* loads of the integrator loop: C2 and the summing node
* shared by ota_loop and ota_slew

* C2 as 40 kit units, top plate on Y
.subckt c2_units y out
xu01 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu02 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu03 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu04 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu05 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu06 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu07 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu08 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu09 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu10 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu11 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu12 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu13 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu14 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu15 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu16 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu17 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu18 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu19 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu20 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu21 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu22 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu23 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu24 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu25 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu26 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu27 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu28 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu29 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu30 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu31 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu32 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu33 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu34 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu35 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu36 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu37 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu38 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu39 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu40 y out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends

* summing node with the sensor, C1 and the wire
* Each drive plate sits at its level through 1 kOhm with 1 pF to ground.
.subckt sum_load sum vr
cx px sum 2p
rpx px vr 1k
cpx px 0 1p
cr pr sum 2p
rpr pr 0 1k
cpr pr 0 1p
xc1a sum ea sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc1b sum ea sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc1c sum eb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc1d sum eb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
rea ea 0 1k
cea ea 0 1p
reb eb 0 1k
ceb eb 0 1p
cwire sum 0 50f
.ends
