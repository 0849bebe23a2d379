code against the controller's output delay
.param vr_volts=0.3 tdelay=0.1n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

* dC = 3 C1/4 as three C1 units
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
* Each run's codes are kept in control variables, because reset starts a new plot.
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.xcore.strobe)

* convert with the mode outputs 0.1 ns, then 5 ns after the clock edge
tran 5n 150u 0 50n
.include benches/include/readcode.inc
.include benches/include/decisions.inc
set code_fast_ctrl = "$&code"
alterparam tdelay=5n
reset
tran 5n 150u 0 50n
.include benches/include/readcode.inc
.include benches/include/decisions.inc
set code_slow_ctrl = "$&code"

let delay_shift = abs($code_slow_ctrl - $code_fast_ctrl)
echo "code_fast_ctrl = $code_fast_ctrl"
echo "code_slow_ctrl = $code_slow_ctrl"
print delay_shift
.endc
.end
