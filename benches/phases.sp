phase generator timing, current and mode-change glitches
* Two copies of alr_phases run side by side on one clock and pd. Copy a
* sees the controller's outputs 0.1 ns after each clock rise, copy b 5 ns
* after it.

.param delay_a=0.1n
.param delay_b=5n

* Next-stage loads
* A summing-node switch with its half-size dummies, gated in antiphase
.subckt phases_sumsw_load on onb vdda vssa vcm
xmn vcm on vcm vssa sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp vcm onb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 vcm onb vcm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdn2 vcm onb vcm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdp1 vcm on vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp2 vcm on vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends
* Two drive-plate NMOS switches on one select
.subckt phases_plate_load sel vssa vr
xm1 vr sel vr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vr sel vr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
* Comparator auto-zero switches on one phase
.subckt phases_az_load g vdda vcm
xm1 vcm g vcm vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2 vcm g vcm vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* Wires to the other blocks, as estimated in alr_analog
.subckt phases_wires sfb sfbb sx sxb shold sholdb dcx dcxb dcr dcrb dea deab deb debb
+ az azb strobe pdo pdob vssa
csfb sfb vssa 15f
csfbb sfbb vssa 15f
csx sx vssa 15f
csxb sxb vssa 15f
cshold shold vssa 15f
csholdb sholdb vssa 15f
cdcx dcx vssa 10f
cdcxb dcxb vssa 10f
cdcr dcr vssa 10f
cdcrb dcrb vssa 10f
cdea dea vssa 10f
cdeab deab vssa 10f
cdeb deb vssa 10f
cdebb debb vssa 10f
caz az vssa 10f
cazb azb vssa 10f
cstrobe strobe vssa 10f
cpdo pdo vssa 20f
cpdob pdob vssa 20f
.ends

* Supplies
* Each copy has its own VDDA source so that its current is measured alone.
vdda_a vdda_a 0 {vdd}
vdda_b vdda_b 0 {vdd}
vbody vbody 0 {vdd}
vvcm vcm 0 0.6
vvr vr 0 0.3

* Clock and power-down through 50 Ohm with 2 ns edges
vclk clks 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
rclk_a clks clk_a 50
rclk_b clks clk_b 50
vpd pds 0 pwl(0 {vdd} 2.75u {vdd} 2.752u 0 20.6u 0 20.602u {vdd})
rpd_a pds pd_a 50
rpd_b pds pd_b 50

vhold_a holds_a 0 pwl(0 {vdd} {5.251u+delay_a} {vdd} {5.251u+delay_a+0.3n} 0 {20.6u+delay_a} 0 {20.6u+delay_a+0.3n} {vdd})
rhold_a holds_a hold_a 500
vrst_a rsts_a 0 pwl(0 0 {5.251u+delay_a} 0 {5.251u+delay_a+0.3n} {vdd} {9.251u+delay_a} {vdd} {9.251u+delay_a+0.3n} 0 {18.251u+delay_a} 0 {18.251u+delay_a+0.3n} {vdd} {20.6u+delay_a} {vdd} {20.6u+delay_a+0.3n} 0)
rrst_a rsts_a rst_a 500
vacc_a accs_a 0 pwl(0 0 {9.251u+delay_a} 0 {9.251u+delay_a+0.3n} {vdd} {13.251u+delay_a} {vdd} {13.251u+delay_a+0.3n} 0)
racc_a accs_a acc_a 500
vexa_a exas_a 0 pwl(0 0 {13.251u+delay_a} 0 {13.251u+delay_a+0.3n} {vdd} {17.251u+delay_a} {vdd} {17.251u+delay_a+0.3n} 0)
rexa_a exas_a exa_a 500
vexb_a exbs_a 0 pwl(0 0 {14.251u+delay_a} 0 {14.251u+delay_a+0.3n} {vdd} {17.251u+delay_a} {vdd} {17.251u+delay_a+0.3n} 0)
rexb_a exbs_a exb_a 500

