conversion at three quarters of C1 at reltol 1e-5, the reference for the sign-off's tolerances
* The same input as conv_q3; the code must agree with conv_q3's at the same corner.
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc
* a measurement of small charges or a reference: no device bypass
.options bypass=0
.options reltol=1e-5

* dC = 3 C1/4 as three C1 units
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ovf) i(vdda) v(xdut.xcore.strobe)
* the step is bounded only by tran's default, 5 ns
tran 5n 140u
.include benches/include/readout.inc
let x_in = 64*(@c.xdc1.c1[capacitance] + @c.xdc2.c1[capacitance] + @c.xdc3.c1[capacitance])/(4*@c.xc1ref.c1[capacitance])
print x_in
rusage all
.endc
.end
