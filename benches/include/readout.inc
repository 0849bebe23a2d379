* conversion readout: code, ovf, conv_us, idd_ua
.include benches/include/readcode.inc
meas tran tstart when v(start)=$&vhalf rise=1
meas tran bovf find v(ovf) at=$&tread
meas tran iavg avg i(vdda) from=$&tstart to=$&tdone
let ovf = bovf gt vhalf
let conv_us = (tdone - tstart)*1e6
let idd_ua = -iavg*1e6
print code ovf conv_us idd_ua
.include benches/include/decisions.inc
