* three alr_ctrl through one d_cosim
* The same bridges, delay and output resistance as controller.inc, for benches that run
* three converters side by side (suffixes a, b, c).

.subckt alr_ctrl3_spice clk pd start cmpa cmpb cmpc
+ holda rsta acca exaa exba code5a code4a code3a code2a code1a code0a ovfa donea
+ holdb rstb accb exab exbb code5b code4b code3b code2b code1b code0b ovfb doneb
+ holdc rstc accc exac exbc code5c code4c code3c code2c code1c code0c ovfc donec
+ vddd vssd tdelay=0.5n vlevel=1.8

* Threshold the inputs at half the supply
ainput [clk pd start cmpa cmpb cmpc] [dclk dpd dstart dcmpa dcmpb dcmpc] ctrl3_input
.model ctrl3_input adc_bridge in_low={vlevel/2} in_high={vlevel/2}
+ rise_delay=1p fall_delay=1p

* Run the three controllers
acore [dclk dpd dstart dcmpa dcmpb dcmpc]
+ [dholda drsta dacca dexaa dexba dcode5a dcode4a dcode3a dcode2a dcode1a dcode0a dovfa ddonea
+ dholdb drstb daccb dexab dexbb dcode5b dcode4b dcode3b dcode2b dcode1b dcode0b dovfb ddoneb
+ dholdc drstc daccc dexac dexbc dcode5c dcode4c dcode3c dcode2c dcode1c dcode0c dovfc ddonec]
+ null ctrl3_core
.model ctrl3_core d_cosim simulation="$ROOT/build/ctrl/alr_ctrl_triple.so"
+ delay={tdelay}

* Drive the outputs
aoutput [dholda drsta dacca dexaa dexba dcode5a dcode4a dcode3a dcode2a dcode1a dcode0a dovfa ddonea
+ dholdb drstb daccb dexab dexbb dcode5b dcode4b dcode3b dcode2b dcode1b dcode0b dovfb ddoneb
+ dholdc drstc daccc dexac dexbc dcode5c dcode4c dcode3c dcode2c dcode1c dcode0c dovfc ddonec]
+ [nholda nrsta nacca nexaa nexba ncode5a ncode4a ncode3a ncode2a ncode1a ncode0a novfa ndonea
+ nholdb nrstb naccb nexab nexbb ncode5b ncode4b ncode3b ncode2b ncode1b ncode0b novfb ndoneb
+ nholdc nrstc naccc nexac nexbc ncode5c ncode4c ncode3c ncode2c ncode1c ncode0c novfc ndonec] ctrl3_output
.model ctrl3_output dac_bridge out_low=0 out_high={vlevel} out_undef={vlevel/2}
+ t_rise=0.3n t_fall=0.3n

* Standard-cell output resistance
rholda nholda holda 500
rrsta nrsta rsta 500
racca nacca acca 500
rexaa nexaa exaa 500
rexba nexba exba 500
rcode5a ncode5a code5a 500
rcode4a ncode4a code4a 500
rcode3a ncode3a code3a 500
rcode2a ncode2a code2a 500
rcode1a ncode1a code1a 500
rcode0a ncode0a code0a 500
rovfa novfa ovfa 500
rdonea ndonea donea 500
rholdb nholdb holdb 500
rrstb nrstb rstb 500
raccb naccb accb 500
rexab nexab exab 500
rexbb nexbb exbb 500
rcode5b ncode5b code5b 500
rcode4b ncode4b code4b 500
rcode3b ncode3b code3b 500
rcode2b ncode2b code2b 500
rcode1b ncode1b code1b 500
rcode0b ncode0b code0b 500
rovfb novfb ovfb 500
rdoneb ndoneb doneb 500
rholdc nholdc holdc 500
rrstc nrstc rstc 500
raccc naccc accc 500
rexac nexac exac 500
rexbc nexbc exbc 500
rcode5c ncode5c code5c 500
rcode4c ncode4c code4c 500
rcode3c ncode3c code3c 500
rcode2c ncode2c code2c 500
rcode1c ncode1c code1c 500
rcode0c ncode0c code0c 500
rovfc novfc ovfc 500
rdonec ndonec donec 500
.ends