vhold_b holds_b 0 pwl(0 {vdd} {5.251u+delay_b} {vdd} {5.251u+delay_b+0.3n} 0 {20.6u+delay_b} 0 {20.6u+delay_b+0.3n} {vdd})
rhold_b holds_b hold_b 500
vrst_b rsts_b 0 pwl(0 0 {5.251u+delay_b} 0 {5.251u+delay_b+0.3n} {vdd} {9.251u+delay_b} {vdd} {9.251u+delay_b+0.3n} 0 {18.251u+delay_b} 0 {18.251u+delay_b+0.3n} {vdd} {20.6u+delay_b} {vdd} {20.6u+delay_b+0.3n} 0)
rrst_b rsts_b rst_b 500
vacc_b accs_b 0 pwl(0 0 {9.251u+delay_b} 0 {9.251u+delay_b+0.3n} {vdd} {13.251u+delay_b} {vdd} {13.251u+delay_b+0.3n} 0)
racc_b accs_b acc_b 500
vexa_b exas_b 0 pwl(0 0 {13.251u+delay_b} 0 {13.251u+delay_b+0.3n} {vdd} {17.251u+delay_b} {vdd} {17.251u+delay_b+0.3n} 0)
rexa_b exas_b exa_b 500
vexb_b exbs_b 0 pwl(0 0 {14.251u+delay_b} 0 {14.251u+delay_b+0.3n} {vdd} {17.251u+delay_b} {vdd} {17.251u+delay_b+0.3n} 0)
rexb_b exbs_b exb_b 500
* Copy a
xa vdda_a 0 clk_a pd_a hold_a rst_a acc_a exa_a exb_a sfb_a sfbb_a sx_a sxb_a
+ shold_a sholdb_a dcx_a dcxb_a dcr_a dcrb_a dea_a deab_a deb_a debb_a
+ az_a azb_a strobe_a pdo_a pdob_a alr_phases
xw_a sfb_a sfbb_a sx_a sxb_a shold_a sholdb_a dcx_a dcxb_a dcr_a dcrb_a dea_a deab_a deb_a debb_a
+ az_a azb_a strobe_a pdo_a pdob_a 0 phases_wires
xlfb_a sfb_a sfbb_a vbody 0 vcm phases_sumsw_load
xlsx_a sx_a sxb_a vbody 0 vcm phases_sumsw_load
xlho1_a shold_a sholdb_a vbody 0 vcm phases_sumsw_load
xlho2_a shold_a sholdb_a vbody 0 vcm phases_sumsw_load
xldcx_a dcx_a 0 vr phases_plate_load
xldcxb_a dcxb_a 0 vr phases_plate_load
xldcr_a dcr_a 0 vr phases_plate_load
xldcrb_a dcrb_a 0 vr phases_plate_load
xldea_a dea_a 0 vr phases_plate_load
xldeab_a deab_a 0 vr phases_plate_load
xldeb_a deb_a 0 vr phases_plate_load
xldebb_a debb_a 0 vr phases_plate_load
xlaz_a az_a vbody vcm phases_az_load
xlazb_a azb_a vbody vcm phases_az_load
cstrobe_a strobe_a 0 20f
cpdo_a pdo_a 0 100f

* Comparator on copy a, 1 mV steps of alternating sign in every phi2
* A 2 uA source stands in for the bias block, which stays off until pd falls.
ibias_a 0 ibias_a pwl(0 0 2.75u 0 2.752u 2u)
vsign sign 0 pulse(-1 1 0.5u 1n 1n 1u 2u)
vphi2 phi2 0 pulse(0 1 0.77u 2n 2n 500n 1u)
bin in_src 0 v=0.6 + 1m*v(sign)*v(phi2)
rin in_src in_a 1k
cin in_a 0 4p
xcmp_a vdda_a 0 in_a vcm cmp_a az_a azb_a strobe_a ibias_a pdo_a pdob_a alr_comparator
ccmp_a cmp_a 0 10f
cpdob_a pdob_a 0 100f

