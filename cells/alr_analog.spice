* analog top
* The core leaves C2 outside, so its array can be swapped for the 32- and 48-unit versions.
.subckt alr_analog_core vdda vssa clk pd cx cr cs vr vcm y out hold rst acc exa exb cmp
xbias vdda vssa pdo pdob ibo ibc alr_bias
xphases vdda vssa clk pd hold rst acc exa exb sfb sfbb sx sxb shold sholdb dcx dcxb dcr dcrb
+ dea deab deb debb az azb strobe pdo pdob alr_phases
xint vdda vssa vcm vr cs y out cx cr ibo sfb sfbb sx sxb shold sholdb dcx dcxb dcr dcrb
+ dea deab deb debb pdo pdob alr_integrator
xcmp vdda vssa out vcm cmp az azb strobe ibc pdo pdob alr_comparator

* wire load estimates between the drawn blocks
* The summing node also runs to the CS pin, and OUT to the comparator's input.
cwsum cs vssa 10f
cwy y vssa 8f
cwout out vssa 20f

* phase generator to the core's switch gates and plate drivers, the comparator and the bias
cwsfb sfb vssa 15f
cwsfbb sfbb vssa 15f
cwsx sx vssa 15f
cwsxb sxb vssa 15f
cwshold shold vssa 15f
cwsholdb sholdb vssa 15f
cwdcx dcx vssa 10f
cwdcxb dcxb vssa 10f
cwdcr dcr vssa 10f
cwdcrb dcrb vssa 10f
cwdea dea vssa 10f
cwdeab deab vssa 10f
cwdeb deb vssa 10f
cwdebb debb vssa 10f
cwaz az vssa 10f
cwazb azb vssa 10f
cwstrobe strobe vssa 10f
cwpdo pdo vssa 20f
cwpdob pdob vssa 20f
.ends

* macro with its 40-unit C2
.subckt alr_analog vdda vssa clk pd cx cr cs vr vcm hold rst acc exa exb cmp
xcore vdda vssa clk pd cx cr cs vr vcm y out hold rst acc exa exb cmp alr_analog_core
xc2 y out alr_c2_40
.ends

* C2 20% low and 20% high, for the ratio check
.subckt alr_analog_c2_32 vdda vssa clk pd cx cr cs vr vcm hold rst acc exa exb cmp
xcore vdda vssa clk pd cx cr cs vr vcm y out hold rst acc exa exb cmp alr_analog_core
xc2 y out alr_c2_32
.ends

.subckt alr_analog_c2_48 vdda vssa clk pd cx cr cs vr vcm hold rst acc exa exb cmp
xcore vdda vssa clk pd cx cr cs vr vcm y out hold rst acc exa exb cmp alr_analog_core
xc2 y out alr_c2_48
.ends
