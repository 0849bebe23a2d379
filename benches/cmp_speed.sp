comparator decision time, preamp gain and supply current

.csparam vhalf={vdd/2}
* The default reltol leaves errors of a few mV at the preamp's outputs, enough to flip a 1 mV decision.
.options reltol=1e-4

* supply and reference
vdda vdda 0 {vdd}
vref vref_src 0 0.6
rref vref_src ref 1k
cref ref 0 10n

* A plain 2 uA current source stands in for the bias block here, off in power-down.
ibias 0 ibias pwl(0 0 20n 0 22n 2u 7.55u 2u 7.552u 0)

* power-down at the start and again from 7.55 us, where the phases stop
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 7.55u 0 7.552u {vdd})
rpd pd_src pd 50
vpdb pdb_src 0 pwl(0 0 20n 0 22n {vdd} 7.55u {vdd} 7.552u 0)
rpdb pdb_src pdb 50
vrun run 0 pwl(0 1 7.55u 1 7.552u 0)

* phase drive through 50 Ohm, 2 ns edges
* The run starts in phi1 with az already high, so the operating point finds the preamp's gates held.
vazclk azclk 0 pulse({vdd} 0 502n 2n 2n 502n 1u)
baz az_src 0 v=v(azclk)*v(run)
raz az_src az 50
bazb azb_src 0 v=({vdd}-v(azclk))*v(run)
razb azb_src azb 50
vstrobeclk strobeclk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
bstrobe strobe_src 0 v=v(strobeclk)*v(run)
rstrobe strobe_src strobe 50

* integrator output: base level in phi1, base plus the cycle's step in phi2
vphase phase 0 pulse(0 1 506n 20n 2n 479n 1u)
vstep step 0 pwl(0 1m 1.25u 1m 1.26u -1m 2.25u -1m 2.26u 0.7 3.25u 0.7 3.26u -1m
+ 4.25u -1m 4.26u 1m 5.25u 1m 5.26u -50m 6.25u -50m 6.26u 1m)
bout out_src 0 v=0.6+v(phase)*v(step)
rout out_src in 1k
cout in 0 4p
vsense in in_dut 0

xdut vdda 0 in_dut ref cmp az azb strobe ibias pd pdb alr_comparator
ccmp cmp 0 10f

.include cells/alr_comparator.spice

.control
set num_threads=1
save v(cmp) v(strobe) v(xdut.outp) v(xdut.outn) v(xdut.xlat.m) i(vdda) i(vsense)
tran 0.2n 9u

* decision times, each against the opposite previous decision
meas tran fall_after_small trig v(strobe) val=$&vhalf td=1.9u rise=1 targ v(cmp) val=$&vhalf td=1.9u fall=1
meas tran fall_after_overdrive trig v(strobe) val=$&vhalf td=3.9u rise=1 targ v(cmp) val=$&vhalf td=3.9u fall=1
meas tran rise_after_small trig v(strobe) val=$&vhalf td=4.9u rise=1 targ v(cmp) val=$&vhalf td=4.9u rise=1
meas tran rise_after_overdrive trig v(strobe) val=$&vhalf td=6.9u rise=1 targ v(cmp) val=$&vhalf td=6.9u rise=1
let resolve_ns = 1e9*max(max(fall_after_small, fall_after_overdrive), max(rise_after_small, rise_after_overdrive))

* preamp gain from in, between the -1 mV and +1 mV cycles
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran vd_low find vdiff at=3.999u
meas tran vd_high find vdiff at=4.999u
let gain_preamp = (vd_high - vd_low)/2m

* charge drawn from in per volt of a phi2 step
* The input capacitor itself (0.21 pF) loads in during phi1, through the auto-zero loop.
meas tran charge_step integ i(vsense) from=2.5u to=3u
let load_step_pf = 1e12*charge_step/0.7

* supply current over whole cycles
meas tran idd_avg avg i(vdda) from=2u to=7u
let idd_ua = -1e6*idd_avg

* droop of the dynamic decision store, from 20 ns after the high decision at 7 us to 520 ns,
* which is past the controller's read at the next clock edge
meas tran m_held find v(xdut.xlat.m) at=7.02u
meas tran m_late find v(xdut.xlat.m) at=7.52u
let store_droop_mv = 1e3*(m_held - m_late)

* power-down current and output
meas tran idd_pd_avg avg i(vdda) from=8.5u to=9u
let idd_pd_na = -1e9*idd_pd_avg
meas tran cmp_before_pd find v(cmp) at=7.5u
meas tran cmp_pd find v(cmp) at=9u

print fall_after_small fall_after_overdrive rise_after_small rise_after_overdrive
print resolve_ns gain_preamp idd_ua load_step_pf idd_pd_na cmp_before_pd cmp_pd m_held store_droop_mv
.endc
.end
