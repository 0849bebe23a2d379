code shift with the reference voltage
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u
.include benches/include/converter.inc

* dC = 3 C1/4 as three C1 units
xdc1 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3 cs cx sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* convert at 0.3 V, then 0.25 V, then 0.35 V
tran 5n 150u
.include benches/include/readcode.inc
let code_nominal = code
alterparam vr_volts=0.25
reset
tran 5n 150u
.include benches/include/readcode.inc
let code_low = code
alterparam vr_volts=0.35
reset
tran 5n 150u
.include benches/include/readcode.inc
let code_high = code

let shift_low = abs(code_low - code_nominal)
let shift_high = abs(code_high - code_nominal)
print code_nominal code_low code_high shift_low shift_high
.endc
.end
