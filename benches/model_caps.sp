unit capacitances of C1's and C2's devices
* units identical to C1's and C2's, both plates grounded, read at the corner
xc1ref 0 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xc2ref 0 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vdda vdda 0 {vdd}
rdda vdda 0 1meg

.control
set num_threads=1
op
let c1_unit = @c.xc1ref.c1[capacitance]
let c2_unit = @c.xc2ref.c1[capacitance]
print c1_unit c2_unit
.endc
.end
