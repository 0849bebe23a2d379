comparator input offset through auto-zero

.csparam vhalf={vdd/2}
* A 0.1 mV step is 1.5 mV at the latch, so the tolerance is tight; trtol=1 then allows 1 ns steps between edges.
.options reltol=1e-6 trtol=1
.param first=-6m step=1m

* supply and reference
vdda vdda 0 {vdd}
vref vref_src 0 0.6
rref vref_src ref 1k
cref ref 0 10n

* A plain 2 uA current source stands in for the bias block here.
ibias 0 ibias 2u

* phase drive through 50 Ohm, 2 ns edges
* The run starts in phi1 with az already high, so the operating point finds the preamp's gates held.
vaz az_src 0 pulse({vdd} 0 502n 2n 2n 502n 1u)
raz az_src az 50
vazb azb_src 0 pulse(0 {vdd} 502n 2n 2n 502n 1u)
razb azb_src azb 50
vstrobe strobe_src 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rstrobe strobe_src strobe 50
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 22n 0)
rpd pd_src pd 50
vpdb pdb_src 0 pwl(0 0 20n 0 22n {vdd})
rpdb pdb_src pdb 50

* integrator output: 0.6 V in phi1, a staircase of steps in phi2
* The first cycle steps by -6 mV to give the latch a previous decision, so every step
* of the staircase is judged under the same conditions. The step changes a quarter
* cycle into phi1, where the phase factor holds it at zero.
vphase phase 0 pulse(0 1 506n 20n 2n 479n 1u)
bout out_src 0 v=0.6+v(phase)*(time<1.25u ? -6m : first+step*(floor((time-0.25u)/1u)-1))
rout out_src in 1k
cout in 0 4p

xdut vdda 0 in ref cmp az azb strobe ibias pd pdb alr_comparator
ccmp cmp 0 10f

.include cells/alr_comparator.spice

.control
set num_threads=1
save v(cmp)

* coarse staircase, -6 to 6 mV in 1 mV steps
tran 1n 14.1u
meas tran coarse_flip when v(cmp)=$&vhalf rise=1 td=1.9u
let coarse_cycle = floor(coarse_flip/1u) - 1
if coarse_cycle < 2
  echo "error: decided high on the first coarse step, below -6 mV"
  quit 1
end

* fine staircase over the last 1 mV below the flip, in 0.1 mV steps
let fine_first = -8m + 1m*coarse_cycle
set fine_first = $&fine_first
alterparam first = $fine_first
alterparam step = 0.1m
reset
tran 1n 12.1u
meas tran fine_flip when v(cmp)=$&vhalf rise=1 td=1.9u
let fine_cycle = floor(fine_flip/1u) - 1
if fine_cycle < 2
  echo "error: fine staircase disagrees with the coarse one"
  quit 1
end

* threshold halfway between the last low and the first high decision
let offset_mv = 1e3*$fine_first + 0.1*(fine_cycle - 1) - 0.05
print fine_cycle offset_mv
.endc
.end
