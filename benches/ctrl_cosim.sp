controller in ngspice through d_cosim
.include benches/include/controller.inc

.param target=48
.param tdelay=0.5n

* Supplies
vddd vddd 0 {vdd}

* Clock, power-down and start through 50 Ohm with 2 ns edges
vclk clks 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
rpd pds pd 50
vstart starts 0 pwl(0 0 9.3u 0 9.302u {vdd} 14.3u {vdd} 14.302u 0)
rstart starts start 50

* Controller under test
xctrl clk pd start cmp hold rst acc exa exb
+ code5 code4 code3 code2 code1 code0 ovf done vddd 0 alr_ctrl_spice
+ tdelay={tdelay} vlevel={vdd}

* Bench loads
chold hold 0 10f
crst rst 0 10f
cacc acc 0 10f
cexa exa 0 10f
cexb exb 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
covf ovf 0 10f
cdone done 0 10f

* Comparator stand-in
* The residual node counts charge in extraction steps (1 V a step). Each
* phi2 adds target/64 in accumulation, removes 0.5 while exa is high and
* another 0.5 while exb is high. rst and hold empty it.
cresidual residual 0 1u
rresidual residual 0 1meg
bresidual 0 residual i = {1u/500n} * (v(clk) < {vdd/2} ? 1 : 0)
+ * ((v(acc) > {vdd/2} ? {target/64} : 0)
+    - (v(exa) > {vdd/2} ? 0.5 : 0) - (v(exb) > {vdd/2} ? 0.5 : 0))
+ - 10 * v(residual) * ((v(rst) > {vdd/2}) || (v(hold) > {vdd/2}) ? 1 : 0)
adecide [residual clk] [above dstrobe] decide_input
.model decide_input adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
alatch above dstrobe null null dcmp null cmp_latch
.model cmp_latch d_dff clk_delay=3n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
abridge [dcmp] [cmpo] cmp_output
.model cmp_output dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
rcmp cmpo cmp 50

.control
set num_threads=1
save clk start done ovf code5 code4 code3 code2 code1 code0 acc hold rst exa exb residual cmp vddd
tran 10n 180u
meas tran vdd_level find v(vddd) at=175u
let half = vdd_level / 2
meas tran t_start when v(start)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran b5 find v(code5) at=175u
meas tran b4 find v(code4) at=175u
meas tran b3 find v(code3) at=175u
meas tran b2 find v(code2) at=175u
meas tran b1 find v(code1) at=175u
meas tran b0 find v(code0) at=175u
meas tran vovf find v(ovf) at=175u
let code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let ovf = vovf gt half
let conv_us = (t_done - t_start) * 1e6

* Output delay after the clock edge, from acc's first rise
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_acc when v(acc)=$&half rise=1
let out_delay_ns = (t_acc - t_clock - 1u * floor((t_acc - t_clock) / 1u)) * 1e9
print code
print ovf
print conv_us
print out_delay_ns
.endc
.end