* Copy b
xb vdda_b 0 clk_b pd_b hold_b rst_b acc_b exa_b exb_b sfb_b sfbb_b sx_b sxb_b
+ shold_b sholdb_b dcx_b dcxb_b dcr_b dcrb_b dea_b deab_b deb_b debb_b
+ az_b azb_b strobe_b pdo_b pdob_b alr_phases
xw_b sfb_b sfbb_b sx_b sxb_b shold_b sholdb_b dcx_b dcxb_b dcr_b dcrb_b dea_b deab_b deb_b debb_b
+ az_b azb_b strobe_b pdo_b pdob_b 0 phases_wires
xlfb_b sfb_b sfbb_b vbody 0 vcm phases_sumsw_load
xlsx_b sx_b sxb_b vbody 0 vcm phases_sumsw_load
xlho1_b shold_b sholdb_b vbody 0 vcm phases_sumsw_load
xlho2_b shold_b sholdb_b vbody 0 vcm phases_sumsw_load
xldcx_b dcx_b 0 vr phases_plate_load
xldcxb_b dcxb_b 0 vr phases_plate_load
xldcr_b dcr_b 0 vr phases_plate_load
xldcrb_b dcrb_b 0 vr phases_plate_load
xldea_b dea_b 0 vr phases_plate_load
xldeab_b deab_b 0 vr phases_plate_load
xldeb_b deb_b 0 vr phases_plate_load
xldebb_b debb_b 0 vr phases_plate_load
xlaz_b az_b vbody vcm phases_az_load
xlazb_b azb_b vbody vcm phases_az_load
cstrobe_b strobe_b 0 20f
cpdo_b pdo_b 0 100f
cpdob_b pdob_b 0 100f

* Use Gear integration because trapezoidal ringing on the select nodes
* would read as plate movement.
.options method=gear
.include cells/alr_comparator.spice

.control
set num_threads=1
save clk_a pd_a sfb_a sx_a strobe_a cmp_a xcmp_a.xlat.winb dcx_a dcxb_a dcr_a dcrb_a dea_a deab_a deb_a debb_a
+ sfb_b sx_b strobe_b dcx_b dcxb_b dcr_b dcrb_b dea_b deab_b deb_b debb_b pd_b
+ vdda_a i(vdda_a)
tran 0.1n 24.5u 0 1n
meas tran vdd_level find v(vdda_a) at=1u
let lo = 0.1 * vdd_level
let mid = 0.5 * vdd_level
let hi = 0.9 * vdd_level

* Gaps, strobe lead and phi2's fall, at an extraction cycle of copy a
* The comparator is strobed only in extraction.
meas tran sfb_fall when v(sfb_a)=$&mid fall=1 td=14.70u
meas tran sx_rise when v(sx_a)=$&mid rise=1 td=14.70u
meas tran clk_rise when v(clk_a)=$&mid rise=1 td=15.20u
meas tran strobe_rise when v(strobe_a)=$&mid rise=1 td=15.20u
meas tran sx_fall when v(sx_a)=$&mid fall=1 td=15.20u
meas tran sfb_rise when v(sfb_a)=$&mid rise=1 td=15.20u
let gap_fall_ns = (sx_rise - sfb_fall) * 1e9
let gap_rise_ns = (sfb_rise - sx_fall) * 1e9
let gap_ns = gap_fall_ns
if gap_rise_ns < gap_ns
  let gap_ns = gap_rise_ns
end
let strobe_lead_ns = (sfb_rise - strobe_rise) * 1e9
let sx_fall_ns = (sx_fall - clk_rise) * 1e9

* S_x opening against the comparator's decision in the same cycle
meas tran cmp_move when v(cmp_a)=$&mid cross=1 td=15.20u
let decision_ns = (cmp_move - strobe_rise) * 1e9
let sx_after_strobe_ns = (sx_fall - strobe_rise) * 1e9
let sx_margin_ns = sx_after_strobe_ns - decision_ns
meas tran window_close when v(xcmp_a.xlat.winb)=$&mid rise=1 td=15.20u
let sx_after_window_ns = (sx_fall - window_close) * 1e9

