bias start-up after a supply ramp and after power-down

* VCM for the OTA loads
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 1k
ccm vcm 0 10n

* supply ramp, 0 to vdd in 2 us with pd low
* pdb comes from a driver on VDDA, so it ramps with the supply.
vrampa vddr 0 pwl(0 0 2u {vdd})
vrpdsrc rpdsrc 0 0
rrpd rpdsrc rpd 50
vrpdbsrc rpdbsrc 0 pwl(0 0 2u {vdd})
rrpdb rpdbsrc rpdb 50
xbiasr vddr 0 rpd rpdb ibor ibcr alr_bias
* ibc feeds a diode like the comparator's reference diode, ibo the OTA itself
vsenser ibiasr ibor 0
xcmpdr ibcr ibcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotar vddr 0 vcm outr outr ibiasr rpd rpdb alr_ota
cloadr outr 0 4p

* power-down release at 5 us, 2 ns edge through 50 Ohm
* The bias and the OTA have their own supplies, so their currents can be read apart.
vbiasp vddb 0 {vdd}
votap vddo 0 {vdd}
vppdsrc ppdsrc 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rppd ppdsrc ppd 50
vppdbsrc ppdbsrc 0 pwl(0 0 5u 0 5.002u {vdd})
rppdb ppdbsrc ppdb 50
xbiasp vddb 0 ppd ppdb ibop ibcp alr_bias
vsensep ibiasp ibop 0
vsensec ibcp ibcl 0
xcmpdp ibcl ibcl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotap vddo 0 vcm outp outp ibiasp ppd ppdb alr_ota
cloadp outp 0 4p

* the OTA as the bias's load; a configuration that lists alr_ota supplies its own
.include cells/alr_ota.spice

* Use gear integration, because trapezoidal steps leave an undamped alternating error of
* a few percent on the sense-source currents once the circuit is quiet.
.options method=gear

.control
set num_threads=1
save i(vsenser) i(vsensep) i(vsensec) i(vbiasp) i(votap)
tran 5n 20u 0 20n

* final currents and power-down currents
meas tran ifinal_ramp avg i(vsenser) from=19u to=20u
meas tran ifinal_pd avg i(vsensep) from=19u to=20u
meas tran ibc_final avg i(vsensec) from=19u to=20u
meas tran ibias_supply avg i(vbiasp) from=19u to=20u
meas tran iota_supply avg i(votap) from=19u to=20u
meas tran ibias_off avg i(vbiasp) from=4u to=5u
meas tran iota_off avg i(votap) from=4u to=5u

* settling to 2% of the final current
* A final current under a tenth of the nominal 5 uA counts as a bias that stayed off.
let settle_ramp_us = 1000
if ifinal_ramp > 0.5e-6
  let err_ramp = abs(i(vsenser) - ifinal_ramp)/ifinal_ramp
  meas tran t_ramp when err_ramp=0.02 cross=last
  let settle_ramp_us = (t_ramp - 2e-6)*1e6
  if settle_ramp_us < 0
    let settle_ramp_us = 0
  end
end
let settle_pd_us = 1000
if ifinal_pd > 0.5e-6
  let err_pd = abs(i(vsensep) - ifinal_pd)/ifinal_pd
  meas tran t_pd when err_pd=0.02 cross=last
  let settle_pd_us = (t_pd - 5e-6)*1e6
end

* take the worse case
let settle_us = settle_ramp_us
if settle_pd_us > settle_us
  let settle_us = settle_pd_us
end
let ibo_ua = ifinal_pd*1e6
let ibc_ua = ibc_final*1e6
let bias_ua = -ibias_supply*1e6
let ota_ua = -iota_supply*1e6
let bias_off_na = -ibias_off*1e9
let ota_off_na = -iota_off*1e9
print ibo_ua ibc_ua bias_ua ota_ua bias_off_na ota_off_na settle_ramp_us settle_pd_us settle_us
.endc
.end
