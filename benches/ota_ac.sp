open-loop gain of the OTA through the integrator core's ports
.include cells/alr_bias.spice
.include cells/alr_preamp.spice
.include cells/alr_latch.spice
.include cells/alr_comparator.spice
.include cells/alr_integrator.spice

* supplies and references
vdda vdda 0 {vdd}
vpdsrc pdsrc 0 0
rpd pdsrc pd 50
vpdbsrc pdbsrc 0 {vdd}
rpdb pdbsrc pdb 50
vinsrc insrc 0 0.6 ac 1
rin insrc inp 50
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 1k
ccm vcm 0 10n
vstrobesrc strobesrc 0 0
rstrobe strobesrc strobe 50
vvr vr 0 0.3

* every switch of the core open, drive plates at VSSA
vlow low 0 0
vhigh high 0 {vdd}

* comparator held in its compare state
vazsrc azsrc 0 0
raz azsrc az 50
vazbsrc azbsrc 0 {vdd}
razb azbsrc azb 50

* OTA held at OUT = 0.6 V and at 1.16 V, loaded by 4 pF and the comparator
* The core's vcm port is the OTA's + input and sum its - input. The 1 TH inductor
* closes the loop at DC only, and 1 F holds sum at AC ground. Y rests at VCM.
xbias1 vdda 0 pd pdb ibo1 ibc1 alr_bias
xcore1 vdda 0 inp vr sum1 vcm out1 cx1 cr1 ibo1 low high low high low high
+ low high low high low high low high pd pdb alr_integrator
lservo1 out1 sum1 1e12
cservo1 sum1 0 1
cload1 out1 0 4p
xcmp1 vdda 0 out1 vcm cmp1 az azb strobe ibc1 pd pdb alr_comparator
ccmpout1 cmp1 0 10f
ccx1 cx1 0 3p
ccr1 cr1 0 3p

xbias2 vdda 0 pd pdb ibo2 ibc2 alr_bias
xcore2 vdda 0 inp vr sum2 vcm out2 cx2 cr2 ibo2 low high low high low high
+ low high low high low high low high pd pdb alr_integrator
vshift2 out2 shift2 0.56
lservo2 shift2 sum2 1e12
cservo2 sum2 0 1
cload2 out2 0 4p
xcmp2 vdda 0 out2 vcm cmp2 az azb strobe ibc2 pd pdb alr_comparator
ccmpout2 cmp2 0 10f
ccx2 cx2 0 3p
ccr2 cr2 0 3p

.control
set num_threads=1
save v(out1) v(out2) v(inp) v(sum1)
op
let out_low = v(out1)
let out_high = v(out2)
let offset_mv = (v(inp) - v(sum1))*1000
print out_low out_high offset_mv
ac dec 20 0.1 1g

* gains at 1 Hz, far above the servo's corner
let a1 = db(v(out1)/v(inp))
let a2 = db(v(out2)/v(inp))
meas ac gain_low_db find a1 at=1
meas ac gain_high_db find a2 at=1
meas ac ugf_low when a1=0
meas ac ugf_high when a2=0
let ugf_mhz = ugf_low/1e6
let ugf_high_mhz = ugf_high/1e6

* take the lower gain
let gain_db = gain_low_db
if gain_high_db < gain_db
  let gain_db = gain_high_db
end
print gain_low_db gain_high_db ugf_mhz ugf_high_mhz gain_db
.endc
.end
