charge lost from Y through the open S_x in phi1
* Y is held at VCM - 0.56 V, its level after 64 accumulations at the top of the VR range,
* and the summing node at VCM. The figure is the size of the charge that crosses the open
* switch in one phi1, whichever way it flows, since either way it changes C2's charge.

vdd vdda 0 {vdd}
vsum sum 0 0.6
vy y_src 0 0.04
vsense y_src y 0

* S_x open, with its gates from a phase-generator inverter's rails through 50 Ohm
von on_src 0 0
ron on_src on 50
voff onb_src 0 {vdd}
roff onb_src onb 50
xsx sum y on onb vdda 0 alr_sumsw wd=3

.control
set num_threads=1
save i(vsense)
tran 1n 1.5u
meas tran q_lost integ i(vsense) from=1u to=1.5u
let q_phi1_fc = abs(q_lost)*1e15
print q_phi1_fc
.endc
.end
