OTA slew and settling in the integrator loop, full swing
* C2 holds the full swing of 0.56 V. In phi1 S_fb holds OUT at VCM and Y floats 0.56 V
* below it. S_x then closes for phi2: Y pulls the summing node down, and the OTA slews
* OUT up to VCM + 0.56 V, the largest step of any conversion. The rise is set by the
* second stage's PMOS source charging C2 in series with the summing node. Any error
* left on the summing node at the end of phi2 is charge that C2 never receives.
.include cells/alr_comparator.spice
.include benches/include/loop_loads.inc

.param swing=0.56

* supplies and references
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

* switch drive through 50 Ohm, 2 ns edges, 15 ns apart
* phi1 to 300 ns, then phi2 from 317 ns for 485 ns, as in a conversion at 1 MHz
vsfbsrc sfbsrc 0 pwl(0 {vdd} 300n {vdd} 302n 0)
rsfb sfbsrc sfb 50
vsfbbsrc sfbbsrc 0 pwl(0 0 300n 0 302n {vdd})
rsfbb sfbbsrc sfbb 50
vsxsrc sxsrc 0 pwl(0 0 315n 0 317n {vdd})
rsx sxsrc sx 50
vsxbsrc sxbsrc 0 pwl(0 {vdd} 315n {vdd} 317n 0)
rsxb sxbsrc sxb 50

* comparator held in auto-zero, a load on OUT
vazsrc azsrc 0 {vdd}
raz azsrc az 50
vazbsrc azbsrc 0 0
razb azbsrc azb 50
vstrobesrc strobesrc 0 0
rstrobe strobesrc strobe 50

* integrator, with the wire loads of the analog top
xbias vdda 0 pd pdb ibo ibc alr_bias
xota vdda 0 vcm sum out ibo pd pdb alr_ota
xsfb sum out sfb sfbb vdda 0 alr_sumsw wd=3.0
xsx sum y sx sxb vdda 0 alr_sumsw wd=3.14
xc2 y out c2_units
xsum sum vr sum_load
xcmp vdda 0 out vcm cmp az azb strobe ibc pd pdb alr_comparator
ccmp cmp 0 10f
cwout out 0 20f
cwy y 0 8f

* C2 charged to the swing at the operating point
.ic v(y)={0.6-swing}

.control
set num_threads=1
save v(out) v(sum) v(vcm)
tran 0.2n 820n

* OUT's step, from settled phi1 to the end of phi2
meas tran out_low find v(out) at=295n
meas tran out_high find v(out) at=800n
let step_v = out_high - out_low
let lo20 = out_low + 0.2*step_v
let lo80 = out_low + 0.8*step_v

* slew over 20% to 80% of the step
meas tran t_r20 when v(out)=$&lo20 rise=1 td=315n
meas tran t_r80 when v(out)=$&lo80 rise=1 td=315n
let slew_v_us = 0.6*step_v/(t_r80 - t_r20)/1e6

* settling to within 1 mV of the end of phi2, from S_x closing
let err = abs(v(out) - out_high)
meas tran t_settle when err=1m fall=last from=317n to=800n
let settle_ns = (t_settle - 317n)*1e9

* residual on the summing node at the end of phi2 against settled phi1
* In phi1 the OTA holds sum at VCM plus its offset; settled in phi2 it would hold it there
* again, less OUT/A, which is a few uV at the OTA's gain.
let vsum = v(sum) - v(vcm)
meas tran sum_phi1 find vsum at=295n
meas tran sum_end find vsum at=800n
let residual_uv = abs(sum_end - sum_phi1)*1e6
print step_v slew_v_us settle_ns residual_uv
.endc
.end