* Plate leads of both copies, accumulation at cycle 10 and extraction at 15
let plate_lead_ns = 1000
foreach copy a b
  foreach cycle 10 15
    let t_in = $cycle * 1u + 0.70u
    let t_out = $cycle * 1u + 1.20u
    meas tran x_closed when v(sx_$copy)=$&hi rise=1 td=$&t_in
    meas tran fb_closed when v(sfb_$copy)=$&hi rise=1 td=$&t_out
    if $cycle = 10
      set rising = ( dcr dcxb )
      set falling = ( dcx dcrb )
    else
      set rising = ( dea deb )
      set falling = ( deab debb )
    end
    foreach select $rising
      meas tran move_in when v({$select}_$copy)=$&lo rise=1 td=$&t_in
      meas tran move_out when v({$select}_$copy)=$&hi fall=1 td=$&t_out
      let lead = min(move_in - x_closed, move_out - fb_closed) * 1e9
      echo "plate lead of $select in copy $copy: $&lead ns"
      if lead < plate_lead_ns
        let plate_lead_ns = lead
      end
    end
    foreach select $falling
      meas tran move_in when v({$select}_$copy)=$&hi fall=1 td=$&t_in
      meas tran move_out when v({$select}_$copy)=$&lo rise=1 td=$&t_out
      let lead = min(move_in - x_closed, move_out - fb_closed) * 1e9
      echo "plate lead of $select in copy $copy: $&lead ns"
      if lead < plate_lead_ns
        let plate_lead_ns = lead
      end
    end
  end
end

* Strobes of both copies that start late after CLK's rise
* CLK rises at 0.25 us plus whole microseconds and crosses mid-supply 1 ns later.
let late_strobes = 0
let strobes = 0
let points = length(time)
let last = points - 1
let before = points - 2
let since_rise = time - 0.25u - floor((time - 0.25u) / 1u) * 1u
let since_now = since_rise[1,$&last]
foreach copy a b
  let up = v(strobe_$copy) gt mid
  let starts = (up[1,$&last] - up[0,$&before]) gt 0
  let late = starts * (since_now gt 5n)
  let count = mean(starts) * length(starts)
  let count_late = mean(late) * length(late)
  echo "copy $copy: $&count strobes, $&count_late late"
  let strobes = strobes + count
  let late_strobes = late_strobes + count_late
end

* Accumulation and power-down currents of copy a
meas tran i_acc avg i(vdda_a) from=10.251u to=12.251u
meas tran i_pd avg i(vdda_a) from=22.251u to=24.251u
let idd_ua = -i_acc * 1e6
let pd_na = -i_pd * 1e9

* Glitches in either copy
* A select that leaves a rail (10% or 90% of the supply) counts as a move.
* A move into the plate phase is allowed only with S_x alone or both
* switches closed, a move back only with S_fb alone or both closed.
let glitch_moves = 0
foreach copy a b
  let fb_on = v(sfb_$copy) gt mid
  let x_on = v(sx_$copy) gt mid
  let running = v(pd_$copy) lt mid
  let bad_in = running * (1 - x_on)
  let bad_out = running * (1 - fb_on)
  let bad_in_now = bad_in[1,$&last]
  let bad_out_now = bad_out[1,$&last]
  foreach select dcr dcxb dea deb
    foreach level lo hi
      let state = v({$select}_$copy) gt $level
      let step = state[1,$&last] - state[0,$&before]
      let moves = (step gt 0) * bad_in_now + (step lt 0) * bad_out_now
      let count = mean(moves) * length(moves)
      if count gt 0.5
        echo "glitch: $select in copy $copy leaves a rail with the wrong switch closed"
      end
      let glitch_moves = glitch_moves + count
    end
  end
  foreach select dcx dcrb deab debb
    foreach level lo hi
      let state = v({$select}_$copy) gt $level
      let step = state[1,$&last] - state[0,$&before]
      let moves = (step lt 0) * bad_in_now + (step gt 0) * bad_out_now
      let count = mean(moves) * length(moves)
      if count gt 0.5
        echo "glitch: $select in copy $copy leaves a rail with the wrong switch closed"
      end
      let glitch_moves = glitch_moves + count
    end
  end
end
let glitch = glitch_moves gt 0.5

print gap_fall_ns gap_rise_ns
print gap_ns
print plate_lead_ns
print strobe_lead_ns
print sx_fall_ns
print decision_ns sx_after_strobe_ns
print sx_margin_ns sx_after_window_ns
print idd_ua
print pd_na
print glitch_moves
print glitch
print strobes late_strobes
.endc
.end
