code shift with the integrating capacitor
.param vr_volts=0.3 tdelay=0.5n t_pd=2u t_start=8u
.include benches/include/sources.inc
.include benches/include/controller3.inc

* Three converters run side by side, with C2 at 32 (a), 40 (b) and 48 (c) units.
* Each has its own sensor with dC = 3 C1/4 as three C1 units.

* converter a, with its own reference and common-mode networks
vvra vr_srca 0 {vr_volts}
rvra vr_srca vra 100
cvra vra 0 10n
vvcma vcm_srca 0 0.6
rvcma vcm_srca vcma 1k
cvcma vcma 0 10n
ccxa cxa csa 2p
ccra cra csa 2p
ccxga cxa 0 1p
ccrga cra 0 1p
xdc1a csa cxa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2a csa cxa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3a csa cxa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xduta vdda 0 clk pd cxa cra csa vra vcma holda rsta acca exaa exba cmpa alr_analog_c2_32
clcode5a code5a 0 10f
clcode4a code4a 0 10f
clcode3a code3a 0 10f
clcode2a code2a 0 10f
clcode1a code1a 0 10f
clcode0a code0a 0 10f
clovfa ovfa 0 10f
cldonea donea 0 10f

* converter b, with its own reference and common-mode networks
vvrb vr_srcb 0 {vr_volts}
rvrb vr_srcb vrb 100
cvrb vrb 0 10n
vvcmb vcm_srcb 0 0.6
rvcmb vcm_srcb vcmb 1k
cvcmb vcmb 0 10n
ccxb cxb csb 2p
ccrb crb csb 2p
ccxgb cxb 0 1p
ccrgb crb 0 1p
xdc1b csb cxb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2b csb cxb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3b csb cxb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdutb vdda 0 clk pd cxb crb csb vrb vcmb holdb rstb accb exab exbb cmpb alr_analog
clcode5b code5b 0 10f
clcode4b code4b 0 10f
clcode3b code3b 0 10f
clcode2b code2b 0 10f
clcode1b code1b 0 10f
clcode0b code0b 0 10f
clovfb ovfb 0 10f
cldoneb doneb 0 10f

* converter c, with its own reference and common-mode networks
vvrc vr_srcc 0 {vr_volts}
rvrc vr_srcc vrc 100
cvrc vrc 0 10n
vvcmc vcm_srcc 0 0.6
rvcmc vcm_srcc vcmc 1k
cvcmc vcmc 0 10n
ccxc cxc csc 2p
ccrc crc csc 2p
ccxgc cxc 0 1p
ccrgc crc 0 1p
xdc1c csc cxc sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc2c csc cxc sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdc3c csc cxc sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xdutc vdda 0 clk pd cxc crc csc vrc vcmc holdc rstc accc exac exbc cmpc alr_analog_c2_48
clcode5c code5c 0 10f
clcode4c code4c 0 10f
clcode3c code3c 0 10f
clcode2c code2c 0 10f
clcode1c code1c 0 10f
clcode0c code0c 0 10f
clovfc ovfc 0 10f
cldonec donec 0 10f

* controllers
xctl clk pd start cmpa cmpb cmpc
+ holda rsta acca exaa exba code5a code4a code3a code2a code1a code0a ovfa donea
+ holdb rstb accb exab exbb code5b code4b code3b code2b code1b code0b ovfb doneb
+ holdc rstc accc exac exbc code5c code4c code3c code2c code1c code0c ovfc donec
+ vddd 0 alr_ctrl3_spice tdelay={tdelay} vlevel={vdd}

.control
set num_threads=1
save v(donea) v(code0a) v(code1a) v(code2a) v(code3a) v(code4a) v(code5a) v(doneb) v(code0b) v(code1b) v(code2b) v(code3b) v(code4b) v(code5b) v(donec) v(code0c) v(code1c) v(code2c) v(code3c) v(code4c) v(code5c)
tran 5n 150u
let vhalf = 0.5*@vdda[dc]

* read the three codes at their DONE edges
meas tran tdonea when v(donea)=$&vhalf rise=1
let treada = tdonea + 50n
meas tran b0a find v(code0a) at=$&treada
meas tran b1a find v(code1a) at=$&treada
meas tran b2a find v(code2a) at=$&treada
meas tran b3a find v(code3a) at=$&treada
meas tran b4a find v(code4a) at=$&treada
meas tran b5a find v(code5a) at=$&treada
let code_a = (b0a gt vhalf) + 2*(b1a gt vhalf) + 4*(b2a gt vhalf) + 8*(b3a gt vhalf) + 16*(b4a gt vhalf) + 32*(b5a gt vhalf)
meas tran tdoneb when v(doneb)=$&vhalf rise=1
let treadb = tdoneb + 50n
meas tran b0b find v(code0b) at=$&treadb
meas tran b1b find v(code1b) at=$&treadb
meas tran b2b find v(code2b) at=$&treadb
meas tran b3b find v(code3b) at=$&treadb
meas tran b4b find v(code4b) at=$&treadb
meas tran b5b find v(code5b) at=$&treadb
let code_b = (b0b gt vhalf) + 2*(b1b gt vhalf) + 4*(b2b gt vhalf) + 8*(b3b gt vhalf) + 16*(b4b gt vhalf) + 32*(b5b gt vhalf)
meas tran tdonec when v(donec)=$&vhalf rise=1
let treadc = tdonec + 50n
meas tran b0c find v(code0c) at=$&treadc
meas tran b1c find v(code1c) at=$&treadc
meas tran b2c find v(code2c) at=$&treadc
meas tran b3c find v(code3c) at=$&treadc
meas tran b4c find v(code4c) at=$&treadc
meas tran b5c find v(code5c) at=$&treadc
let code_c = (b0c gt vhalf) + 2*(b1c gt vhalf) + 4*(b2c gt vhalf) + 8*(b3c gt vhalf) + 16*(b4c gt vhalf) + 32*(b5c gt vhalf)

let code_low = code_a
let code_nominal = code_b
let code_high = code_c
let shift_low = abs(code_low - code_nominal)
let shift_high = abs(code_high - code_nominal)
print code_nominal code_low code_high shift_low shift_high
.endc
.end
