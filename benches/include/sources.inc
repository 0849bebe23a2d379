* supplies, references and inputs of the converter benches
.include cells/alr_integrator.spice
.include cells/alr_comparator.spice
.include cells/alr_analog.spice
.include benches/include/controller.inc

* Each bench sets vr_volts, tdelay, t_pd, t_start and t_up (PD rising again, past the end if never).

* integration settings
* XSPICE bridges would cut trtol to 1, which doubles the run time, so xtrtol restores it.
* Gear with KLU at the default tolerances; the conversion decks bound the step at 50 ns. The
* macro's stores are dynamic (no keeper), so none has a second solution that a large step could
* land in (doc/design_notes.rst, "Latches settled in the wrong state"). Bypass skips a device's
* evaluation while its terminal voltages stay within the tolerances, which the idle gates of
* the phase generator do for most of a cycle: a third less CPU time a conversion. The decks
* that measure charge or serve as references turn it off again.
.options xtrtol=7 klu method=gear bypass=1

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* references through their source impedances
vvr vr_src 0 {vr_volts}
rvr vr_src vr 100
cvr vr 0 10n
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
cvcm vcm 0 10n

* clock, power-down and start through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+2n} 0 {t_up} 0 {t_up+2n} {vdd})
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd} {t_start+2u} {vdd} {t_start+2u+2n} 0)
rstart start_src start 50

