* alr_ctrl through d_cosim
* tdelay is the time from clk crossing vddd/2 to the start of every output
* edge. vlevel is the logic supply for the bridges and must match vddd.

.subckt alr_ctrl_spice clk pd start cmp hold rst acc exa exb
+ code5 code4 code3 code2 code1 code0 ovf done vddd vssd
+ tdelay=0.5n vlevel=1.8

* Threshold the inputs at half the supply
ainput [clk pd start cmp] [dclk dpd dstart dcmp] ctrl_input
.model ctrl_input adc_bridge in_low={vlevel/2} in_high={vlevel/2}
+ rise_delay=1p fall_delay=1p

* Run the RTL
* The bit lists are MSB first, in the wrapper's port order.
acore [dclk dpd dstart dcmp]
+ [dhold drst dacc dexa dexb dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dovf ddone]
+ null ctrl_core
.model ctrl_core d_cosim simulation="$ROOT/build/ctrl/alr_ctrl_cosim.so"
+ delay={tdelay}

* Drive the outputs
aoutput [dhold drst dacc dexa dexb dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dovf ddone]
+ [nhold nrst nacc nexa nexb ncode5 ncode4 ncode3 ncode2 ncode1 ncode0 novf ndone] ctrl_output
.model ctrl_output dac_bridge out_low=0 out_high={vlevel} out_undef={vlevel/2}
+ t_rise=0.3n t_fall=0.3n

* Standard-cell output resistance
rhold nhold hold 500
rrst nrst rst 500
racc nacc acc 500
rexa nexa exa 500
rexb nexb exb 500
rcode5 ncode5 code5 500
rcode4 ncode4 code4 500
rcode3 ncode3 code3 500
rcode2 ncode2 code2 500
rcode1 ncode1 code1 500
rcode0 ncode0 code0 500
rovf novf ovf 500
rdone ndone done 500
.ends
