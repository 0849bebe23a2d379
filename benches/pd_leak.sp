power-down current and hold, PD raised during accumulation
.param vr_volts=0.3 tdelay=0.5n t_pd=1u t_start=3u t_up=50.25u
.include benches/include/converter.inc

* dC = 3 C1/4, so OUT stands well above VCM when PD rises
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* PD rises again at t_up, in phi2 of the 30th accumulation cycle
.control
set num_threads=1
save i(vdda) v(xdut.out) v(vcm) v(acc) v(pd)
* The clock keeps running with PD high, as it must for the wake-up count.
tran 5n 60u 0 50n
let vhalf = 0.5*@vdda[dc]

* Check that the conversion was accumulating with OUT above VCM when PD rose
meas tran t_pd_up when v(pd)=$&vhalf rise=1
let t_before = t_pd_up - 5n
meas tran acc_at_pd find v(acc) at=$&t_before
meas tran out_at_pd find v(xdut.out) at=$&t_before
meas tran vcm_at_pd find v(vcm) at=$&t_before
let out_above_vcm_mv = (out_at_pd - vcm_at_pd)*1e3
let accumulating = acc_at_pd gt vhalf

* current and hold 5 us after PD rose, over four whole clock periods so that the charge
* the running clock couples into the held nodes cancels
let t_from = t_pd_up + 5u
let t_to = t_pd_up + 9u
meas tran iavg avg i(vdda) from=$&t_from to=$&t_to
let err = abs(v(xdut.out) - v(vcm))
meas tran errmax max err from=$&t_from to=$&t_to
let idd_na = -iavg*1e9
let vout_err_mv = errmax*1e3
print accumulating out_above_vcm_mv
print idd_na vout_err_mv
.endc
.end
