power-down current and hold
.param vr_volts=0.3 tdelay=0.5n t_pd=1 t_start=1
.include benches/include/converter.inc

* dC = 3 C1/4, so the held output sees a real input
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save i(vdda) v(xdut.out) v(vcm)
* The clock keeps running with PD high, as it must for the wake-up count.
tran 5n 30u
meas tran iavg avg i(vdda) from=20u to=30u
let err = abs(v(xdut.out) - v(vcm))
meas tran errmax max err from=20u to=30u
let idd_na = -iavg*1e9
let vout_err_mv = errmax*1e3
print idd_na vout_err_mv
.endc
.end
