conversion near full scale with VR at 0.35 V
* Y falls furthest below VCM here, so this is where an open S_x leaks most.
.param vr_volts=0.35 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

* dC of about 62.5/64 C1: three C1 units and one of 5.18 um, 0.906 of a unit's area
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc4 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.18 l=5.18

.control
set num_threads=1
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ovf) i(vdda) v(xdut.xcore.strobe)
tran 5n 155u 0 50n
.include benches/include/readout.inc
let x_in = 64*(@c.xdc1.c1[capacitance] + @c.xdc2.c1[capacitance] + @c.xdc3.c1[capacitance] + @c.xdc4.c1[capacitance])/(4*@c.xc1ref.c1[capacitance])
let code_error = code - x_in
print x_in code_error
.endc
.end
