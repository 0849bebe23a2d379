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
* land in (doc/design_notes.rst, "Latches settled in the wrong state"). Device bypass stays off:
* with every block drawn it moved the switches' charge enough that a conversion at 5.21 read 6
* at tt, where the bypass-free reference at reltol 1e-5 reads 5.
.options xtrtol=7 klu method=gear bypass=0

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

* decision steps
* ngspice shortens its step after each corner of a PWL, so this source on an otherwise unused
* node holds the step near 10 ps from 1 to 5.5 ns after every CLK rise from the first strobed
* one on. The strobe crosses half the supply about 2 ns after CLK's edge starts at every corner, and
* the latch decides within the next 3 ns. Without this a single 1 ns step could carry the
* StrongARM across its whole evaluation.
* t_decide assumes START arrives within the wake-up: the first strobe ends the half step's
* phi2, 85 cycles after the first CLK rise that follows PD's fall (2 synchroniser, 16 wake,
* 2 reset, 64 accumulation and the half step). decisions.inc counts the points it gives.
.param t_decide={t_pd + 85.5u}
vdecide decide 0 pwl(0 0 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1 1.8n 0 1.9n 1 2n 0 2.1n 1
+ 2.2n 0 2.3n 1 2.4n 0 2.5n 1 2.6n 0 2.7n 1 2.8n 0 2.9n 1 3n 0 3.1n 1 3.2n 0 3.3n 1
+ 3.4n 0 3.5n 1 3.6n 0 3.7n 1 3.8n 0 3.9n 1 4n 0 4.1n 1 4.2n 0 4.3n 1 4.4n 0 4.5n 1
+ 4.6n 0 4.7n 1 4.8n 0 4.9n 1 5n 0 5.1n 1 5.2n 0 5.3n 1 5.4n 0 5.5n 1
+ 1u 0) r=0 td={t_decide}
rdecide decide 0 1meg

* clock, power-down and start through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+2n} 0 {t_up} 0 {t_up+2n} {vdd})
rpd pd_src pd 50
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd} {t_start+2u} {vdd} {t_start+2u+2n} 0)
rstart start_src start 50

