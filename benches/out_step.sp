integrator output steps at the mode changes
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

* dC = 3 C1/4 as three C1 units
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save v(acc) v(xdut.out) v(vr)
tran 5n 92u
let vhalf = 0.5*@vdda[dc]

* find the end of accumulation
meas tran tacc when v(acc)=$&vhalf fall=1
let t_phi1 = tacc - 600n
let t_acc = tacc - 20n
let t_half = tacc + 980n
let t_ext = tacc + 1980n
meas tran out_phi1 find v(xdut.out) at=$&t_phi1
meas tran out_acc find v(xdut.out) at=$&t_acc
meas tran out_half find v(xdut.out) at=$&t_half
meas tran out_ext find v(xdut.out) at=$&t_ext
meas tran vr_avg avg v(vr) from=20u to=$&tacc

* expected steps from the instances' own capacitances
let cdc = @c.xdc1.c1[capacitance] + @c.xdc2.c1[capacitance] + @c.xdc3.c1[capacitance]
let c1 = (4*@c.xc1ref.c1[capacitance])
let c2 = 40*@c.xc2ref.c1[capacitance]
let step_acc_mv = (out_acc - out_phi1)*1e3
let step_half_mv = (out_acc - out_half)*1e3
let step_ext_mv = (out_half - out_ext)*1e3
let step_acc_err_pct = 100*((out_acc - out_phi1)/(64*cdc*vr_avg/c2) - 1)
let step_half_err_pct = 100*((out_acc - out_half)/(0.5*c1*vr_avg/c2) - 1)
let step_ext_err_pct = 100*((out_half - out_ext)/(c1*vr_avg/c2) - 1)
print step_acc_mv step_half_mv step_ext_mv step_acc_err_pct step_half_err_pct step_ext_err_pct
.endc
.end
