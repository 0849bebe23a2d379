conversion for the code-shift checks
* benches/shift.py runs this deck three times side by side, with C2 or VR changed.
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

* dC = 3 C1/4 as three C1 units
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.xcore.strobe)
tran 5n 140u 0 50n
.include benches/include/readcode.inc
print code
.include benches/include/decisions.inc
.endc
.end
