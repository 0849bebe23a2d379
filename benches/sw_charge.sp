switch charge per cycle in the integrator loop
* With dC = 0 the only charge that reaches C2 each cycle is what the summing-node switches
* leave behind, so OUT's drift per accumulation cycle times C2 is the net injected charge.
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

.control
set num_threads=1
save v(acc) v(xdut.out) v(cs)
tran 5n 70u
let vhalf = 0.5*@vdda[dc]

* find the first accumulation cycle, then read C2 at the end of phi2 of cycles 5 and 45
meas tran tacc when v(acc)=$&vhalf rise=1
let t_first = tacc + 5u - 20n
let t_last = tacc + 45u - 20n
* C2's voltage is OUT against the summing node, so a drift of VCM through its 1 kOhm does not count
let vc2 = v(xdut.out) - v(cs)
meas tran out_first find vc2 at=$&t_first
meas tran out_last find vc2 at=$&t_last
let c2 = 40*@c.xc2ref.c1[capacitance]
let q_cycle_fc = c2*(out_last - out_first)/40*1e15
print q_cycle_fc
.endc
.end
