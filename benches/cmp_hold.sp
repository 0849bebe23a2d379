comparator decision held through phi1

.csparam vhalf={vdd/2}
.param settle=20n kick=0

* supply and reference
vdda vdda 0 {vdd}
vref vref_src 0 0.6
rref vref_src ref 1k
cref ref 0 10n

* A plain 2 uA current source stands in for the bias block here.
ibias 0 ibias 2u

* power-down released at the start
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 22n 0)
rpd pd_src pd 50
vpdb pdb_src 0 pwl(0 0 20n 0 22n {vdd})
rpdb pdb_src pdb 50

* phase drive through 50 Ohm, 2 ns edges
* CLK rises at every whole microsecond and falls half a microsecond later. strobe crosses
* mid-rail 1.5 ns after each CLK edge. az rises settle after CLK rises (20 ns typical,
* 8 ns at the earliest) and falls 2 ns after CLK falls. The run starts in phi1 with az high.
vaz az_src 0 pulse({vdd} 0 501n 2n 2n {496n + settle} 1u)
raz az_src az 50
vazb azb_src 0 pulse(0 {vdd} 501n 2n 2n {496n + settle} 1u)
razb azb_src azb 50
vstrobe strobe_src 0 pulse(0 {vdd} 1.0005u 2n 2n 498n 1u)
rstrobe strobe_src strobe 50

* integrator output: 0.6 V in phi1, 0.6 V plus the cycle's step in phi2
* The step starts 5 ns into phi2 and stays through the strobe. From settle after CLK rises it
* falls back to 0.6 V, as when S_fb closes, with 8 ns at the source and 4 ns at in, about
* 10 ns in all. Each step is set 250 ns into phi1, where the envelope is zero.
vstep step 0 pwl(0 0 0.25u 0 0.251u -5m
+ 1.25u -5m 1.251u 5m 2.25u 5m 2.251u -5m 3.25u -5m 3.251u 5m 4.25u 5m 4.251u -5m
+ 5.25u -5m 5.251u 50m 6.25u 50m 6.251u -50m 7.25u -50m 7.251u 50m 8.25u 50m 8.251u -50m
+ 9.25u -50m 9.251u 120m 10.25u 120m 10.251u -120m 11.25u -120m 11.251u 120m 12.25u 120m 12.251u -120m
+ 13.25u -120m 13.251u 300m 14.25u 300m 14.251u -300m 15.25u -300m 15.251u 300m 16.25u 300m 16.251u -300m
+ 17.25u -300m 17.251u 700m 18.25u 700m 18.251u -5m 19.25u -5m 19.251u 700m 20.25u 700m 20.251u -5m)
benv envelope 0 v=(time - 1u*floor(time/1u)) < 500n
+ ? exp(-max(time - 1u*floor(time/1u) - settle, 0)/8n)
+ : 1 - exp(-max(time - 1u*floor(time/1u) - 505n, 0)/8n)
bout out_src 0 v=0.6 + v(step)*v(envelope)
rout out_src in 1k
cout in 0 4p

* forced flip of the StrongARM, 30 ns into phi1
* In the last run a 300 uA, 1 ns pulse is driven between xb and xa against the cycle's
* decision, so the regenerated latch is turned over well after the decision window.
vkick kick_shape 0 pulse(0 1 1.03u 0.2n 0.2n 1n 1u)
bkick xdut.xlat.xb xdut.xlat.xa i={kick}*300u*v(kick_shape)*(v(step) > 0 ? 1 : -1)

xdut vdda 0 in ref cmp az azb strobe ibias pd pdb alr_comparator
ccmp cmp 0 10f

.include cells/alr_comparator.spice

.control
set num_threads=1

* Hold the step at 50 ps or less. The error control leaves the step at its maximum through the
* strobe edge, and 0.1 ns steps can decide a 5 mV input the wrong way at fast.
save v(cmp) v(step) v(xdut.xlat.winb)
let cycles = 21
let hold_errors = 0
let decision_errors = 0
let kick_errors = 0
let window_close_ns = 0
let runs = 0

* sweep tolerance and phi1 timing, then flip the StrongARM on purpose
foreach setting 1 2 3 4 5
  let tolerance_value = 1e-3 + (3e-4 - 1e-3)*(($setting = 3) | ($setting = 4))
  let delay_value = 20n - 12n*(($setting = 2) | ($setting = 4))
  let kick_value = ($setting = 5)
  set tolerance = "$&tolerance_value"
  set delay = "$&delay_value"
  set kicked = "$&kick_value"
  option reltol=$tolerance
  alterparam settle = $delay
  alterparam kick = $kicked
  reset
  tran 0.2n 22.01u 0 50p
  let run_hold = 0
  let run_decision = 0

  * time from CLK to the end of the decision window
  let window_edge = -99
  meas tran window_edge when v(xdut.xlat.winb)=$&vhalf rise=1 td=2u
  if window_edge < 0
    echo "error: the decision window never closed after the strobe at 2 us"
    quit 1
  end
  let run_window = 1e9*(window_edge - 2u)

  * judge each cycle from 5 ns after CLK to the next strobe
  let k = 1
  while k <= cycles
    let t_held = k*1u + 5n
    let t_next = (k + 1)*1u + 1.5n
    let level = -99
    let step_now = -99
    let lowest = -99
    let highest = -99
    meas tran level find v(cmp) at=$&t_held
    meas tran step_now find v(step) at=$&t_held
    meas tran lowest min v(cmp) from=$&t_held to=$&t_next
    meas tran highest max v(cmp) from=$&t_held to=$&t_next
    if level < -90 | step_now < -90 | lowest < -90 | highest < -90
      echo "error: a measure failed in cycle $&k"
      quit 1
    end
    if (level > vhalf & lowest < vhalf) | (level < vhalf & highest > vhalf)
      echo "hold error: cycle $&k, step $&step_now, reltol $tolerance, settle $delay, kick $kicked"
      let run_hold = run_hold + 1
    end
    if (level > vhalf) <> (step_now > 0)
      echo "decision error: cycle $&k, step $&step_now, reltol $tolerance, settle $delay, kick $kicked"
      let run_decision = run_decision + 1
    end
    let k = k + 1
  end

  echo "reltol $tolerance, settle $delay, kick $kicked: $&run_hold hold errors, $&run_decision decision errors"
  set run_hold_text = "$&run_hold"
  set run_decision_text = "$&run_decision"
  set run_window_text = "$&run_window"
  setplot const
  let window_close_ns = window_close_ns + ($run_window_text - window_close_ns)*($run_window_text gt window_close_ns)
  let hold_errors = hold_errors + $run_hold_text*(1 - $kicked)
  let kick_errors = kick_errors + $run_hold_text*$kicked
  let decision_errors = decision_errors + $run_decision_text
  let runs = runs + 1
end

print runs hold_errors kick_errors decision_errors window_close_ns
.endc
.end
