switch on-resistance
vdd vdda 0 {vdd}
von on 0 {vdd}
voff onb 0 0

* summing-node switch at VCM, 10 mV across
va sa 0 0.6
vb sb 0 0.59
xs sa sb on onb vdda 0 alr_sumsw

* plate driver towards VR (0.35 V, the top of its range) and towards VSSA
vvr vr 0 0.35
vpr pr 0 0.34
xdr pr vr 0 on onb alr_drive
vpg pg 0 0.01
xdg pg vr 0 onb on alr_drive

.control
set num_threads=1
op
let ron_sum_ohm = 0.01/abs(i(vb))
let ron_drive_vr_ohm = 0.01/abs(i(vpr))
let ron_drive_vss_ohm = 0.01/abs(i(vpg))
print ron_sum_ohm ron_drive_vr_ohm ron_drive_vss_ohm
.endc
.end
