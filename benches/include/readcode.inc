* result code at DONE's rising edge, into the vector named by the caller
let vhalf = 0.5*@vdda[dc]
meas tran tdone when v(done)=$&vhalf rise=1
let tread = tdone + 50n
meas tran b0 find v(code0) at=$&tread
meas tran b1 find v(code1) at=$&tread
meas tran b2 find v(code2) at=$&tread
meas tran b3 find v(code3) at=$&tread
meas tran b4 find v(code4) at=$&tread
meas tran b5 find v(code5) at=$&tread
let code = (b0 gt vhalf) + 2*(b1 gt vhalf) + 4*(b2 gt vhalf) + 8*(b3 gt vhalf) + 16*(b4 gt vhalf) + 32*(b5 gt vhalf)
