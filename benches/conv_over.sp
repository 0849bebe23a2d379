conversion over range
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

* dC = 5 C1/4 as five C1 units, past full scale
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc4 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc5 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ovf) i(vdda) v(xdut.xcore.strobe)
tran 5n 155u 0 50n
.include benches/include/readout.inc
let x_in = 64*(@c.xdc1.c1[capacitance] + @c.xdc2.c1[capacitance] + @c.xdc3.c1[capacitance] + @c.xdc4.c1[capacitance] + @c.xdc5.c1[capacitance])/(4*@c.xc1ref.c1[capacitance])
print x_in
.endc
.end
