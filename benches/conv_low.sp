conversion at a low code
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

* dC of about 5C1/64, one unit smaller than C1's
* The decision after the half step is the one that a wrong step turns into code 0.
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04

.control
set num_threads=1
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ovf) i(vdda) v(xdut.xcore.strobe)
tran 5n 100u 0 50n
.include benches/include/readout.inc
let x_in = 64*@c.xdc1.c1[capacitance]/(4*@c.xc1ref.c1[capacitance])
let code_error_lsb = abs(code - x_in)
print x_in code_error_lsb
.endc
.end
