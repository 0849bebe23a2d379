switch charge per cycle for the model, short run
* As sw_charge, with dC = 0, but over accumulation cycles 3 to 23 only. Accumulation
* starts near 22.5 us, after the wake-up.
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

.control
set num_threads=1
save v(acc) v(xdut.out) v(cs)
tran 5n 47u
let vhalf = 0.5*@vdda[dc]

* read C2 at the end of phi2 of cycles 3 and 23
meas tran tacc when v(acc)=$&vhalf rise=1
let t_first = tacc + 3u - 20n
let t_last = tacc + 23u - 20n
let vc2 = v(xdut.out) - v(cs)
meas tran vc2_first find vc2 at=$&t_first
meas tran vc2_last find vc2 at=$&t_last
let cycles = 20
print tacc vc2_first vc2_last cycles
.endc
.end
