phase margin of the integrator loop
.include cells/alr_comparator.spice

.include benches/include/loop_loads.inc

* supplies and references
.param out2=0.88
vdda vdda 0 {vdd}
vpdsrc pdsrc 0 0
rpd pdsrc pd 50
vpdbsrc pdbsrc 0 {vdd}
rpdb pdbsrc pdb 50
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 1k
ccm vcm 0 10n
vvrsrc vrsrc 0 0.3
rvr vrsrc vr 100
cvr vr 0 10n
vstrobesrc strobesrc 0 0
rstrobe strobesrc strobe 50

* comparator auto-zero in phi1, compare state in phi2
vaz1src az1src 0 {vdd}
raz1 az1src az1 50
vazb1src azb1src 0 0
razb1 azb1src azb1 50
vaz2src az2src 0 0
raz2 az2src az2 50
vazb2src azb2src 0 {vdd}
razb2 azb2src azb2 50

* phi1: unity gain through S_fb, S_x open
xbias1 vdda 0 pd pdb ibo1 ibc1 alr_bias
xota1 vdda 0 vcm inn1 out1 ibo1 pd pdb alr_ota
vinj1 inn1 sum1 dc 0 ac 1
xsfb1 out1 sum1 vdda 0 vdda 0 alr_tgate wn=3 wp=1
xsx1 sum1 y1 0 vdda vdda 0 alr_tgate wn=3 wp=1
xc2a y1 out1 c2_units
xsum1 sum1 vr sum_load
xcmp1 vdda 0 out1 vcm cmp1 az1 azb1 strobe ibc1 pd pdb alr_comparator
ccmpout1 cmp1 0 10f

* phi2: through S_x and C2, S_fb open
* A 1 TH inductor with a level shift holds OUT at mid-range (out2) for the operating point and is
* open at AC.
xbias2 vdda 0 pd pdb ibo2 ibc2 alr_bias
xota2 vdda 0 vcm inn2 out2 ibo2 pd pdb alr_ota
vinj2 inn2 sum2 dc 0 ac 1
xsfb2 out2 sum2 0 vdda vdda 0 alr_tgate wn=3 wp=1
xsx2 sum2 y2 vdda 0 vdda 0 alr_tgate wn=3 wp=1
xc2b y2 out2 c2_units
xsum2 sum2 vr sum_load
xcmp2 vdda 0 out2 vcm cmp2 az2 azb2 strobe ibc2 pd pdb alr_comparator
ccmpout2 cmp2 0 10f
vshift out2 shift2 {out2 - 0.6}
lservo shift2 sum2 1e12

.control
set num_threads=1
save v(sum1) v(inn1) v(sum2) v(inn2) v(out1) v(out2)
op
print v(out1) v(out2) v(sum1) v(sum2)
ac dec 50 1k 1g

* loop gains from the voltage injection
let t1 = -v(sum1)/v(inn1)
let t2 = -v(sum2)/v(inn2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac ugf1 when t1db=0 fall=last
meas ac ugf2 when t2db=0 fall=last
meas ac ph1 find t1ph at=ugf1
meas ac ph2 find t2ph at=ugf2
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
* take the worse phase
let pm_deg = pm1_deg
if pm2_deg < pm_deg
  let pm_deg = pm2_deg
end
print pm1_deg pm2_deg ugf1_mhz ugf2_mhz pm_deg
.endc
.end
