conversion over the range
* benches/sweep.py writes the input capacitors, the end time and, for a reference, its options.
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u t_up=1
.include benches/include/converter.inc

.control
set num_threads=1
save v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ovf) i(vdda) v(xdut.xcore.strobe)
tran 5n 160u 0 50n
.include benches/include/readout.inc
.endc
.end
