* integrator core
.subckt alr_integrator vdda vssa vcm vr sum y out cx cr ibo sfb sfbb sx sxb shold sholdb
+ dcx dcxb dcr dcrb dea deab deb debb pd pdb
* OTA, + input at VCM
xota vdda vssa vcm sum out ibo pd pdb alr_ota

* summing-node switches
* The two dummy widths are trimmed against each other, see alr_sumsw.
xsfb sum out sfb sfbb vdda vssa alr_sumsw wd=3.0
xsx sum y sx sxb vdda vssa alr_sumsw wd=3.14

* power-down hold
* Both sit at VCM whenever they switch, so small NMOS-sized gates are enough.
xhout out vcm shold sholdb vdda vssa alr_tgate wn=1 wp=1
xhsum sum vcm shold sholdb vdda vssa alr_tgate wn=1 wp=1

* C1 and the plate drivers
xc1 sum e1a e1b vssa alr_c1
xdcx cx vr vssa dcx dcxb alr_drive
xdcr cr vr vssa dcr dcrb alr_drive
xde1a e1a vr vssa dea deab alr_drive
xde1b e1b vr vssa deb debb alr_drive

.ends
